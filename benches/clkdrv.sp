clkdrv bench: S3-off to S1-off margin, phase non-overlap, true/complement skew, supply current
* The clock driver from the bench clocks, each output loaded by the switches it drives,
* beside a second clkdrv clocked in the other phase as the next stage's (LR-4). Edges are
* read in the second period and at the start of the third, past the start-up edges.

.include ../spice/clkdrv.spice
.include ../spice/tgate.spice
.include ../spice/stage_switches.spice
.include ../spice/top_switches.spice

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* bench clocks: phi1 0-48 %, phi2 50-98 % of the period
vphi1 phi1s 0 pulse(0 {vdd} 0 0.5n 0.5n {0.48/fclk-1n} {1/fclk})
rphi1 phi1s phi1 50
vphi2 phi2s 0 pulse(0 {vdd} {0.5/fclk} 0.5n 0.5n {0.48/fclk-1n} {1/fclk})
rphi2 phi2s phi2 50
* the period, read back by the control block
vper tper 0 {1/fclk}

* the loads of each output: the drawn switch cells themselves (stage_switches: S1 on p1d,
* p1db; S2, S4, S5 on p2, p2b; top_switches: S3 on p1e, p1eb), their signal nodes held at
* the levels they pass; the other gates as capacitors, about 1.8 fF per um of gate at
* L = 0.15 um (W L Cox and both overlaps): S6 and the feedforward refresh in ncff_ota.spice,
* the CMFB's switches in sc_cmfb.spice; and the lines from the cell to them as
* gainstage_core estimates them from the floor plan (cw1-cw6 in spice/gainstage.spice)
vsig vsig 0 {vcm}
vtop vtop 0 1.0
.subckt otherloads p1e p1eb p2 p2b
* p1e: S6 80, refresh 2 x 8, CMFB transfer 4 x 16 and its PMOS dummy 20 um
* p1eb: S6 80, CMFB transfer 4 x 16 and its NMOS dummy 20 um
cp1e p1e 0 324f
cp1eb p1eb 0 295f
* p2, p2b: the CMFB's refresh 4 x 16 um
cp2 p2 0 115f
cp2b p2b 0 115f
.ends otherloads
.subckt lines p1e p1eb p1d p1db p2 p2b
cwp1e p1e 0 33f
cwp1eb p1eb 0 33f
cwp1d p1d 0 3f
cwp1db p1db 0 3f
cwp2 p2 0 12f
cwp2b p2b 0 12f
.ends lines
* the next stage's driver, loaded as the estimate of the whole set of gates above (its
* switch cells are not in this bench)
.subckt swloads p1e p1eb p1d p1db p2 p2b
* p1e: S3 NMOS 2 x 50 and the others above; p1eb: S3 PMOS 2 x 75 and the others
cp1e p1e 0 510f
cp1eb p1eb 0 560f
* S1 4 x 75 um each device
cp1d p1d 0 540f
cp1db p1db 0 540f
* S2 NMOS 2 x 60, S4 2 x 130 each device, CMFB refresh 4 x 16 um; p2b also S5 60 um
cp2 p2 0 800f
cp2b p2b 0 810f
xl p1e p1eb p1d p1db p2 p2b lines
.ends swloads

xdut phi1 phi2 p1e p1eb p1d p1db p2 p2b vdd 0 clkdrv
xsw vsig vsig vsig vsig vsig vsig vsig vsig vsig p1d p1db p2 p2b vdd 0 stage_switches
xs3 vtop vtop vtop p1e p1eb vdd 0 top_switches
xol p1e p1eb p2 p2b otherloads
xli p1e p1eb p1d p1db p2 p2b lines
* the next stage's clock driver: it samples while this stage amplifies
xnext phi2 phi1 n1e n1eb n1d n1db n2 n2b vdd 0 clkdrv
xnld n1e n1eb n1d n1db n2 n2b swloads

.tran 5p {3/fclk}

.control
save v(p1e) v(p1eb) v(p1d) v(p1db) v(p2) v(p2b) v(n1e) v(n1eb) v(vsrc) v(tper) i(vsup)
run
define max2(a, b) ((a) + (b) + abs((a) - (b))) / 2
define min2(a, b) ((a) + (b) - abs((a) - (b))) / 2
let per = v(tper)[0]
let vhalf = v(vsrc)[0] / 2
let v10 = v(vsrc)[0] * 0.1
let v90 = v(vsrc)[0] * 0.9
* window 1: phase-2 off edges and phase-1 on edges around 2T
let w1a = 1.9 * per
let w1b = 2.4 * per
* window 2: phase-1 off edges and phase-2 on edges around 1.5T
let w2a = 1.4 * per
let w2b = 1.9 * per
* window 3, the last period: mean current
let w3a = 2 * per
let w3b = 3 * per
* sentinels: a measure that fails leaves its vector at -1 (times here are all > 0)
let e_r = -1
let eb_f = -1
let d_r = -1
let db_f = -1
let p_f = -1
let pb_r = -1
let e_f = -1
let eb_r = -1
let d_f = -1
let db_r = -1
let p_r = -1
let pb_f = -1
let i_avg = 1
let n_f = -1
let nb_r = -1
* the measures' own report lines go to a scratch log; a failure still prints on stdout
meas tran e_r when v(p1e)=$&vhalf rise=1 from=$&w1a to=$&w1b >> clkdrv_meas.log
meas tran eb_f when v(p1eb)=$&vhalf fall=1 from=$&w1a to=$&w1b >> clkdrv_meas.log
meas tran d_r when v(p1d)=$&vhalf rise=1 from=$&w1a to=$&w1b >> clkdrv_meas.log
meas tran db_f when v(p1db)=$&vhalf fall=1 from=$&w1a to=$&w1b >> clkdrv_meas.log
meas tran p_f when v(p2)=$&vhalf fall=1 from=$&w1a to=$&w1b >> clkdrv_meas.log
meas tran pb_r when v(p2b)=$&vhalf rise=1 from=$&w1a to=$&w1b >> clkdrv_meas.log
meas tran e_f when v(p1e)=$&vhalf fall=1 from=$&w2a to=$&w2b >> clkdrv_meas.log
meas tran eb_r when v(p1eb)=$&vhalf rise=1 from=$&w2a to=$&w2b >> clkdrv_meas.log
meas tran d_f when v(p1d)=$&vhalf fall=1 from=$&w2a to=$&w2b >> clkdrv_meas.log
meas tran db_r when v(p1db)=$&vhalf rise=1 from=$&w2a to=$&w2b >> clkdrv_meas.log
meas tran p_r when v(p2)=$&vhalf rise=1 from=$&w2a to=$&w2b >> clkdrv_meas.log
meas tran pb_f when v(p2b)=$&vhalf fall=1 from=$&w2a to=$&w2b >> clkdrv_meas.log
meas tran n_f when v(n1e)=$&vhalf fall=1 from=$&w1a to=$&w1b >> clkdrv_meas.log
meas tran nb_r when v(n1eb)=$&vhalf rise=1 from=$&w1a to=$&w1b >> clkdrv_meas.log
meas tran i_avg avg i(vsup) from=$&w3a to=$&w3b >> clkdrv_meas.log

* 10-90 % edges of the six outputs, one rise and one fall each across windows 2 and 1
let ed_n = 0
let ed_max = 0
foreach node p1e p1eb p1d p1db p2 p2b
  let e10 = -1
  let e90 = -1
  meas tran e10 when v($node)=$&v10 cross=1 from=$&w2a to=$&w2b >> clkdrv_meas.log
  meas tran e90 when v($node)=$&v90 cross=1 from=$&w2a to=$&w2b >> clkdrv_meas.log
  if e10 > 0 & e90 > 0
    let ed_n = ed_n + 1
    let ed_max = max2(ed_max, abs(e90 - e10))
  end
  let e10 = -1
  let e90 = -1
  meas tran e10 when v($node)=$&v10 cross=1 from=$&w1a to=$&w1b >> clkdrv_meas.log
  meas tran e90 when v($node)=$&v90 cross=1 from=$&w1a to=$&w1b >> clkdrv_meas.log
  if e10 > 0 & e90 > 0
    let ed_n = ed_n + 1
    let ed_max = max2(ed_max, abs(e90 - e10))
  end
end

let ok_e = e_r gt 0 & eb_f gt 0 & e_f gt 0 & eb_r gt 0
let ok_d = d_r gt 0 & db_f gt 0 & d_f gt 0 & db_r gt 0
let ok_p = p_r gt 0 & pb_f gt 0 & p_f gt 0 & pb_r gt 0

if ok_e & ok_d
  let s3off = max2(e_f, eb_r)
  let s1off = min2(d_f, db_r)
  let margin = (s1off - s3off) * 1e9
  * S3 fully open before S1 starts to open, 50 % points
  echo "margin_s3_s1_ns = $&margin"
else
  echo "clkdrv bench: margin_s3_s1_ns not printed, a phase-1 crossing was not found"
end

if ok_e & ok_d & ok_p
  let p1off = max2(max2(e_f, eb_r), max2(d_f, db_r))
  let p2on = min2(p_r, pb_f)
  let p2off = max2(p_f, pb_r)
  let p1on = min2(min2(e_r, eb_f), min2(d_r, db_f))
  let nonov = min2(p2on - p1off, p1on - p2off) * 1e9
  * the smaller gap between the two phases' switches, at either hand-over
  echo "nonoverlap_ns = $&nonov"
  let sk = max2(max2(abs(e_r - eb_f), abs(e_f - eb_r)), max2(abs(d_r - db_f), abs(d_f - db_r)))
  let sk = max2(sk, max2(abs(p_r - pb_f), abs(p_f - pb_r))) * 1e9
  * largest true-to-complement skew, three pairs, both edges
  echo "skew_ns = $&sk"
else
  echo "clkdrv bench: nonoverlap_ns and skew_ns not printed, a crossing was not found"
end

if ok_p & n_f gt 0 & nb_r gt 0
  let hand = (min2(p_f, pb_r) - max2(n_f, nb_r)) * 1e9
  * S2 and S4 open after the next stage's top-plate switch (LR-4)
  echo "handoff_margin_ns = $&hand"
else
  echo "clkdrv bench: handoff_margin_ns not printed, a crossing was not found"
end

if ed_n = 12
  let edge = ed_max * 1e9
  * slowest 10-90 % edge of the six outputs
  echo "edge_ns = $&edge"
else
  echo "clkdrv bench: edge_ns not printed, an output edge was not found"
end

* only when every output made both edges: a dead output draws less
if i_avg < 0 & ed_n = 12
  let idd = -i_avg * 1e6
  echo "idd_ua = $&idd"
else
  echo "clkdrv bench: idd_ua not printed, the supply current was not measured or an output did not switch"
end
.endc

.end
