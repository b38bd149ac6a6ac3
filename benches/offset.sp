offset bench: input-referred offset of the clocked stage, one mismatch sample a run
*
* Figure: vos_mv = (voutp - voutn)/2 with zero input, the mean of the values 0.5 ns
* before the phi2 falling edges of periods 9, 10 and 11 (after the common mode has
* settled), in mV; the sign is kept (the row takes the sigma of the samples).
* Start-up figures (design-review LR-2, LR-5), from the same run, in mV, signed:
*   cm_out_mv  output common mode minus vcm, and
*   cm_o1_mv   first-stage common mode minus vcm1 (its reference),
* both read 0.5 ns before the end of the sampling phase of period 8 after the supply ramp
* (outputs and o1 shorted by S5 and S6: the state each amplify phase starts from).
* Sources and clocks: benches/clocked.inc (architecture.md section 5), input at zero.

.include spice/gainstage.spice

.param tper={1/fclk}
.param a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0 a8=0 a9=0 a10=0 a11=0 a12=0
.include benches/clocked.inc
.csparam tstop={12*tper}
.csparam tr1={9.975*tper} tr2={10.975*tper} tr3={11.975*tper} tcm={8.475*tper}

.control
tran 0.1n $&tstop
let vodt = v(voutp) - v(voutn)
meas tran vo1 find vodt at=$&tr1 > offset_meas.log
meas tran vo2 find vodt at=$&tr2 > offset_meas.log
meas tran vo3 find vodt at=$&tr3 > offset_meas.log
let vos = (vo1 + vo2 + vo3)/3/2*1e3
echo "vos_mv = $&vos"
let ocmt = 0.5*(v(voutp) + v(voutn)) - v(vcm)
let o1cmt = 0.5*(v(xdut.o1p) + v(xdut.o1n)) - v(xdut.xcore.vcm1)
meas tran ocm find ocmt at=$&tcm > offset_meas.log
meas tran o1cm find o1cmt at=$&tcm > offset_meas.log
let cmo = ocm*1e3
let cm1 = o1cm*1e3
echo "cm_out_mv = $&cmo"
echo "cm_o1_mv = $&cm1"
.endc
.end
