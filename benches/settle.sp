settle bench: settling of the 1 V output steps, 0 -> +1 V and 0 -> -1 V, to 1 mV
*
* The stage resets its outputs every sampling phase, so the largest step it makes in one
* amplify phase is 0 -> +-1 V (design-review DR-4); these are the steps measured here,
* each ending at full scale, no easier than the specification's -0.5 -> +0.5 V step.
* Figure: settle_ns, once per polarity (+1 V first, then -1 V) = last exit of
* voutp - voutn from +-1 mV of its value at the end of the 200 ns amplify phase, from the
* bench phi2 edge (meas/measure.tcl settle, in the bench's post script); the measure
* fails unless the step is 1 V +- 5 % with the right sign (DR-12).
* Clocks: 10 warm-up periods of 100 ns (48 ns phases with 2 ns gaps), then two periods
* with 200 ns amplify phases: phi2 high 1050-1250 ns (+1 V) and 1302-1502 ns (-1 V). The
* times here and in the post script are absolute, at the 10 MS/s clock of the
* specification.
* Warm-up check (design-review LR-3): the output and first-stage common modes, read 0.5 ns
* before the end of the sampling phases of warm-up periods 9 and 10, must each have moved
* by less than 3 mV between them (the common-mode loops have settled from the supply
* ramp); otherwise the deck prints no figure and exits 1.
* The measure (meas/measure.tcl settle) takes the step from the reset level 3 ns before
* the phi2 edge (the end of the sampling phase, before the top plates float: in the 2 ns
* gap the OTA already pulls 50-100 mV across S5 at fs 0 C, which is part of the step),
* and fails unless the final value lies within 0.5 % of twice the input sampled at the
* phi1 falling edge before it (LR-3).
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
+ 548n 0  600n 0  600.5n {vdd}  647.5n {vdd}  648n 0  700n 0
+ 700.5n {vdd}  747.5n {vdd}  748n 0  800n 0  800.5n {vdd}  847.5n {vdd}
+ 848n 0  900n 0  900.5n {vdd}  947.5n {vdd}  948n 0  1000n 0
+ 1000.5n {vdd}  1047.5n {vdd}  1048n 0  1252n 0  1252.5n {vdd}  1299.5n {vdd}
+ 1300n 0)
rphi1 phi1s phi1 50
* phi2: amplify phases
vphi2 phi2s 0 pwl(
+ 0n 0  50n 0  50.5n {vdd}  97.5n {vdd}  98n 0  150n 0
+ 150.5n {vdd}  197.5n {vdd}  198n 0  250n 0  250.5n {vdd}  297.5n {vdd}
+ 298n 0  350n 0  350.5n {vdd}  397.5n {vdd}  398n 0  450n 0
+ 450.5n {vdd}  497.5n {vdd}  498n 0  550n 0  550.5n {vdd}  597.5n {vdd}
+ 598n 0  650n 0  650.5n {vdd}  697.5n {vdd}  698n 0  750n 0
+ 750.5n {vdd}  797.5n {vdd}  798n 0  850n 0  850.5n {vdd}  897.5n {vdd}
+ 898n 0  950n 0  950.5n {vdd}  997.5n {vdd}  998n 0  1050n 0
+ 1050.5n {vdd}  1249.5n {vdd}  1250n 0  1302n 0  1302.5n {vdd}  1501.5n {vdd}
+ 1502n 0)
rphi2 phi2s phi2 50
* input: zero during the warm-up; +0.5 V from 975 ns (sampled 1000-1048 ns), -0.5 V from
* 1150 ns (sampled 1252-1300 ns); changes fall in amplify phases, when S1 is open
vdp vdps 0 pwl(0 0 975n 0 976n 0.5 1150n 0.5 1151n -0.5)
bvip vips 0 v=v(vcms)+0.5*v(vdps)
bvin vins 0 v=v(vcms)-0.5*v(vdps)
rinp vips vinp 100
rinn vins vinn 100

xdut vinp vinn voutp voutn vcm iref phi1 phi2 vdd 0 gainstage
* the load: the next stage's sampler (benches/next_stage.inc)
.include benches/next_stage.inc

.control
tran 0.05n 1510n
let ocmt = 0.5*(v(voutp) + v(voutn))
let o1cmt = 0.5*(v(xdut.o1p) + v(xdut.o1n))
meas tran ocm9 find ocmt at=847.5n > settle_meas.log
meas tran ocm10 find ocmt at=947.5n > settle_meas.log
meas tran o1cm9 find o1cmt at=847.5n > settle_meas.log
meas tran o1cm10 find o1cmt at=947.5n > settle_meas.log
let dcm = abs(ocm10 - ocm9)*1e3
let dcm1 = abs(o1cm10 - o1cm9)*1e3
echo "settle bench: common modes moved $&dcm mV (output) and $&dcm1 mV (first stage) over the last warm-up period"
if (dcm ge 3) or (dcm1 ge 3)
  echo "settle bench: the common modes have not settled in the warm-up (limit 3 mV a period); no figure"
  quit 1
end
set filetype=ascii
write settle.raw v(voutp) v(voutn) v(phi2) v(phi1) v(vinp) v(vinn)
.endc
.end
