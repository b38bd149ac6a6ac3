* bias: cascoded mirror bias of the stage from the bench current iref (20 uA).
* No leg feeds back on the reference: one operating point, no start-up circuit.

.subckt bias iref vbn vbc vbp vcmi vff vdd vss

* ---- reference ----
* unit diode: w=8 l=1 at 20 uA (Vdsat 0.13 V, the tail's margin at 0 C, 1.62 V); also the
* replica of the output CM loop's sense device (xmg in ncff_ota) and the CM law's vbref
xmr1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* decoupling against the 1 MOhm beside the bench source and the tail's clock kick
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* metal-1 strap from the pin
rref iref vbn sky130_fd_pr__res_generic_m1 w=1 l=2

* ---- NMOS leg A into the PMOS mirror diode ----
* no cascode: vbc comes from a PMOS leg, and a cascode here would close a loop with a
* zero-current state
xna1 vbpm vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- leg D: vbp, self-cascode replica of the first-stage load and its cascode ----
* the lower pfet (load's L, gate on vbp, in triode) sets the load's Vsd near 0.3 V
xnd1 nd1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd2 vbp vbc nd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1 pd1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
* the cascode's current density: w=24 l=0.25 at 50 uA
xpd2 vbp vbp pd1 vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36

* ---- PMOS mirror: diode on vbpm, 20 uA, long L for matching ----
xpm1 pm1 vbpm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm2 vbpm vbpm pm1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- leg E: vcmi ----
* six units (120 uA) into w=5.2 l=1: 0.98-1.04 V at 0 C, 1.62 V, which splits the stack
* under o1 into margins of 80-140 mV (LR-6). Six, not three: vcmi charges the top plates
* from zero at power-up, and the input pair waits for it (the output CM was off by 19 mV
* at period 6, ss_cold, with three)
xpe1 pe1 vbpm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpe2 vcmi vbpm pe1 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=6 ad=4.64 as=4.64 pd=33.16 ps=33.16
xne  vcmi vcmi vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=1 ad=0.87 as=0.87 pd=7.74 ps=7.74
* holds vcmi against the top plates' kick (< 1 mV CM)
xcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ---- leg G: vff ----
* ten units (200 uA) into the feedforward device's own shape (w=50 l=0.15, 10 fingers):
* 2 mV of mismatch sigma (a one-finger replica gave 6 mV, LR-5)
xpg1 pg1 vbpm vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19
xpg2 vff vbpm pg1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19
xng  vff vff vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* holds vff through each refresh of the level shift
xcff vff vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ---- leg H: vbc ----
* w=0.42 l=1.2 diode at 20 uA: pair and cascode each 80-140 mV above Vdsat at 0 C, 1.62 V
* (LR-6; the first cut's w=0.5 l=1 left the pair 0.1 V of Vds)
xph1 ph1 vbpm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xph2 vbc vbpm ph1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnh  vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ---- estimated wire loads ----
cw1 vbn vss 10f
cw2 vbc vss 10f
cw3 vbp vss 10f
.ends bias
