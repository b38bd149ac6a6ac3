cmfb bench: sc_cmfb alone, clocked, its control node settling to the charge-balance law
* The cell's steady state is ctl = vbref + (sp + sn)/2 - vref, which puts the sensed common
* mode at vref when ctl sits at vbref (LR-2). ctl starts 0.45 V below its final 0.75 V, as
* after power-up, and the bench reads how far it is from the law after 4, 8 and 16 periods.

.include ../spice/sc_cmfb.spice
.include ../spice/tgate.spice

* supply, not ramped: ctl's start is set by .ic
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* clocks in the stage's order: pa (Cr onto sp/sn and ctl) 0-48 %, high at t = 0 so that
* the operating point ties every node; pb (Cr back onto vref and vbref) 50-98 %
vpa pas 0 pulse({vdd} 0 {0.48/fclk-0.5n} 0.5n 0.5n {0.52/fclk} {1/fclk})
rpa pas pa 50
* complements from sources of their own (in the stage, clkdrv gives both from matched paths)
vpab pabs 0 pulse(0 {vdd} {0.48/fclk-0.5n} 0.5n 0.5n {0.52/fclk} {1/fclk})
rpab pabs pab 50
vpb pbs 0 pulse(0 {vdd} {0.5/fclk} 0.5n 0.5n {0.48/fclk-1n} {1/fclk})
rpb pbs pb 50
vpbb pbbs 0 pulse({vdd} 0 {0.5/fclk} 0.5n 0.5n {0.48/fclk-1n} {1/fclk})
rpbb pbbs pbb 50
* the period, read back by the control block
vper tper 0 {1/fclk}

* sensed nodes: common mode vcm + 50 mV, 100 mV across the pair (the law holds the
* common mode only); 1 kOhm and {cload} a side, as the stage's outputs
vsp sps 0 {vcm+0.05+0.05}
rsp sps sp 1k
csp sp 0 {cload}
vsn sns 0 {vcm+0.05-0.05}
rsn sns sn 1k
csn sn 0 {cload}

* references; vbref at a load-gate level, through about a diode replica's 1/gm
vvref vrefs 0 {vcm}
rvref vrefs vref 50
vvbref vbrefs 0 0.7
rvbref vbrefs vbref 1k

xdut sp sn ctl vref vbref pa pab pb pbb vdd 0 sc_cmfb

* control-node load: the gates on cmc2 in the OTA (spice/ncff_ota.spice: the NMOS loads
* xm10, xm11 and the sense device xmg), source and drain at vss: inverted over the range
* of ctl, a little more than the same gates in saturation in the stage
xml1 vss ctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xml2 vss ctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xml3 vss ctl vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start
.ic v(ctl)=0.3
.tran 0.1n {16/fclk}

.control
set num_threads=1
save v(ctl) v(sp) v(sn) v(vref) v(vbref) v(tper)
run
let per = v(tper)[0]
* sentinels: a measure that fails leaves its vector at -1 (every level here is > 0)
let c8 = -1
let p8 = -1
let n8 = -1
let r8 = -1
let b8 = -1
let c16 = -1
let p16 = -1
let n16 = -1
let r16 = -1
let b16 = -1
let c4 = -1
let p4 = -1
let n4 = -1
let r4 = -1
let b4 = -1
* in the gap after pb
let t8 = 7.99 * per
let t4 = 3.99 * per
let t16 = 15.99 * per
* the measures' own report lines go to a scratch log; a failure still prints on stdout
meas tran c8 find v(ctl) at=$&t8 > cmfb_meas.log
meas tran p8 find v(sp) at=$&t8 >> cmfb_meas.log
meas tran n8 find v(sn) at=$&t8 >> cmfb_meas.log
meas tran r8 find v(vref) at=$&t8 >> cmfb_meas.log
meas tran b8 find v(vbref) at=$&t8 >> cmfb_meas.log
meas tran c4 find v(ctl) at=$&t4 >> cmfb_meas.log
meas tran p4 find v(sp) at=$&t4 >> cmfb_meas.log
meas tran n4 find v(sn) at=$&t4 >> cmfb_meas.log
meas tran r4 find v(vref) at=$&t4 >> cmfb_meas.log
meas tran b4 find v(vbref) at=$&t4 >> cmfb_meas.log
meas tran c16 find v(ctl) at=$&t16 >> cmfb_meas.log
meas tran p16 find v(sp) at=$&t16 >> cmfb_meas.log
meas tran n16 find v(sn) at=$&t16 >> cmfb_meas.log
meas tran r16 find v(vref) at=$&t16 >> cmfb_meas.log
meas tran b16 find v(vbref) at=$&t16 >> cmfb_meas.log

let c0 = v(ctl)[0]
let law0 = v(vbref)[0] + (v(sp)[0] + v(sn)[0]) / 2 - v(vref)[0]
let e0 = abs(c0 - law0) * 1e3
* |ctl - law| at t = 0, mV
echo "cmfb_start_mv = $&e0"

if c8 > 0 & p8 > 0 & n8 > 0 & r8 > 0 & b8 > 0
  let e8 = abs(c8 - (b8 + (p8 + n8) / 2 - r8)) * 1e3
  * the same at the end of period 8
  echo "cmfb_err_mv = $&e8"
else
  echo "cmfb bench: cmfb_err_mv not printed, a level at the end of period 8 was not found"
end
if c4 > 0 & p4 > 0 & n4 > 0 & r4 > 0 & b4 > 0
  let e4 = abs(c4 - (b4 + (p4 + n4) / 2 - r4)) * 1e3
  * period 4
  echo "cmfb_err_p4_mv = $&e4"
else
  echo "cmfb bench: cmfb_err_p4_mv not printed, a level at the end of period 4 was not found"
end
if c16 > 0 & p16 > 0 & n16 > 0 & r16 > 0 & b16 > 0
  let e16 = abs(c16 - (b16 + (p16 + n16) / 2 - r16)) * 1e3
  * period 16, the start died away: what the switches' charge leaves on ctl for good
  echo "cmfb_err_p16_mv = $&e16"
else
  echo "cmfb bench: cmfb_err_p16_mv not printed, a level at the end of period 16 was not found"
end
.endc

.end
