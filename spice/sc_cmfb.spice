* sc_cmfb: switched-capacitor common-mode sense of the outputs; ctl is cmc2.
* Cr, refreshed to (vref, vbref) in phase b and laid across (sp/sn, ctl) in phase a,
* holds ctl = vbref + cm(sp, sn) - vref; in phase b the loop sees only Cc.
* Drawn in layout/sc_cmfb.tcl; its wiring comes from extraction.

.subckt sc_cmfb sp sn ctl vref vbref pa pab pb pbb vdd vss
* Cc: 150 fF a side (MIM 8.48 um): the sense divider onto the loads' and sense gates on
* ctl gives the output CM loop 23.7 dB or more at 1 MHz (100 fF: 21.8 dB at ff_hot)
xccp sp ctl sky130_fd_pr__cap_mim_m3_1 w=8.48 l=8.48
xccn sn ctl sky130_fd_pr__cap_mim_m3_1 w=8.48 l=8.48
* Cr: 300 fF a side; Cc/(Cc + Cr) = 1/3 of the law's error is left each period, so the
* hand-off CM is within 5 mV by period 6 at ss_cold (200 fF: 19 mV)
xcrp trp brp sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06
xcrn trn brn sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06
* switches: every level lies in 0.6-0.85 V, in the 1.62 V dead band, so full tgates;
* 16/16 um for Ron Cr <= 5 ns at ss_cold (row cmfb_ron_cr)
* refresh (phase b)
xs1p trp vref  pb pbb vdd vss tgate wn=16 wp=16
xs2p brp vbref pb pbb vdd vss tgate wn=16 wp=16
xs1n trn vref  pb pbb vdd vss tgate wn=16 wp=16
xs2n brn vbref pb pbb vdd vss tgate wn=16 wp=16
* transfer (phase a)
xs3p trp sp  pa pab vdd vss tgate wn=16 wp=16
xs4p brp ctl pa pab vdd vss tgate wn=16 wp=16
xs3n trn sn  pa pab vdd vss tgate wn=16 wp=16
xs4n brn ctl pa pab vdd vss tgate wn=16 wp=16
* injection dummies on ctl: the charge the two ctl-side switches leave on it at the end of
* phase a moves the output CM by Q/(2 Cc) in the next amplify phase; 1.25 times their
* width nulls it at the vbn level of ctl (12 um per 12 um of switch left +14 mV at tt,
* 24 um -38 mV; 15 um -2 to +3 mV at tt, ss_cold, ff_hot)
xdnc ctl pab ctl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdpc ctl pa ctl vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends sc_cmfb
