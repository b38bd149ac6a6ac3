loop bench: loop gains of the stage held in the amplify phase (Tian's probe)
* Tian: voltage then current injection at the probe, A = i(probe), B = v(o) of the first
* run, C and D of the second: T = -1/(1 - 1/(2(AD - BC) + B + C)).
* Differential: +-1/2 V and +-1 A at the OTA inputs; input CM: +1 V and +1/2 A each.

.include spice/gainstage.spice
.include benches/held_p2.inc

.control
* ---- differential loop at the OTA inputs ----
alter vprp acmag=0.5
alter vprn acmag=0.5
alter vprn acphase=180
ac dec 20 1k 10g
let a1 = (i(vprp) - i(vprn))/2
let b1 = v(xpo) - v(xno)
set pv = $curplot
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 20 1k 10g
let c1 = (i(vprp) - i(vprn))/2
let d1 = v(xpo) - v(xno)
let td = -1/(1 - 1/(2*({$pv}.a1*d1 - {$pv}.b1*c1) + {$pv}.b1 + c1))
let tddb = db(td)
let tdph = cph(td)*180/pi
* the differential loop's gain and phase, for the datasheet's plot
set filetype=ascii
write loop.raw tddb tdph
meas ac t0d find tddb at=1e3 > loop_meas.log
echo "t0_diff_db = $&t0d"
if tddb[0] gt 0
  meas ac fud when tddb=0 fall=1 > loop_meas.log
  meas ac phd find tdph when tddb=0 fall=1 > loop_meas.log
  let pmd = 180 + phd
  let fum = fud/1e6
  echo "pm_diff_deg = $&pmd"
  echo "fu_diff_mhz = $&fum"
end
alter iprp acmag=0
alter iprn acmag=0
alter iprn acphase=0
alter vprn acphase=0
* ---- input common mode at the OTA inputs ----
alter vprp acmag=1
alter vprn acmag=1
ac dec 20 1k 10g
let a2 = i(vprp) + i(vprn)
let b2 = 0.5*(v(xpo) + v(xno))
set pv = $curplot
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=0.5
alter iprn acmag=0.5
ac dec 20 1k 10g
let c2 = i(vprp) + i(vprn)
let d2 = 0.5*(v(xpo) + v(xno))
alter iprp acmag=0
alter iprn acmag=0
let tc = -1/(1 - 1/(2*({$pv}.a2*d2 - {$pv}.b2*c2) + {$pv}.b2 + c2))
let tcdb = db(tc)
let tcph = cph(tc)*180/pi
if tcdb[0] gt 0
  meas ac phc find tcph when tcdb=0 fall=1 > loop_meas.log
  let pmc = 180 + phc
  echo "pm_cm_deg = $&pmc"
else
  echo "loop bench: input common-mode loop has no 0 dB crossing (gain below 1 at 1 kHz)"
end
* ---- output CM loop, probe at cmc2: sense to every actuator (XR-1) ----
alter vpc2 acmag=1
ac dec 20 1k 10g
let a4 = i(vpc2)
let b4 = v(cmc2o)
set pv = $curplot
alter vpc2 acmag=0
alter ipc2 acmag=1
ac dec 20 1k 10g
let c4 = i(vpc2)
let d4 = v(cmc2o)
alter ipc2 acmag=0
let t2 = -1/(1 - 1/(2*({$pv}.a4*d4 - {$pv}.b4*c4) + {$pv}.b4 + c4))
let t2db = db(t2)
let t2ph = cph(t2)*180/pi
* its gain at 1 MHz, amplify phase held
meas ac tcm1m find t2db at=1e6 > loop_meas.log
echo "cm_loop_gain_db = $&tcm1m"
if t2db[0] gt 0
  meas ac ph2 find t2ph when t2db=0 fall=1 > loop_meas.log
  meas ac fu2 when t2db=0 fall=1 > loop_meas.log
  let pm2 = 180 + ph2
  let fum2 = fu2/1e6
  echo "pm_cm_deg = $&pm2"
  echo "fu_cm_out_mhz = $&fum2"
else
  echo "loop bench: output CM loop (cmc2) has no 0 dB crossing"
end
.endc
.end
