* clkdrv: the switch phases from the two bench clocks, each a matched true/complement pair.
* phi1 -> p1e (S3, S6, level-shift refresh, CMFB transfer) and, delayed, p1d (S1): p1e
* falls first (bottom-plate sampling); phi2 -> p2 (S2, S4, S5, CMFB refresh), its fall
* delayed past a next stage's p1e (LR-4). True side two inverters, complement an
* always-on passgate and one inverter, so each switch's NMOS and PMOS gates swing together.
* Targets (benches/clkdrv.sp): S3 before S1 >= 0.3 ns, non-overlap > 0.5 ns, skew <= 0.3 ns,
* edges <= 1.5 ns. L = 0.15 but in the delay stages; PMOS/NMOS 2.4-2.5.
* Drawn in layout/clkdrv.tcl: its wiring comes from extraction; the lines from its outputs
* to the switches lie outside it and are estimated where it is used.

.subckt clkdrv phi1 phi2 p1e p1eb p1d p1db p2 p2b vdd vss lq=0.8

* ---- phase 1 input buffer: phi1 -> en1 -> en2 (en2 = phi1, sharpened) ----
* input inverter, small: the only load on the phi1 line
xea1n en1 phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xea1p en1 phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x2 taper; en2 feeds the p1e pair (et inverter, ec passgate, final gates) and the delay stage
xea2n en2 en1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xea2p en2 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ---- phase 2 input buffer: phi2 -> qn1 -> qn2 (qn2 = phi2), same sizes as phase 1 ----
* input inverter, small: the only load on the phi2 line
xqa1n qn1 phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqa1p qn1 phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x2 taper, drives the p2 pair (qt inverter, qc passgate, final gates)
xqa2n qn2 qn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqa2p qn2 qn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ---- p1e pair ----
* true side: inverter en2 -> et, sized to drive the 14 um of final gates (fan-out about 5)
xemn et en2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xemp et en2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* complement side: always-on passgate en2 -> ec, same widths as xem so that its resistance
* and diffusion load give about the inverter's delay (true/complement skew)
xegn ec vdd en2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xegp ec vss en2 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* final inverters on p1e and p1eb: 0.51-0.56 pF of switch gates each
xeftn p1e et vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xeftp p1e et vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xefcn p1eb ec vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xefcp p1eb ec vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- p2 delay: qn2 -> ql0 (starved) -> ql1 (ql1 = qn2, its fall delayed) ----
* The amplify phase must end after a next stage clocked from the same bench edge has
* sampled the output: the next stage's p1e (phi2 -> 4 stages) falls at the same time as an
* undelayed p2 (also 4 stages), a race of about 0.1 ns in which the output moved 16-17 mV
* before the next stage's top plates were released (design-review LR-4). The starved
* inverter, as in the p1d delay, slows the fall of p2 (the weak PMOS charging ql0): L = 0.8
* gives a hand-off margin of at least 0.3 ns (row handoff_margin); its rise, by the NMOS,
* comes sooner and costs the amplify phase well under 1 ns
xql0n ql0 qn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lq} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xql0p ql0 qn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={lq} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* normal inverter, as xdl1: a sharp edge before the split into the p2 pair
xql1n ql1 ql0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xql1p ql1 ql0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ---- p2 pair ----
* true side: inverter ql1 -> qt, drives the 24 um of final gates (fan-out about 5)
xqmn qt ql1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xqmp qt ql1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
* complement side: always-on passgate ql1 -> qc, same widths as xqm, matching its delay
xqgn qc vdd ql1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xqgp qc vss ql1 vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
* final inverters on p2 and p2b: the largest loads, about 0.8 pF each (S4 at 130 um), so
* the widest drivers; edge about 1.2 ns at ss_cold (limit 1.5 ns)
xqftn p2 qt vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xqftp p2 qt vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
xqfcn p2b qc vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xqfcp p2b qc vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58

* ---- p1d delay: en2 -> dl0 (starved) -> dl1 (dl1 = en2, delayed) ----
* starved inverter, the delay of p1d behind p1e: long L = 0.8 at minimum width. The fall of
* p1d (the edge that matters for S3 before S1) is the weak PMOS charging dl0; the rise, by
* the NMOS, comes sooner. With the drawn cell's wiring on dl0 (about 4 fF, as much again
* as the dl1 gate) L = 0.8 leaves margin >= 0.3 ns at ff_cold and > 0.5 ns of the 2.5 ns
* input gap (50 % points) as non-overlap to p2 at ss; L = 1.3, right without wiring, let
* p1d overlap p2 at ss_cold in the extracted cell.
* Only dl0 is starved: the slow node then drives nothing but the small dl1 gate.
xdl0n dl0 en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl0p dl0 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* normal inverter, same as xea2: restores a sharp edge on dl1 before the split into the p1d
* pair, since a slow edge through the passgate and through the inverter arrives at
* different times (skew)
xdl1n dl1 dl0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl1p dl1 dl0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ---- p1d pair ----
* true side: inverter dl1 -> dt, drives the 20 um of final gates (fan-out about 5)
xdmn dt dl1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdmp dt dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* complement side: always-on passgate dl1 -> dc, same widths as xdm, matching its delay
xdgn dc vdd dl1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdgp dc vss dl1 vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* final inverters on p1d and p1db: about 0.54 pF each (S1 at 75 um)
xdftn p1d dt vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdftp p1d dt vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdfcn p1db dc vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdfcp p1db dc vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends clkdrv
