offset bench: input-referred offset of the clocked stage, one mismatch sample a run
*
* Figure: vos_mv = (voutp - voutn)/2 with zero input, the mean of the values 0.5 ns
* before the phi2 falling edges of periods 9, 10 and 11 (after the common mode has
* settled), in mV; the sign is kept (the row takes the sigma of the samples).
* Sources and clocks: benches/clocked.inc (architecture.md section 5), input at zero.

.include spice/gainstage.spice

.param tper={1/fclk}
.param a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0 a8=0 a9=0 a10=0 a11=0 a12=0
.include benches/clocked.inc
.csparam tstop={12*tper}
.csparam tr1={9.975*tper} tr2={10.975*tper} tr3={11.975*tper}

.control
tran 0.1n $&tstop
let vodt = v(voutp) - v(voutn)
meas tran vo1 find vodt at=$&tr1 > offset_meas.log
meas tran vo2 find vodt at=$&tr2 > offset_meas.log
meas tran vo3 find vodt at=$&tr3 > offset_meas.log
let vos = (vo1 + vo2 + vo3)/3/2*1e3
echo "vos_mv = $&vos"
.endc
.end
