* bias: cascoded mirror bias network of the stage, fed by the bench current iref.
*
* iref (20 uA, into the iref port) flows down a stacked pair of NMOS diodes: the lower
* one gives vbn (the unit current gate), the upper one vbc (the cascode gate, also the
* OTA's first-stage cascode). Every other leg is a cascoded NMOS mirror leg (gate vbn,
* cascode vbc) or a PMOS mirror leg (gate vbpm, cascode vbpc) of 20 uA into a replica
* diode. No leg feeds back on the reference, so the network has one operating point and
* needs no start-up circuit.
*
* Ports:
*   iref    bench reference current in (20 uA)
*   vbn     NMOS unit gate: nfet w=8 l=1 carries 20 uA (OTA tail)
*   vbc     NMOS cascode gate (OTA first-stage cascodes, the mirror cascodes here)
*   vbp     OTA first-stage PMOS cascode gate: self-cascode replica of the PMOS load
*           and its cascode, holding the load's Vsd near 0.3 V
*   vcmi    top-plate (OTA input) common mode, about 1.0 V, above the switch dead band
*   vcm1    first-stage output common-mode reference: the PMOS common-source gate
*           voltage for 300 uA (replica, ratio 3)
*   vbref1  first-stage load gate for 50 uA (replica of the PMOS load and its cascode)
*   vbref2  output NMOS load gate that balances an output branch (replica branch, 2/5)
*   vff     feedforward gate bias for 200 uA (replica, ratio 1)
*   vdd vss supplies
* Wire capacitances are estimates, to be replaced by extraction once drawn.

.subckt bias iref vbn vbc vbp vcmi vcm1 vbref1 vbref2 vff vdd vss

* ---- reference ----
* the unit diode: w=8 l=1 at 20 uA (2.5 uA/um: Vdsat about 0.13 V, which leaves the OTA's
* tail its margin at 1.62 V, 0 C; 8 um^2 for matching; L=1 for the mirrors' output
* resistance); iref enters here
xmr1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* decoupling of the reference gate against the 1 MOhm beside the bench source and the
* clock kick of the tail (MIM, 0.5 pF, about 16x16 um)
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* the metal-1 strap from the iref pin to the reference diode (kit metal resistor, w=1 l=2 um)
rref iref vbn sky130_fd_pr__res_generic_m1 w=1 l=2
* ---- NMOS mirror legs, 20 uA each: unit bottom on vbn, cascode on vbc ----
* leg A feeds the PMOS mirror diode (vbpm). It is the one leg without a cascode: vbc
* comes from a PMOS leg, so a cascode here would close a loop with a zero-current state
xna1 vbpm vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* leg B sinks the vcm1 replica: pfet w=83.35 l=0.2 nf=5 at 100 uA = common source (w=250,
* 15 fingers, 300 uA) / 3,
* at five units (100 uA) through five fingers of the common source's 16.67 um: the replica's
* area (17 um^2) keeps vcm1's mismatch near 2 mV, about 9 uA of the common source (a single
* finger was 4 mV, 20 uA: design-review LR-5)
xnb1 nb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xnb2 vcm1 vbc nb1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xpb  vcm1 vcm1 vdd vdd sky130_fd_pr__pfet_01v8 w=83.35 l=0.2 nf=5 ad=14.5 as=14.5 pd=103 ps=103
* leg C sinks the first-stage load replica at 40 uA (two units: more area against
* mismatch, which the common source sees amplified): pfet w=19.2 nf=4 l=0.5 = the load
* (w=24 nf=5, 50 uA) x 4/5, under a replica of its cascode (w=19.2 nf=4 l=0.25 on vbp),
* with its gate on the cascode's drain: the replica load sits at the real load's Vsd
* (about 0.3 V), not at its own Vsg, so vbref1 gives the load the current the tail needs
* (a plain diode replica left o1 25-35 mV low, and the common source 150 uA high)
xnc1 nc1 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xnc2 vbref1 vbc nc1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpc  pc1 vbref1 vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54
xpcc vbref1 vbp pc1 vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.25 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54
* leg D sinks the vbp self-cascode replica: the lower pfet stands for the load (same
* L, gate on vbp so it runs in triode); the upper diode for the cascode at the
* cascode's current density (w=24 l=0.25 at 50 uA -> w=9.6 at 20 uA). The lower
* pfet's width sets its Vsd, and so the load's, to about 0.3 V
xnd1 nd1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd2 vbp vbc nd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1 pd1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
xpd2 vbp vbp pd1 vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36

* ---- PMOS mirror: diode on vbpm, 20 uA, legs cascoded by a long-L diode pair ----
* mirror unit pfet w=8 l=1 (2.5 uA/um, long for matching); cascode w=8 l=0.5
xpm1 pm1 vbpm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm2 vbpm vbpm pm1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* leg E: vcmi diode at three units (60 uA): nfet w=2.6 l=1 gives 0.98-1.04 V at 0 C,
* 1.62 V, which splits the stack under o1 (tail, pair, cascode) into margins of 80-140 mV
* each (design-review LR-6); three times the current of the first cut (w=1 at 20 uA) for
* three times the gm, so vcmi recovers from each sampling phase's kick in a few ns
* (LR-1: tau was 20 ns on the 2 pF below)
xpe1 pe1 vbpm vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpe2 vcmi vbpm pe1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xne  vcmi vcmi vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=1 ad=0.87 as=0.87 pd=7.74 ps=7.74
* vcmi charges the top plates every sampling phase: 2 pF MIM holds it (kick < 1 mV CM)
xcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* leg F: vbref2, a replica of one output branch of the OTA at 2/5 scale: the common source
* (gate vcm1, 6 fingers of its 16.67 um), the feedforward device (gate vff, 4 fingers) and
* the NMOS load (2 of its 4 um fingers, l=0.3) as the diode. The load replica carries what
* the other two leave, as the real load must, so vbref2 is the load gate that balances the
* real branch at every corner: held-amplify output common mode within 3 mV of vcm at the
* five corners and sf/fs 0 C (a fixed 100 uA load replica left the load at 40-85 uA and
* the output common mode 20-60 mV low at 0 C). The feedforward fingers are 5.25 um, not
* 5 um: the replica's drain sits at vbref2 (0.7 V), not at the output's 0.8 V, and the
* extra 5 % of width takes out the 12-16 mV that this Vds difference left. 2/5 and not
* 1/5 scale for matching: 1/5 left vbref2 with about 10 mV of mismatch sigma
xpf  vbref2 vcm1 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.2 nf=6 ad=16.9 as=16.9 pd=118.7 ps=118.7
xnff vbref2 vff vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=4 ad=3.6 as=3.6 pd=27 ps=27
xnf  vbref2 vbref2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* leg G: vff, feedforward replica at full scale: ten units (200 uA) into the feedforward
* device's own shape (w=50 l=0.15, 10 fingers). A one-finger replica (0.75 um^2) gave vff
* about 6 mV of mismatch, 24 uA of both feedforward devices and so of the output load
* (design-review LR-5); at ten fingers it is about 2 mV
xpg1 pg1 vbpm vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19
xpg2 vff vbpm pg1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19
xng  vff vff vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* leg H: vbc, nfet diode w=0.42 l=1.2 at 20 uA, about 90 mV above the first cut's w=0.5
* l=1: the OTA's pair kept only 0.1 V of Vds (Vdsat 0.07 V) at 0 C, 1.62 V (LR-6); now
* the pair and its cascode each keep 80-140 mV above Vdsat there
xph1 ph1 vbpm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xph2 vbc vbpm ph1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnh  vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* vff refreshes the level-shift capacitors each sampling phase: 1 pF MIM holds it
xcff vff vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ---- estimated wire loads (estimate, until extraction) ----
cw1 vbn vss 10f
cw2 vbc vss 10f
cw3 vbp vss 10f
cw4 vcm1 vss 10f
cw5 vbref1 vss 10f
cw6 vbref2 vss 10f
.ends bias
