stage bench: the whole stage at 10 MS/s from power-up, 12 samples over full scale
*
* Figure: err_mv = worst |(voutp - voutn) - 2 (vinp - vinn)| over exactly 12 amplify
* phases (meas/measure.tcl err, in the bench's post script): the output is read 0.5 ns
* before each phi2 falling edge, the input at the phi1 falling edge before it.
* Corner, vdd, temperature, {cload}, {vcm} and {fclk} come from the sign-off header.
*
* Sources, clocks and the input sequence: benches/clocked.inc (architecture.md section 5).

.include spice/gainstage.spice

.param tper={1/fclk}
* differential input per sample (V): twelve levels over the full scale +-0.5 V
* (output +-1 V), both signs, both ends
.param a1=0.5 a2=-0.5 a3=0.25 a4=-0.375 a5=0.45 a6=-0.1 a7=0.05 a8=-0.45 a9=0.375 a10=-0.25 a11=0.125 a12=-0.49
.include benches/clocked.inc
.csparam tstop={18*tper}

.control
tran 0.1n $&tstop
set filetype=ascii
write stage.raw v(vinp) v(vinn) v(voutp) v(voutn) v(phi1) v(phi2)
.endc
.end
