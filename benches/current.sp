current bench: mean supply current of the whole stage with its clocks running
* The clocked stage (benches/clocked.inc) with full-scale samples, so that the switching
* charge is in the mean, taken after the common mode has settled.

.include spice/gainstage.spice

.param tper={1/fclk}
.param a1=0.5 a2=-0.5 a3=0.25 a4=-0.375 a5=0.45 a6=-0.1 a7=0.05 a8=-0.45 a9=0.375 a10=-0.25 a11=0.125 a12=-0.49
.include benches/clocked.inc
.csparam tstop={13*tper}
* periods 8 to 12
.csparam ta={8*tper} tb={13*tper}

.control
tran 0.1n $&tstop
meas tran iavg avg i(vsup) from=$&ta to=$&tb > current_meas.log
let idd = -iavg*1e3
* mA
echo "idd_ma = $&idd"
.endc
.end
