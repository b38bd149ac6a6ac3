* ncff_ota: fully differential no-capacitor feedforward (NCFF) OTA; no Miller capacitor.
* Thandri and Silva-Martinez, JSSC 2003, section II: z ~ (gm1/C1)(gm2/gmf) near p2.
* Sign: outp - outn = +A (inp - inn) through both paths.
* Drawn in layout/ncff_ota.tcl; its wiring comes from extraction.

.subckt ncff_ota inp inn outp outn cmc1 cmc2 o1p o1n gfp gfn p1 p1b vbn vbc vbp vff vdd vss

* ---- first stage: telescopic NMOS pair ----
* tail: 6 bias units (120 uA), each the unit's own w=8 l=1 so that the ratio holds; the
* sixth raises gm1, and so the zero, by the 10 % that C1 gave back to noise (YR-1); Vdsat
* 0.13 V leaves 0.13 V of margin at 0 C, 1.62 V (LR-6)
xm5a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5c tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5d tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5e tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5f tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair: 60 uA each, moderate inversion (gm/Id ~ 16); 9 um^2 for 1.7 mV offset sigma
xm1  s1p inp tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2  s1n inn tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* NMOS cascodes: L=0.25 for an intrinsic gain near 35; 2.4 um per 10 uA, as the loads
xm3  o1p vbc s1p vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.25 ad=4.176 as=4.176 pd=29.38 ps=29.38
xm4  o1n vbc s1n vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.25 ad=4.176 as=4.176 pd=29.38 ps=29.38
* PMOS cascodes: L=0.25, since a longer pfet's threshold passes 1 V and eats headroom
xm6c o1p vbp d6p vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.25 nf=6 ad=4.176 as=5.568 pd=30.54 ps=40.72
xm7c o1n vbp d6n vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.25 nf=6 ad=4.176 as=5.568 pd=30.54 ps=40.72
* PMOS loads: L=0.5 for ro; 60 uA in 6 fingers of 4.8 um, the finger of their diode xmd
xm6  d6p cmc1 vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=6 ad=4.176 as=5.568 pd=30.54 ps=40.72
xm7  d6n cmc1 vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=6 ad=4.176 as=5.568 pd=30.54 ps=40.72
* ---- output common-mode loop: cmc2 -> first-stage loads ----
* The sensed output CM (cmc2, from sc_cmfb) acts through the first stage, so the common
* source's 4.4 mS drives it in the amplify phase (XR-1). Sense: a bias unit (w=8 l=1) at
* 20 uA, so the unit diode vbn is its replica; diode: two load fingers (3 x 20 = 60 uA)
xmg  cmc1 cmc2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd  cmc1 cmc1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.5 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
* C1: 3.3 pF MIM to vdd per side; sets z with the common source's gate (about 0.6 pF) and
* filters first-stage noise. Placed on the stage's own loop: z/p2 1.44 (ff_cold) to 2.32
* (ss_hot). With the branch at 1.5 times, 3.6 and 3.95 pF put ss within 2 (1.34-2.17,
* 1.25-2.02) but left the model 21-46 % off at ff_cold (doc/failures.md)
xc1p o1p vdd sky130_fd_pr__cap_mim_m3_1 w=40.5 l=40.5
xc1n o1n vdd sky130_fd_pr__cap_mim_m3_1 w=40.5 l=40.5
* S6: o1 reset in p1, one start state for every amplify phase (DR-5); 80/80 um for about
* 3 kOhm at ss_cold over 0.6-1.0 V, tau 4 ns on C1/2
xs6  o1p o1n p1 p1b vdd vss tgate wn=80 wp=80

* ---- second stage ----
* common source: about 400 uA at L=0.2 (a 0.15 um pfet's Early voltage is only 0.4-0.7 V);
* wide for a low Vsg, so o1 leaves the cascoded first stage its headroom. 1.5 times the
* first cut, with the feedforward pair: the output node carries about 2 pF at 1 pF of load,
* and at 250 um p2 fell to 10.6 MHz at ss_hot (YR-1); at twice the first cut the model
* missed the transistors by 16 % at ff (doc/failures.md)
xm8  outp o1p vdd vdd sky130_fd_pr__pfet_01v8 w=375 l=0.2 nf=22 ad=54.37 as=59.32 pd=381.4 ps=416.1
xm9  outn o1n vdd vdd sky130_fd_pr__pfet_01v8 w=375 l=0.2 nf=22 ad=54.37 as=59.32 pd=381.4 ps=416.1
* NMOS loads on cmc2: 80-100 uA, L=0.3 for ro, Vdsat 0.15 V; they carry the output CM loop
* alone in p1, when the outputs are shorted and the feedforward gates tied to vff. Not
* scaled with the branch: their gates load cmc2 behind the CMFB's Cc (cm_loop_gain 20.1 dB
* at ff_hot at twice the width) and their noise reaches the output directly
xm10 outp cmc2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xm11 outn cmc2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* ---- feedforward pair: pseudo-differential, level-shifted gates (DR-11) ----
* 300 uA each (15 units of w=5 l=0.15 on vff, 1.5 times its diode): gmf ~4.5 mS sets f_u
* into the 2 pF output node; sources on vss so the drains stay saturated down to 0.3 V
xm12 outp gfn vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm13 outn gfp vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
* level shift: 0.7 pF against ~0.15 pF of gate keeps 80 % of the input swing
xcln inn gfn sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
xclp inp gfp sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
* refresh to vff in p1: 0.6-0.75 V, NMOS 8 um (2 kOhm at ss_cold), PMOS at minimum
xsfn gfn vff p1 p1b vdd vss tgate wn=8 wp=0.42
xsfp gfp vff p1 p1b vdd vss tgate wn=8 wp=0.42
* Cgd neutralisation (DR-3): off dummies of about half the width (7 fingers of 15), drain
* and source on the opposite output, put M12's overlap from gfn to outn; gate <= 0.75 V
* keeps them off
xmnn outn gfn outn vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmnp outp gfp outp vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32

.ends ncff_ota
