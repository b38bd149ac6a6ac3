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
* Parameters (um): wcc, wcr = side of the square MIM units for Cc and Cr.
*   Defaults: Cc = 100 fF, Cr = 200 fF per side. With about 100 fF of load gates on
*   ctl, each sampling phase takes some 55 % of the control error off, so the common
*   mode settles within a few cycles of power-up (with Cr = 50 fF it took over ten);
*   the amplify phase sees only 2 x Cc on the sensed pair.
* Wire capacitances are estimates, to be replaced by extraction once drawn.

.subckt sc_cmfb sp sn ctl vref vbref pa pab pb pbb vdd vss wcc=6.92 wcr=9.85
* Cc: sensing capacitors, fixed between the sensed nodes and ctl
xccp sp ctl sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}
xccn sn ctl sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}
* Cr: refreshed capacitors; top plate side "t", bottom side "b"
xcrp trp brp sky130_fd_pr__cap_mim_m3_1 w={wcr} l={wcr}
xcrn trn brn sky130_fd_pr__cap_mim_m3_1 w={wcr} l={wcr}
* refresh switches (phase b): minimum tgates, the least charge on 50-100 fF; the
* references are low-impedance, so Ron of tens of kOhm still settles in 48 ns
xs1p trp vref  pb pbb vdd vss tgate wn=0.42 wp=0.42
xs2p brp vbref pb pbb vdd vss tgate wn=0.42 wp=0.42
xs1n trn vref  pb pbb vdd vss tgate wn=0.42 wp=0.42
xs2n brn vbref pb pbb vdd vss tgate wn=0.42 wp=0.42
* transfer switches (phase a): minimum tgates, same reason
xs3p trp sp  pa pab vdd vss tgate wn=0.42 wp=0.42
xs4p brp ctl pa pab vdd vss tgate wn=0.42 wp=0.42
xs3n trn sn  pa pab vdd vss tgate wn=0.42 wp=0.42
xs4n brn ctl pa pab vdd vss tgate wn=0.42 wp=0.42
* ---- estimated wire loads (estimate, until extraction) ----
cw1 ctl vss 5f
.ends sc_cmfb
