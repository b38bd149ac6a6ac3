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
* S3 of both sides, the top plates to vcmi, one drawn cell beside the array's spines
xs3 xp xn vcmi p1e p1eb vdd vss top_switches

* output CM sense (XR-1): Cr laid across in p1e, refreshed to (vcm, vbn) in p2; cmc2 drives
* the NMOS loads and, through xmg in the OTA, the first-stage loads. The transfer ends with
* p1e, before the gap's kick of the outputs reaches Cr
xcm2 voutp voutn cmc2 vcm vbn p1e p1eb p2 p2b vdd vss sc_cmfb

* ---- wires between the blocks (estimates from the floor plan) ----
* Floor plan (um; the OTA's own frame, x -82..82, y 0..114): caparray under the OTA (x -99..2,
* y -72..-10), its top-plate spines at x = -1.3 (xp) and 1.3 (xn) with S3 beside them;
* stage_switches mirrored and turned beside the array's bottom-plate edge (x -128..-101),
* its clock edge down; clkdrv under it (x -140..-64, y -86..-74), outputs up; sc_cmfb left of
* the OTA (x -128..-86, y -5..38); bias above it. 0.1 fF per um of line (metal 3 or 4, 1 um
* wide over field, with its fringe).
* p1d, p1db: clkdrv to S1, 30 um of metal 3
cw1 p1d vss 3f
cw2 p1db vss 3f
* p2, p2b: to S2, S4, S5 (30 um) and up the left side to the CMFB (90 um), metal 3
cw3 p2 vss 12f
cw4 p2b vss 12f
* p1e, p1eb: along the array to S3 (167 um), up to S6 and the refresh in the OTA (76 um)
* and to the CMFB (90 um), metal 3
cw5 p1e vss 33f
cw6 p1eb vss 33f
* top plates: spine to the OTA input, metal 4; xp 55 um, xn 63 um
cw7 xp vss 5.5f
cw8 xn vss 6.3f
* outputs: the OTA's outp round its left edge and down to S4 and S5 (262 um, metal 3);
* outn across the OTA on metal 5 first (316 um); the CMFB's sense taps on the way
cw9 voutp vss 26f
cw10 voutn vss 32f
* bottom plates: switch cell to array, 30 um of metal 3 each
cw11 bsp vss 3f
cw12 bfp vss 3f
cw13 bsn vss 3f
cw14 bfn vss 3f
* cmc2: the CMFB's output to the OTA's loads, 120 um of metal 4
cw15 cmc2 vss 12f
.ends gainstage_core
