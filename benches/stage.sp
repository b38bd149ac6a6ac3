stage bench: the whole stage at 10 MS/s from power-up, 12 samples over full scale
*
* Figure: err_mv = worst |(voutp - voutn) - 2 (vinp - vinn)| over exactly 12 amplify
* phases (meas/measure.tcl err, in the bench's post script): the output is read 0.5 ns
* before each phi2 falling edge, the input at the phi1 falling edge before it.
* Corner, vdd, temperature, {cload}, {vcm} and {fclk} come from the sign-off header.
*
* Sources (architecture.md section 5): supply through 0.5 Ohm, ramped from 0 in 100 ns;
* input through 100 Ohm a side with 1 ns edges; clocks 0 -> vdd with 0.5 ns edges through
* 50 Ohm, 48 % phases with 2 % gaps; iref 20 uA with 1 MOhm beside it; vcm through 50 Ohm.

.include spice/gainstage.spice

.param tper={1/fclk}
* differential input per sample (V): twelve levels over the full scale +-0.5 V
* (output +-1 V), both signs, both ends
.param a1=0.5 a2=-0.5 a3=0.25 a4=-0.375 a5=0.45 a6=-0.1 a7=0.05 a8=-0.45 a9=0.375 a10=-0.25 a11=0.125 a12=-0.49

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
* the next stage
clp voutp 0 {cload}
cln voutn 0 {cload}

.csparam tstop={18*tper}
.control
tran 0.1n $&tstop
set filetype=ascii
write stage.raw v(vinp) v(vinn) v(voutp) v(voutn) v(phi1) v(phi2)
.endc
.end
