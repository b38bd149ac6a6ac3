* caparray: sampling and feedback capacitors of both sides, 12 MIM units of 0.25 pF.
*
* Cs = Cf = 3 units = 1.25 pF per side (gain 1 + Cs/Cf = 2). Unit: cap_mim_m3_1
* w = l = 14.28 um: (14.28 + 0.15)^2 um^2 x 2 fF/um^2 = 0.417 pF at nominal MIM.
* 1.25 pF, not the plan's 0.75 pF: the noise at ss, 110 C with low MIM (the worst crossing)
* fell from 398 to 362 uV, at ff_hot from 373 to 335 uV (kT/C and the amplify-phase part
* both fall); settling at ss_hot moved from 24.9 to 25.3 ns (design-review LR-7)
* Terminal c0 is the MIM top plate (capm), c1 the metal-3 bottom plate: the top plates,
* which have the smaller parasitic, go to the OTA inputs xp, xn.
*
* Ports:
*   xp xn     top plates (xp drives the OTA's inverting input inn, xn its inp)
*   bsp bsn   bottom plates of Cs (p and n side)
*   bfp bfn   bottom plates of Cf (p and n side)
*
* Placement (common centroid): a 5 x 3 grid, columns x = 0..4, rows y = 0..2. Each
* capacitor's three units have the centroid (2, 1), the centre of the grid, so a linear
* gradient of MIM thickness in x or y moves all four by the same ratio. Three grid
* positions, (0,0), (2,1) and (4,2), are dummies drawn in the layout with both plates
* on vss; they carry no charge and are not in this netlist. Units are listed below in
* placement order, row by row.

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
