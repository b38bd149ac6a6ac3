* gainstage: mikffgainstage, the fully differential switched-capacitor gain-of-two stage.
* Flip-around, Cs = Cf = 1.25 pF a side; voutp - voutn = 2 (vinp - vinn) at the end of p2.
* p1 (phi1): S1 input to the bottom plates, S3 top plates to vcmi (p1e, ahead of p1d:
* bottom-plate sampling), S5 outputs shorted until p2, S6 in the OTA.
* p2 (phi2): S4 Cf to its output, S2 Cs to vcm; the top plates float.

.subckt gainstage vinp vinn voutp voutn vcm iref phi1 phi2 vdd vss
* two halves, so that the held-amplify benches can probe between them
xcore vinp vinn voutp voutn vcm iref phi1 phi2 vdd vss xp xn cmc2 p1e p1eb vbn vbc vbp vff
+ gainstage_core
* xp on the inverting input inn: Cf closes negative feedback (DR-1); p1e resets o1 and
* refreshes the level shift, so both end when the top plates are released
xota xn xp voutp voutn cmc1 cmc2 o1p o1n gfp gfn p1e p1eb vbn vbc vbp vff vdd vss ncff_ota
.ends gainstage

* everything but the OTA; shared with it: top plates, output CM control, p1e, bias
.subckt gainstage_core vinp vinn voutp voutn vcm iref phi1 phi2 vdd vss xp xn cmc2
+ p1e p1eb vbn vbc vbp vff

xclk phi1 phi2 p1e p1eb p1d p1db p2 p2b vdd vss clkdrv
xbias iref vbn vbc vbp vcmi vff vdd vss bias
xcap xp xn bsp bfp bsn bfn vss caparray

* Switch sizes (tgate wn/wp, um) from benches/tgate_ron.sp at ss_cold, 1.62 V (DR-10).
* S1 (p1d): 0.55-1.05 V; 3.4 kOhm at ss_cold, tau 4.2 ns on 1.25 pF
xs1sp vinp bsp p1d p1db vdd vss tgate wn=75 wp=75
xs1fp vinp bfp p1d p1db vdd vss tgate wn=75 wp=75
xs1sn vinn bsn p1d p1db vdd vss tgate wn=75 wp=75
xs1fn vinn bfn p1d p1db vdd vss tgate wn=75 wp=75
* S2 (p2): Cs to vcm at 0.8 V, NMOS 0.7 kOhm; the PMOS adds nothing there
xs2p bsp vcm p2 p2b vdd vss tgate wn=60 wp=0.42
xs2n bsn vcm p2 p2b vdd vss tgate wn=60 wp=0.42
* S3 (p1e): top plates to vcmi, kicked down to 0.75 V each sample; the NMOS carries the
* kicked side (a PMOS alone was 40 kOhm at sf 0 C, err_mv 42 mV: LR-1). No wider: its
* diffusion is OTA input capacitance
xs3p xp vcmi p1e p1eb vdd vss tgate wn=50 wp=75
xs3n xn vcmi p1e p1eb vdd vss tgate wn=50 wp=75
* S4 (p2): 0.3-1.3 V inside the loop; 1.96 kOhm in the dead band at ss_cold (row
* ron_s4_mid; 40/40 um was an 8 ns pole with Cf)
xs4p bfp voutp p2 p2b vdd vss tgate wn=130 wp=130
xs4n bfn voutn p2 p2b vdd vss tgate wn=130 wp=130
* S5 (until p2): closed through the non-overlap gap, so the outputs never run open-loop
* while the top plates float
xs5 voutp voutn p2b p2 vdd vss tgate wn=60 wp=0.42

* output CM sense (XR-1): Cr laid across in p1e, refreshed to (vcm, vbn) in p2; cmc2 drives
* the NMOS loads and, through xmg in the OTA, the first-stage loads. The transfer ends with
* p1e, before the gap's kick of the outputs reaches Cr
xcm2 voutp voutn cmc2 vcm vbn p1e p1eb p2 p2b vdd vss sc_cmfb

* ---- estimated wire loads ----
* clock lines, 20 um of metal each
cw1 p1d vss 10f
cw2 p1db vss 10f
cw3 p2 vss 10f
cw4 p2b vss 10f
cw5 p1e vss 5f
cw6 p1eb vss 5f
* top plate to OTA input, metal 4
cw7 xp vss 3f
cw8 xn vss 3f
.ends gainstage_core
