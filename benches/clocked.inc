* clocked.inc: sources, clocks, input sequence and load of the clocked benches
* The including deck sets tper, the clock period, and a1 ... a12, the differential input
* of samples 1 to 12 (V).

* supply, ramped from 0 in 100 ns
vsup vsrc 0 pwl(0 0 100n {vdd})
rsup vsrc vdd 0.5
* bias current; 1 MOhm: the source's own resistance
iref vdd iref 20u
rref vdd iref 1meg
* output common mode
vvcm vcms 0 {vcm}
rvcm vcms vcm 50
* clocks: phi1 0-48 %, phi2 50-98 % of the period
vphi1 phi1s 0 pulse(0 {vdd} 0 0.5n 0.5n {0.48*tper-1n} {tper})
rphi1 phi1s phi1 50
vphi2 phi2s 0 pulse(0 {vdd} {0.5*tper} 0.5n 0.5n {0.48*tper-1n} {tper})
rphi2 phi2s phi2 50
* input: sample k is applied in the amplify phase before the sampling phase that takes
* it, from (5+k) tper (a1 at 0.6 us at 10 MHz); zero before
.param t0={5.75*tper}
vdp vdps 0 pwl(0 0 {t0} 0 {t0+1n} {a1}
+ {t0+1*tper} {a1}  {t0+1*tper+1n} {a2}  {t0+2*tper} {a2}  {t0+2*tper+1n} {a3}
+ {t0+3*tper} {a3}  {t0+3*tper+1n} {a4}  {t0+4*tper} {a4}  {t0+4*tper+1n} {a5}
+ {t0+5*tper} {a5}  {t0+5*tper+1n} {a6}  {t0+6*tper} {a6}  {t0+6*tper+1n} {a7}
+ {t0+7*tper} {a7}  {t0+7*tper+1n} {a8}  {t0+8*tper} {a8}  {t0+8*tper+1n} {a9}
+ {t0+9*tper} {a9}  {t0+9*tper+1n} {a10} {t0+10*tper} {a10} {t0+10*tper+1n} {a11}
+ {t0+11*tper} {a11} {t0+11*tper+1n} {a12})
* vcm +- vd/2 a side
bvip vips 0 v=v(vcms)+0.5*v(vdps)
bvin vins 0 v=v(vcms)-0.5*v(vdps)
rinp vips vinp 100
rinn vins vinn 100

xdut vinp vinn voutp voutn vcm iref phi1 phi2 vdd 0 gainstage
* load: the next stage's sampler
.include benches/next_stage.inc
