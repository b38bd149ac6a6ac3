current bench: mean supply current of the whole stage with its clocks running
*
* Figure: idd_ma = mean current drawn from the supply source over periods 8 to 12
* (5 cycles after the common mode has settled), with the full-scale input sequence of
* the stage bench (the switching charge included), in mA.
* Sources, clocks and the input sequence: benches/clocked.inc (architecture.md section 5).

.include spice/gainstage.spice

.param tper={1/fclk}
.param a1=0.5 a2=-0.5 a3=0.25 a4=-0.375 a5=0.45 a6=-0.1 a7=0.05 a8=-0.45 a9=0.375 a10=-0.25 a11=0.125 a12=-0.49
.include benches/clocked.inc
.csparam tstop={13*tper}
.csparam ta={8*tper} tb={13*tper}

.control
tran 0.1n $&tstop
meas tran iavg avg i(vsup) from=$&ta to=$&tb > current_meas.log
let idd = -iavg*1e3
echo "idd_ma = $&idd"
.endc
.end
