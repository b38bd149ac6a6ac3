* tgate: CMOS transmission gate, one subcircuit for every switch position.
*
* Ports:
*   a b      the two switched terminals (symmetric)
*   en       NMOS gate: high (vdd) closes the switch
*   enb      PMOS gate: the complement of en, low (vss) closes the switch
*   vdd vss  PMOS and NMOS bodies
* Parameters: wn, wp = NMOS and PMOS widths in um (L = 0.15 um both, the kit minimum,
* for the least Ron per unit of gate charge). The defaults are the minimum width 0.42.
*
* Sizes are chosen per position from benches/tgate_ron.sp at ss_cold (ss, 0 C, 1.62 V),
* where both devices lack overdrive near 0.85-0.95 V (design-review DR-10); the bench
* repeats the widths of the stage. Where a position needs only one device, the other
* keeps the minimum width 0.42 (a width of 0 is not possible in SPICE). Positions (per
* side), with the reason beside each instance:
*   S1   input to bottom plate, 0.55-1.05 V     wn=75 wp=75    spice/gainstage.spice
*   S2   Cs bottom plate to vcm, 0.8 V          wn=60 wp=0.42  spice/gainstage.spice
*   S3   top plate to vcmi, 0.75-1.1 V          wn=50 wp=75    spice/gainstage.spice
*   S4   Cf bottom plate to output, 0.3-1.3 V   wn=40 wp=40    spice/gainstage.spice
*   S5   output short, 0.8 V                    wn=60 wp=0.42  spice/gainstage.spice
*   S6   first-stage output short, 0.6-1.0 V    wn=80 wp=80    spice/ncff_ota.spice
*   CMFB switches, 0.4-1.3 V                    wn=12 wp=12    spice/sc_cmfb.spice
*   feedforward refresh to vff, 0.6-0.75 V      wn=8 wp=0.42   spice/ncff_ota.spice
* No wire estimate inside: the drawn cells (ncff_ota, sc_cmfb) get theirs from extraction,
* and the stage's switch wiring is estimated in spice/gainstage.spice.

.subckt tgate a b en enb vdd vss wn=0.42 wp=0.42
* NMOS: carries the lower part of the passed range (below about 0.85 V at ss_cold);
* width wn per position, as listed above
xmn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* PMOS: carries the upper part of the passed range (above about 0.95 V at ss_cold);
* width wp per position, as listed above
xmp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tgate
