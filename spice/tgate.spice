* tgate: CMOS transmission gate, every switch of the stage; en (NMOS) high closes it.
* L = 0.15 um both, for the least Ron per unit of gate charge; widths per position from
* benches/tgate_ron.sp at ss_cold (DR-10), 0.42 um where one device is enough.

.subckt tgate a b en enb vdd vss wn=0.42 wp=0.42
* NMOS: the lower part of the passed range (below about 0.85 V at ss_cold)
xmn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* PMOS: the upper part (above about 0.95 V at ss_cold)
xmp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tgate
