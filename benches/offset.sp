offset bench: input-referred offset of the clocked stage, one mismatch sample a run
* The clocked stage (benches/clocked.inc) at zero input. The output common mode is read at
* the end of a sampling phase, the outputs shorted by S5: where the CM law is enforced, and
* the state each amplify phase starts from.

.include spice/gainstage.spice

.param tper={1/fclk}
.param a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0 a8=0 a9=0 a10=0 a11=0 a12=0
.include benches/clocked.inc
.csparam tstop={9*tper}
* just before phi2 falls in periods 6-8 and phi1 in period 8 (0.5 ns at 10 MHz)
.csparam tr1={6.975*tper} tr2={7.975*tper} tr3={8.975*tper} tcm={8.475*tper}
* 9 periods, vos settled from period 6; the edges and reltol 1e-4 (CM within 0.3 mV) set the step
.option reltol=1e-4

.control
save v(voutp) v(voutn) v(vcm)
tran 0.1n $&tstop 0 20n
let vodt = v(voutp) - v(voutn)
meas tran vo1 find vodt at=$&tr1 > offset_meas.log
meas tran vo2 find vodt at=$&tr2 > offset_meas.log
meas tran vo3 find vodt at=$&tr3 > offset_meas.log
let vos = (vo1 + vo2 + vo3)/3/2*1e3
* output offset / 2, mV, signed: the row takes the sigma of the samples
echo "vos_mv = $&vos"
let ocmt = 0.5*(v(voutp) + v(voutn)) - v(vcm)
meas tran ocm find ocmt at=$&tcm > offset_meas.log
let cmo = ocm*1e3
* output CM minus vcm, mV, signed (LR-2, LR-5)
echo "cm_out_mv = $&cmo"
.endc
.end
