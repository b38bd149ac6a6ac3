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

* S1, S2, S4, S5 of both sides, one drawn cell (sizes and reasons there)
xsw vinp vinn bsp bfp bsn bfn vcm voutp voutn p1d p1db p2 p2b vdd vss stage_switches
* S3 (p1e): top plates to vcmi, kicked down to 0.75 V each sample; the NMOS carries the
* kicked side (a PMOS alone was 40 kOhm at sf 0 C, err_mv 42 mV: LR-1). No wider: its
* diffusion is OTA input capacitance
xs3p xp vcmi p1e p1eb vdd vss tgate wn=50 wp=75
xs3n xn vcmi p1e p1eb vdd vss tgate wn=50 wp=75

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
