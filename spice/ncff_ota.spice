* ncff_ota: fully differential no-capacitor feedforward (NCFF) OTA.
*
* Two paths summed at the outputs, no Miller capacitor anywhere:
*   high-gain path: telescopic NMOS pair (cascoded both sides) -> o1p/o1n,
*                   loaded by the grounded capacitance C1, then a PMOS common-source
*                   stage with NMOS current-source loads;
*   feedforward:    a pseudo-differential NMOS pair with its drains on the outputs.
* The left-half-plane zero z ~ (gm1/C1)(gm2/gmf) is placed near the output pole
* p2 = 1/(R2 C_Leff) (Thandri and Silva-Martinez, JSSC 2003, section II).
*
* Sign: outp - outn = +A (inp - inn) through both paths.
*   inp up -> M1 pulls o1p down -> M8 (PMOS CS) sources more into outp: outp up.
*   inn couples to gfn (level shift), gfn drives M12 whose drain is outp:
*   inn up -> M12 sinks more from outp: outp down.
*
* Ports:
*   inp inn    OTA inputs (stage top plates; xp drives inn, xn drives inp)
*   outp outn  outputs
*   cmc1       first-stage load gates (from sc_cmfb #1, senses o1p/o1n)
*   cmc2       output NMOS load gates (from sc_cmfb #2, senses outp/outn)
*   o1p o1n    first-stage outputs (brought out for sc_cmfb #1)
*   gfp gfn    feedforward gates (brought out for the held-amplify benches' DC fixture;
*              gfn drives the device on outp and follows inn)
*   p1 p1b     sampling phase (early) and its complement: o1 reset S6 and the
*              refresh of the feedforward level-shift capacitors to vff
*   vbn        NMOS mirror gate (unit nfet w=8 l=1 carries 20 uA)
*   vbc        first-stage NMOS cascode gate
*   vbp        first-stage PMOS cascode gate
*   vff        feedforward gate bias (unit nfet w=5 l=0.15 carries 20 uA)
*   vdd vss    supplies
*
* Currents per side at tt (bias unit 20 uA): first stage 50 uA, PMOS common
* source 300 uA (set by o1 common mode = vcm1 from a replica), feedforward
* 200 uA (set by vff), NMOS output load 100 uA (the difference, via cmc2).
* Drawn in layout/ncff_ota.tcl: its wiring comes from extraction, so no estimate here.

.subckt ncff_ota inp inn outp outn cmc1 cmc2 o1p o1n gfp gfn p1 p1b vbn vbc vbp vff vdd vss

* ---- first stage: telescopic, NMOS pair ----
* tail: 5 units of the bias mirror (100 uA), each the unit's own w=8 l=1, so that the
* ratio holds (one wide device drew 5.3 units: a narrow device has another threshold);
* 8 um^2 a unit for matching with the bias; Vdsat about 0.13 V leaves 0.13 V of margin
* at 0 C, 1.62 V (design-review LR-6; at w=4 it was 0.16 V)
xm5a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5c tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5d tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5e tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair: 50 uA each at about 2 uA/um, moderate inversion for gm/Id ~ 17;
* W*L = 9 um^2 keeps the pair's offset sigma near 1.7 mV; Cgs ~ 50 fF of Cin
xm1  s1p inp tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2  s1n inn tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* NMOS cascodes: L=0.25 for intrinsic gain ~35 so the pull-down side reaches MOhm
xm3  o1p vbc s1p vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4  o1n vbc s1n vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PMOS cascodes: L=0.25 (a longer pfet's threshold rises above 1 V and eats headroom);
* 5 fingers of 4.8 um, as their replica in bias
xm6c o1p vbp d6p vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=5 ad=4.176 as=4.176 pd=30.54 ps=30.54
xm7c o1n vbp d6n vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=5 ad=4.176 as=4.176 pd=30.54 ps=30.54
* PMOS loads on cmc1: L=0.5 for ro, 50 uA at ~2 uA/um so cmc1 stays above 0.25 V at ss, 1.62 V;
* 5 fingers of 4.8 um, the unit of their replica in bias (w=9.6 nf=2)
xm6  d6p cmc1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=5 ad=4.176 as=4.176 pd=30.54 ps=30.54
xm7  d6n cmc1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=5 ad=4.176 as=4.176 pd=30.54 ps=30.54
* C1: grounded (to vdd) first-stage capacitance, 4.2 pF MIM per side; with the
* common-source gate it sets z = (gm1/C1)(gm2/gmf) and filters first-stage noise. 4.2 pF,
* not the first cut's 2.5 pF: the noise at ff_hot fell from 397 to 373 uV and at ss 110 C
* with low MIM from 424 to 398 uV (design-review LR-7, before Cs and Cf grew), and z/p2
* at ss_cold from 2.6 to 1.9 with the 1.25 pF feedback network (row ota_zero_placement,
* 1.24-1.93 over the five corners)
xc1p o1p vdd sky130_fd_pr__cap_mim_m3_1 w=45.7 l=45.7
xc1n o1n vdd sky130_fd_pr__cap_mim_m3_1 w=45.7 l=45.7
* S6: o1p-o1n reset in the sampling phase, so every amplify phase starts from one state
* (DR-5); passes 0.6-1.0 V across the dead band: 80/80 um, about 3 kOhm at ss_cold,
* tau = Ron C1/2 of about 4 ns, ten of them in the 48 ns phase
xs6  o1p o1n p1 p1b vdd vss tgate wn=80 wp=80

* ---- second stage: PMOS common source, NMOS loads ----
* 300 uA at 1.2 uA/um: L=0.2, not the minimum, because a 0.15 um pfet has an Early
* voltage of only 0.4-0.7 V (2-3 V at 0.2 um) and its current would follow vdd - vout
* away from its replica; wide for a low Vsg (0.95 V at ss_cold) to leave o1 the headroom
* of the cascoded first stage; its gate capacitance is part of C1; 15 fingers of 16.67 um,
* the width of its replica in bias (vcm1), so that the ratio holds
xm8  outp o1p vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.2 nf=15 ad=38.667 as=38.667 pd=271.307 ps=271.307
xm9  outn o1n vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.2 nf=15 ad=38.667 as=38.667 pd=271.307 ps=271.307
* NMOS loads on cmc2: 100 uA, L=0.3 for ro; Vdsat ~0.15 V leaves 0.3 V output swing room;
* 5 fingers of 4 um, the width of their replica in bias (vbref2). An error in the
* common source's current (o1 common mode times its gm, about 5 uA/mV) moves the output
* common mode by the error over this device's gm; 200 uA here would halve that but
* raise the output-node noise past the limit at 110 C (doc/failures.md)
xm10 outp cmc2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xm11 outn cmc2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* ---- feedforward pair: pseudo-differential, level-shifted gates ----
* 200 uA each from vff (10 units of w=5 l=0.15): gmf ~3 mS sets the unity-gain
* frequency gmf/C_Leff; sources on vss so the drains stay saturated down to 0.3 V
xm12 outp gfn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xm13 outn gfp vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* level-shift capacitors: inputs (about 1.0 V) to the feedforward gates (about vff);
* 0.5 pF against ~0.1 pF of gate load keeps about 80 % of the input swing
xcln inn gfn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xclp inp gfp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* refresh of the level shift to vff in the sampling phase; passes 0.6-0.75 V: NMOS
* 8 um (about 2 kOhm at ss_cold, tau 1.2 ns on 0.6 pF), the PMOS at minimum
xsfn gfn vff p1 p1b vdd vss tgate wn=8 wp=0.42
xsfp gfp vff p1 p1b vdd vss tgate wn=8 wp=0.42
* Cgd neutralisation: M12's gate-drain overlap bridges gfn (inn) and outp, in
* parallel with Cf. An off dummy of half M12's width with drain and source both on
* the opposite output puts two overlaps (= M12's Cgd) from gfn to outn. Its gate
* (<= 0.75 V) stays below threshold over the output swing 0.3-1.3 V.
xmnn outn gfn outn vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmnp outp gfp outp vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

.ends ncff_ota
