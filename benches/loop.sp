loop bench: loop gains of the stage held in the amplify phase (Tian's probe)
*
* Figures:
*   pm_diff_deg  differential loop at the OTA inputs: 180 + phase of T where |T| falls
*                through 1 (printed only if it does)
*   pm_cm_deg    once per common-mode loop that has a 0 dB crossing: the input common
*                mode at the OTA inputs, the first-stage CMFB at cmc1, the output CMFB
*                at cmc2
*   fu_diff_mhz, t0_diff_db  the differential loop's crossover and its gain at 1 kHz
* The stage is held in p2 with the DC fixtures of DR-2 (benches/held_p2.inc); the deck
* first checks the operating point (held_p2.inc) and prints no figure if it is off.
* Tian: two AC runs per loop, voltage then current injection at the probe; with
* A = i(probe) and B = v(x) of the first, C and D of the second,
* T = -1/(1 - 1/(2(AD - BC) + B + C)). For the differential loop the probes carry
* +-1/2 V and +-1 A (Vd = vp - vn, Id = (ip - in)/2); for the input common mode
* +1 V and +1/2 A each (Vc = (vp + vn)/2, Ic = ip + in).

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
* ---- first-stage CMFB, probe at cmc1 ----
alter vpc1 acmag=1
ac dec 20 1k 10g
let a3 = i(vpc1)
let b3 = v(cmc1o)
set pv = $curplot
alter vpc1 acmag=0
alter ipc1 acmag=1
ac dec 20 1k 10g
let c3 = i(vpc1)
let d3 = v(cmc1o)
alter ipc1 acmag=0
let t1 = -1/(1 - 1/(2*({$pv}.a3*d3 - {$pv}.b3*c3) + {$pv}.b3 + c3))
let t1db = db(t1)
let t1ph = cph(t1)*180/pi
if t1db[0] gt 0
  meas ac ph1 find t1ph when t1db=0 fall=1 > loop_meas.log
  let pm1 = 180 + ph1
  echo "pm_cm_deg = $&pm1"
else
  echo "loop bench: first-stage CMFB loop (cmc1) has no 0 dB crossing"
end
* ---- output CMFB, probe at cmc2 ----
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
if t2db[0] gt 0
  meas ac ph2 find t2ph when t2db=0 fall=1 > loop_meas.log
  let pm2 = 180 + ph2
  echo "pm_cm_deg = $&pm2"
else
  echo "loop bench: output CMFB loop (cmc2) has no 0 dB crossing"
end
.endc
.end
