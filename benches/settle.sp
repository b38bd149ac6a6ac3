settle bench: settling of the 1 V output steps, 0 -> +1 V and 0 -> -1 V, to 1 mV
*
* The stage resets its outputs every sampling phase, so the largest step it makes in one
* amplify phase is 0 -> +-1 V (design-review DR-4); these are the steps measured here,
* each ending at full scale, no easier than the specification's -0.5 -> +0.5 V step.
* Figure: settle_ns, once per polarity (+1 V first, then -1 V) = last exit of
* voutp - voutn from +-1 mV of its value at the end of the 200 ns amplify phase, from the
* bench phi2 edge (meas/measure.tcl settle, in the bench's post script); the measure
* fails unless the step is 1 V +- 5 % with the right sign (DR-12).
* Clocks: 5 warm-up periods of 100 ns (48 ns phases with 2 ns gaps), then two periods with
* 200 ns amplify phases: phi2 high 550-750 ns (+1 V) and 802-1002 ns (-1 V). The times
* here and in the post script are absolute, at the 10 MS/s clock of the specification.
* Sources (architecture.md section 5): supply through 0.5 Ohm, ramped from 0 in 100 ns;
* input through 100 Ohm a side with 1 ns edges; clocks 0 -> vdd, 0.5 ns edges, 50 Ohm;
* iref 20 uA with 1 MOhm beside it; vcm through 50 Ohm.

.include spice/gainstage.spice

vsup vsrc 0 pwl(0 0 100n {vdd})
rsup vsrc vdd 0.5
iref vdd iref 20u
rref vdd iref 1meg
vvcm vcms 0 {vcm}
rvcm vcms vcm 50
* phi1: sampling phases
vphi1 phi1s 0 pwl(
+ 0n 0  0n 0  0.5n {vdd}  47.5n {vdd}  48n 0  100n 0
+ 100.5n {vdd}  147.5n {vdd}  148n 0  200n 0  200.5n {vdd}  247.5n {vdd}
+ 248n 0  300n 0  300.5n {vdd}  347.5n {vdd}  348n 0  400n 0
+ 400.5n {vdd}  447.5n {vdd}  448n 0  500n 0  500.5n {vdd}  547.5n {vdd}
+ 548n 0  752n 0  752.5n {vdd}  799.5n {vdd}  800n 0)
rphi1 phi1s phi1 50
* phi2: amplify phases
vphi2 phi2s 0 pwl(
+ 0n 0  50n 0  50.5n {vdd}  97.5n {vdd}  98n 0  150n 0
+ 150.5n {vdd}  197.5n {vdd}  198n 0  250n 0  250.5n {vdd}  297.5n {vdd}
+ 298n 0  350n 0  350.5n {vdd}  397.5n {vdd}  398n 0  450n 0
+ 450.5n {vdd}  497.5n {vdd}  498n 0  550n 0  550.5n {vdd}  749.5n {vdd}
+ 750n 0  802n 0  802.5n {vdd}  1001.5n {vdd}  1002n 0)
rphi2 phi2s phi2 50
* input: zero during the warm-up; +0.5 V from 475 ns (sampled 500-548 ns), -0.5 V from
* 650 ns (sampled 752-800 ns); changes fall in amplify phases, when S1 is open
vdp vdps 0 pwl(0 0 475n 0 476n 0.5 650n 0.5 651n -0.5)
bvip vips 0 v=v(vcms)+0.5*v(vdps)
bvin vins 0 v=v(vcms)-0.5*v(vdps)
rinp vips vinp 100
rinn vins vinn 100

xdut vinp vinn voutp voutn vcm iref phi1 phi2 vdd 0 gainstage
clp voutp 0 {cload}
cln voutn 0 {cload}

.control
tran 0.05n 1010n
set filetype=ascii
write settle.raw v(voutp) v(voutn) v(phi2)
.endc
.end
