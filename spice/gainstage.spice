* gainstage: mikffgainstage, the fully differential switched-capacitor gain-of-two stage.
*
* Flip-around stage (architecture.md section 1). Cs = Cf = 1.25 pF per side
* (spice/caparray.spice says why not 0.75 pF).
*   p1 (sample, bench phi1): S1 tracks the input onto the bottom plates of Cs and Cf,
*     S3 holds the top plates at vcmi and opens first (p1e leads p1d: bottom-plate
*     sampling), S5 shorts the outputs (until p2 begins) and S6 (inside the OTA) the
*     first-stage outputs, so every amplify phase starts from one zero state.
*   p2 (amplify, bench phi2): S4 puts Cf's bottom plate on its output, S2 Cs's on vcm;
*     the top plates float at the OTA inputs.
* The p-side top plate xp drives the OTA's inverting input inn, so Cf from voutp to xp
* closes negative feedback; voutp - voutn = 2 (vinp - vinn) at the end of p2.
*
* Ports:
*   vinp vinn    differential input (common mode vcm)
*   voutp voutn  outputs (each loaded by the next stage, {cload} on the bench)
*   vcm          output common mode and Cs bottom-plate level in p2 (0.8 V)
*   iref         bias current in (20 uA)
*   phi1 phi2    non-overlapping bench clocks (sample, amplify)
*   vdd vss      supplies
*
* Switch sizes (tgate wn/wp in um, L = 0.15) come from benches/tgate_ron.sp at ss_cold,
* 1.62 V, where both devices lack overdrive near 0.85-0.95 V (DR-10).
* Wire capacitances are estimates, to be replaced by extraction once drawn.

.subckt gainstage vinp vinn voutp voutn vcm iref phi1 phi2 vdd vss
* the switched-capacitor network with its clocks, bias and CMFB, and the OTA: two
* halves so that the held-amplify benches can break the loops between them
xcore vinp vinn voutp voutn vcm iref phi1 phi2 vdd vss xp xn cmc1 cmc2 o1p o1n p1e p1eb
+ vbn vbc vbp vff gainstage_core
* ---- OTA: xp on the inverting input inn, xn on inp (DR-1) ----
* its p1 input resets o1 (S6) and refreshes the feedforward level shift; it takes p1e,
* so both end when the top plates are released
xota xn xp voutp voutn cmc1 cmc2 o1p o1n gfp gfn p1e p1eb vbn vbc vbp vff vdd vss ncff_ota
.ends gainstage

* gainstage_core: everything of the stage but the OTA. Ports as gainstage, then the
* nets shared with the OTA: top plates xp xn, CMFB controls cmc1 cmc2, first-stage
* outputs o1p o1n, the early sampling phase p1e p1eb, and the OTA's bias.
.subckt gainstage_core vinp vinn voutp voutn vcm iref phi1 phi2 vdd vss xp xn cmc1 cmc2
+ o1p o1n p1e p1eb vbn vbc vbp vff

* ---- clocks and bias ----
xclk phi1 phi2 p1e p1eb p1d p1db p2 p2b vdd vss clkdrv
xbias iref vbn vbc vbp vcmi vcm1 vbref1 vbref2 vff vdd vss bias

* ---- capacitor array ----
xcap xp xn bsp bfp bsn bfn caparray

* ---- S1 (p1d): input to the bottom plates; passes vcm +- 0.25 V = 0.55-1.05 V, across
* the dead band: NMOS and PMOS both 75 um, about 3.4 kOhm at ss_cold, tau 4.2 ns on 1.25 pF
xs1sp vinp bsp p1d p1db vdd vss tgate wn=75 wp=75
xs1fp vinp bfp p1d p1db vdd vss tgate wn=75 wp=75
xs1sn vinn bsn p1d p1db vdd vss tgate wn=75 wp=75
xs1fn vinn bfn p1d p1db vdd vss tgate wn=75 wp=75
* ---- S2 (p2): Cs bottom plate to vcm (0.8 V); NMOS 60 um (about 0.7 kOhm at ss_cold),
* the PMOS at minimum, it adds nothing at 0.8 V
xs2p bsp vcm p2 p2b vdd vss tgate wn=60 wp=0.42
xs2n bsn vcm p2 p2b vdd vss tgate wn=60 wp=0.42
* ---- S3 (p1e): top plates to vcmi (0.98-1.1 V): PMOS 75 um and NMOS 50 um (scaled
* with the capacitors from 60/40 um at 0.75 pF). Each
* sampling phase kicks the top plates by up to 0.25 V, down into the dead band where a
* PMOS alone (first cut) is 40 kOhm at 0.75 V, sf 0 C: the residue at S3's opening was
* 10-18 mV and err_mv 42 mV there (design-review LR-1). The NMOS carries the kicked-down
* side (1 kOhm at 0.75 V), the PMOS the end near vcmi: residue 0.05 mV at ss_cold, 0.6 mV at
* sf 0 C (err_mv 2.1 mV there). No
* wider: its diffusion adds to the OTA input capacitance
xs3p xp vcmi p1e p1eb vdd vss tgate wn=50 wp=75
xs3n xn vcmi p1e p1eb vdd vss tgate wn=50 wp=75
* ---- S4 (p2): Cf bottom plate to its output, 0.3-1.3 V: NMOS 130 and PMOS 130 um, about
* 60 Ohm at the ends and 1.96 kOhm in the dead band near 0.9 V at ss_cold (row ron_s4_mid,
* 2 kOhm; at 40/40 um it was 6.3 kOhm, an 8 ns pole with Cf inside the loop); its
* diffusion adds about 0.1 pF to each output
xs4p bfp voutp p2 p2b vdd vss tgate wn=130 wp=130
xs4n bfn voutn p2 p2b vdd vss tgate wn=130 wp=130
* ---- S5 (not p2): output short at 0.8 V, NMOS 60 um (about 0.8 kOhm at ss_cold). It is
* held closed until the amplify phase begins (p2b, not p1d), so the outputs cannot run
* open-loop in the non-overlap gap, when the top plates already float and the switches'
* charge reaches the OTA inputs (seen as a 0.1 V kick at the amplify edge)
xs5 voutp voutn p2b p2 vdd vss tgate wn=60 wp=0.42

* ---- common-mode feedback: Cr on the sensed pair in p1d, refreshed in p2 ----
* #1 first stage: o1 common mode to vcm1 (the common-source gate for 300 uA)
xcm1 o1p o1n cmc1 vcm1 vbref1 p1d p1db p2 p2b vdd vss sc_cmfb
* #2 output: common mode to vcm
xcm2 voutp voutn cmc2 vcm vbref2 p1d p1db p2 p2b vdd vss sc_cmfb

* ---- estimated wire loads (estimate, until extraction) ----
* the long clock lines from the driver to the switches, 20 um of metal each
cw1 p1d vss 10f
cw2 p1db vss 10f
cw3 p2 vss 10f
cw4 p2b vss 10f
cw5 p1e vss 5f
cw6 p1eb vss 5f
* top plate to OTA input, a short metal-4 run
cw7 xp vss 3f
cw8 xn vss 3f
.ends gainstage_core
