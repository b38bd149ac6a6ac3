* stage_switches: the stage's own switches S1, S2, S4 and S5, each a tgate at its own size.
* Widths (wn/wp, um) from benches/tgate_ron.sp at ss_cold, 1.62 V (DR-10).
* S3 stays beside the top plates in gainstage_core, so that xp and xn stay short and away
* from the outputs. Drawn in layout/stage_switches.tcl; its wiring comes from extraction.

.subckt stage_switches vinp vinn bsp bfp bsn bfn vcm voutp voutn p1d p1db p2 p2b vdd vss
* S1 (p1d): 0.55-1.05 V; 3.4 kOhm at ss_cold, tau 4.2 ns on 1.25 pF
xs1sp vinp bsp p1d p1db vdd vss tgate wn=75 wp=75
xs1fp vinp bfp p1d p1db vdd vss tgate wn=75 wp=75
xs1sn vinn bsn p1d p1db vdd vss tgate wn=75 wp=75
xs1fn vinn bfn p1d p1db vdd vss tgate wn=75 wp=75
* S2 (p2): Cs to vcm at 0.8 V, NMOS 0.7 kOhm; the PMOS adds nothing there
xs2p bsp vcm p2 p2b vdd vss tgate wn=60 wp=0.42
xs2n bsn vcm p2 p2b vdd vss tgate wn=60 wp=0.42
* S4 (p2): 0.3-1.3 V inside the loop; 1.96 kOhm in the dead band at ss_cold (row
* ron_s4_mid; 40/40 um was an 8 ns pole with Cf)
xs4p bfp voutp p2 p2b vdd vss tgate wn=130 wp=130
xs4n bfn voutn p2 p2b vdd vss tgate wn=130 wp=130
* S5 (until p2): closed through the non-overlap gap, so the outputs never run open-loop
* while the top plates float
xs5 voutp voutn p2b p2 vdd vss tgate wn=60 wp=0.42
.ends stage_switches
