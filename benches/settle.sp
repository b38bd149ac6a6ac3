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
* Circuit, sources (architecture.md section 5) and clocks: benches/settle.inc.

.include benches/settle.inc
* the stimulus as settle.inc gives it, nothing added
vphi1e phi1e 0 0
vphi2e phi2e 0 0
vdpe vdpe 0 0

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
