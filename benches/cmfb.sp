cmfb bench: sc_cmfb in the stage it serves, from power-up, its control node against the law
* The cell's steady state is ctl = vbref + (sp + sn)/2 - vref (ctl = cmc2, sp and sn the
* outputs, vref = vcm, vbref = vbn), which puts the output common mode at vcm when cmc2
* sits at vbn (LR-2). Here the cell (extracted by signoff/sc_cmfb.toml) works in the whole
* stage at zero input, every other cell from its schematic: cmc2 drives the loads' and the
* sense device's gates and is held by the stage's loop through transistors, as in use. The
* bench reads |ctl - law| 0.5 ns before phi2 starts to fall (t = 3.97, 7.97 and 15.97
* periods: where the next stage samples, the refresh still on) in periods 4, 8 and 16
* after the supply ramp.

.include spice/ncff_ota.spice
.include spice/bias.spice
.include spice/tgate.spice
.include spice/stage_switches.spice
.include spice/top_switches.spice
.include spice/clkdrv.spice
.include spice/caparray.spice
.include spice/gainstage.spice

.param tper={1/fclk}
.param a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0 a8=0 a9=0 a10=0 a11=0 a12=0
.include benches/clocked.inc
.csparam tstop={16*tper}
.csparam t4={3.97*tper} t8={7.97*tper} t16={15.97*tper}

.control
set num_threads=1
save v(voutp) v(voutn) v(vcm) v(xdut.cmc2) v(xdut.vbn)
tran 0.1n $&tstop 0 1n
let lawerr = abs(v(xdut.cmc2) - (v(xdut.vbn) + 0.5*(v(voutp) + v(voutn)) - v(vcm)))*1e3
meas tran e4 find lawerr at=$&t4 > cmfb_meas.log
meas tran e8 find lawerr at=$&t8 >> cmfb_meas.log
meas tran e16 find lawerr at=$&t16 >> cmfb_meas.log
* |ctl - law|, mV, in periods 8, 4 and 16
echo "cmfb_err_mv = $&e8"
echo "cmfb_err_p4_mv = $&e4"
echo "cmfb_err_p16_mv = $&e16"
.endc
.end
