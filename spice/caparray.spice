* caparray: Cs = Cf = 3 units of 0.417 pF (cap_mim_m3_1, 14.28 um) a side, gain 1 + Cs/Cf = 2.
* 1.25 pF, not the plan's 0.75 pF, for noise: 398 -> 362 uV at ss 110 C with low MIM (LR-7).
* Top plates (smaller parasitic) on xp, xn, the OTA inputs.
* Common centroid on a 5 x 3 grid: each capacitor's three units centre on (2, 1); three
* dummies, both plates on vss, are drawn in the layout only (layout/caparray.tcl, which
* reads the units' size and place from the names below: xuCR in column C, row R).
* Wiring capacitance comes from extraction; the estimates it replaced were 15 fF a bottom
* plate and 8 fF a top plate.

.subckt caparray xp xn bsp bfp bsn bfn vss
* row y=0:  dummy  Csp    Cfp    Csn    Cfn
xu10 xp bsp sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xu20 xp bfp sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xu30 xn bsn sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xu40 xn bfn sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
* row y=1:  Csn    Cfn    dummy  Csp    Cfp
xu01 xn bsn sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xu11 xn bfn sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xu31 xp bsp sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xu41 xp bfp sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
* row y=2:  Cfp    Cfn    Csp    Csn    dummy
xu02 xp bfp sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xu12 xn bfn sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xu22 xp bsp sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xu32 xn bsn sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28

.ends caparray
