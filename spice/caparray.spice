* caparray: Cs = Cf = 3 units of 0.417 pF (cap_mim_m3_1, 14.28 um) a side, gain 1 + Cs/Cf = 2.
* 1.25 pF, not the plan's 0.75 pF, for noise: 398 -> 362 uV at ss 110 C with low MIM (LR-7).
* Top plates (smaller parasitic) on xp, xn, the OTA inputs.
* Common centroid on a 5 x 3 grid: each capacitor's three units centre on (2, 1); three
* dummies, both plates on vss, are drawn in the layout only.

.subckt caparray xp xn bsp bfp bsn bfn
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

* ---- parasitics (estimate, until extraction) ----
* bottom plates: metal 3 over field, about 5 fF a unit (3 units each)
cb1 bsp 0 15f
cb2 bfp 0 15f
cb3 bsn 0 15f
cb4 bfn 0 15f
* top plates: the metal-4 strap joining three units and running to the OTA input
ct1 xp 0 8f
ct2 xn 0 8f
.ends caparray
