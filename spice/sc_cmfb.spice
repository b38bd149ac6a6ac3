* sc_cmfb: switched-capacitor common-mode feedback.
*
* Cc (fixed) from each sensed node sp, sn to the control node ctl: in the amplify
* phase the loop sees only Cc, and ctl moves with the sensed common mode.
* Cr (one per side) is charged between the references (vref, vbref) in phase b and
* moved onto (sp, ctl) and (sn, ctl) in phase a; each cycle it pulls the average of
* (sp + sn)/2 - ctl towards vref - vbref, so at rest the sensed common mode sits at
* vref when ctl sits at vbref (the control voltage that gives the nominal current).
*
* Ports:
*   sp sn    sensed nodes (first-stage outputs o1p/o1n, or the outputs outp/outn)
*   ctl      control node (cmc1: PMOS load gates; cmc2: NMOS load gates)
*   vref     wanted common mode (vcm1 for the first stage, vcm for the outputs)
*   vbref    control voltage for the nominal current (vbref1, vbref2 from bias)
*   pa pab   the phase in which Cr is on the sensed nodes (the sampling phase) and its
*            complement
*   pb pbb   the phase in which Cr is refreshed (the amplify phase) and its complement
*   vdd vss  supplies (switch bodies)
* Capacitors: Cc = 100 fF (MIM 6.92 x 6.92 um), Cr = 200 fF (9.85 x 9.85 um) per side.
*   With about 100 fF of load gates on
*   ctl, each sampling phase takes some 55 % of the control error off, so the common
*   mode settles within a few cycles of power-up (with Cr = 50 fF it took over ten);
*   the amplify phase sees only 2 x Cc on the sensed pair.
* Drawn in layout/sc_cmfb.tcl: its wiring comes from extraction, so no estimate here.

.subckt sc_cmfb sp sn ctl vref vbref pa pab pb pbb vdd vss
* Cc: sensing capacitors, fixed between the sensed nodes and ctl
xccp sp ctl sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccn sn ctl sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* Cr: refreshed capacitors; top plate side "t", bottom side "b"
xcrp trp brp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcrn trn brn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* Switches: every level they pass lies in 0.4-1.3 V over the corners (sensed o1 0.6-1.3 V,
* outputs 0.8 V, vcm1 0.6-1.3 V, cmc1 0.4-1.0 V, cmc2 0.7-0.76 V), across the 1.62 V dead
* band near 0.9 V, so each is a full tgate. 12/12 um: at most 21 kOhm over 0.4-1.3 V at
* ss_cold, Ron Cr = 4.1 ns (row cmfb_ron_cr, 5 ns: ten time constants in the 48 ns
* phase; minimum tgates were 0.94 MOhm, 10 % of the error a cycle). One size for all
* eight: the cell is drawn once and used for both loops.
* refresh switches (phase b): Cr onto its references
xs1p trp vref  pb pbb vdd vss tgate wn=12 wp=12
xs2p brp vbref pb pbb vdd vss tgate wn=12 wp=12
xs1n trn vref  pb pbb vdd vss tgate wn=12 wp=12
xs2n brn vbref pb pbb vdd vss tgate wn=12 wp=12
* transfer switches (phase a): Cr onto the sensed node and the control node
xs3p trp sp  pa pab vdd vss tgate wn=12 wp=12
xs4p brp ctl pa pab vdd vss tgate wn=12 wp=12
xs3n trn sn  pa pab vdd vss tgate wn=12 wp=12
xs4n brn ctl pa pab vdd vss tgate wn=12 wp=12
* charge-injection dummies on ctl: when xs4p and xs4n open, their channel charge lands on
* ctl (at cmc1 = 0.4 V, sf 0 C, it moved o1 by 110 mV in the next amplify phase). An NMOS
* and a PMOS of both switches' width (2 x 12 um) with drain and source on ctl, driven by
* the complementary phases, take it back: the o1 excursion fell to 15 mV (24 um: 12 um
* left 48 mV)
xdnc ctl pab ctl vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdpc ctl pa ctl vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends sc_cmfb
