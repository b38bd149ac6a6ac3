* clocked.inc: sources, clocks, input sequence and load of the clocked benches
* (stage, gain, offset, current). The including deck defines .param tper (the clock
* period) and a1 ... a12, the differential input of samples 1 to 12 (V).
*
* Sources (architecture.md section 5): supply through 0.5 Ohm, ramped from 0 in 100 ns;
* input through 100 Ohm a side with 1 ns edges; clocks 0 -> vdd with 0.5 ns edges through
* 50 Ohm, 48 % phases with 2 % gaps; iref 20 uA with 1 MOhm beside it; vcm through 50 Ohm.
* Load: the next stage's sampler (benches/next_stage.inc).
* Sample k is taken in period 5+k (the sampling phase from (5+k) tper, amplified in the
* same period); from power-up to period 5 the input rests at zero.

* supply: 0 -> vdd in 100 ns, through 0.5 Ohm
vsup vsrc 0 pwl(0 0 100n {vdd})
rsup vsrc vdd 0.5
* bias current with 1 MOhm beside it (the current source's own resistance)
iref vdd iref 20u
rref vdd iref 1meg
* output common mode through 50 Ohm
vvcm vcms 0 {vcm}
rvcm vcms vcm 50
* clocks: phi1 high 0-48 % of the period, phi2 50-98 %, 0.5 ns edges, 50 Ohm
vphi1 phi1s 0 pulse(0 {vdd} 0 0.5n 0.5n {0.48*tper-1n} {tper})
rphi1 phi1s phi1 50
vphi2 phi2s 0 pulse(0 {vdd} {0.5*tper} 0.5n 0.5n {0.48*tper-1n} {tper})
rphi2 phi2s phi2 50
* input: the level of sample k is applied in the middle of the amplify phase before
* its sampling phase (1 ns edges); sample k is taken in period 6+k (from 0.6 us at
* 10 MHz); before that the input rests at zero
.param t0={5.75*tper}
vdp vdps 0 pwl(0 0 {t0} 0 {t0+1n} {a1}
+ {t0+1*tper} {a1}  {t0+1*tper+1n} {a2}  {t0+2*tper} {a2}  {t0+2*tper+1n} {a3}
+ {t0+3*tper} {a3}  {t0+3*tper+1n} {a4}  {t0+4*tper} {a4}  {t0+4*tper+1n} {a5}
+ {t0+5*tper} {a5}  {t0+5*tper+1n} {a6}  {t0+6*tper} {a6}  {t0+6*tper+1n} {a7}
+ {t0+7*tper} {a7}  {t0+7*tper+1n} {a8}  {t0+8*tper} {a8}  {t0+8*tper+1n} {a9}
+ {t0+9*tper} {a9}  {t0+9*tper+1n} {a10} {t0+10*tper} {a10} {t0+10*tper+1n} {a11}
+ {t0+11*tper} {a11} {t0+11*tper+1n} {a12})
* the input source: vcm +- vd/2 on each side, each through 100 Ohm
bvip vips 0 v=v(vcms)+0.5*v(vdps)
bvin vins 0 v=v(vcms)-0.5*v(vdps)
rinp vips vinp 100
rinn vins vinn 100

xdut vinp vinn voutp voutn vcm iref phi1 phi2 vdd 0 gainstage
.include benches/next_stage.inc

