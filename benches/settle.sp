settle bench: settling of the 1 V output steps, 0 -> +1 V and 0 -> -1 V, to 1 mV
* The stage resets its outputs every sampling phase, so 0 -> +-1 V is the largest step it
* makes in one amplify phase (DR-4), no easier than the specification's -0.5 -> +0.5 V.
* Circuit, sources and clocks: benches/settle.inc; 200 ns amplify phases after ten warm-up
* periods. settle_ns from the phi2 edge and the reset level 3 ns before it (LR-3).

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
* warm-up check (LR-3): both common modes settled, under 3 mV a period
if (dcm ge 3) or (dcm1 ge 3)
  echo "settle bench: the common modes have not settled in the warm-up (limit 3 mV a period); no figure"
  quit 1
end
set filetype=ascii
write settle.raw v(voutp) v(voutn) v(phi2) v(phi1) v(vinp) v(vinn)
.endc
.end
