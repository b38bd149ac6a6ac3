* settle.inc: the settle bench's circuit and stimulus, the +1 V step (phi2 high
* 1050-1250 ns) and the -1 V step (1302-1502 ns) after ten warm-up periods. Also run by the
* model bench (model/bench.tcl), which adds its own phases after 1502 ns. The including deck
* ends the three sources phi1e, phi2e and vdpe: 0 V in benches/settle.sp.

.include spice/gainstage.spice

* supply ramped in 100 ns, through 0.5 Ohm
vsup vsrc 0 pwl(0 0 100n {vdd})
rsup vsrc vdd 0.5
* bias current with 1 MOhm beside it
iref vdd iref 20u
rref vdd iref 1meg
vvcm vcms 0 {vcm}
rvcm vcms vcm 50
* phi1: 48 ns sampling phases, 0.5 ns edges, 50 Ohm
vphi1 phi1s phi1e pwl(
+ 0n 0  0n 0  0.5n {vdd}  47.5n {vdd}  48n 0  100n 0
+ 100.5n {vdd}  147.5n {vdd}  148n 0  200n 0  200.5n {vdd}  247.5n {vdd}
+ 248n 0  300n 0  300.5n {vdd}  347.5n {vdd}  348n 0  400n 0
+ 400.5n {vdd}  447.5n {vdd}  448n 0  500n 0  500.5n {vdd}  547.5n {vdd}
+ 548n 0  600n 0  600.5n {vdd}  647.5n {vdd}  648n 0  700n 0
+ 700.5n {vdd}  747.5n {vdd}  748n 0  800n 0  800.5n {vdd}  847.5n {vdd}
+ 848n 0  900n 0  900.5n {vdd}  947.5n {vdd}  948n 0  1000n 0
+ 1000.5n {vdd}  1047.5n {vdd}  1048n 0  1252n 0  1252.5n {vdd}  1299.5n {vdd}
+ 1300n 0)
rphi1 phi1s phi1 50
* phi2: 48 ns amplify phases, then the two 200 ns ones
vphi2 phi2s phi2e pwl(
+ 0n 0  50n 0  50.5n {vdd}  97.5n {vdd}  98n 0  150n 0
+ 150.5n {vdd}  197.5n {vdd}  198n 0  250n 0  250.5n {vdd}  297.5n {vdd}
+ 298n 0  350n 0  350.5n {vdd}  397.5n {vdd}  398n 0  450n 0
+ 450.5n {vdd}  497.5n {vdd}  498n 0  550n 0  550.5n {vdd}  597.5n {vdd}
+ 598n 0  650n 0  650.5n {vdd}  697.5n {vdd}  698n 0  750n 0
+ 750.5n {vdd}  797.5n {vdd}  798n 0  850n 0  850.5n {vdd}  897.5n {vdd}
+ 898n 0  950n 0  950.5n {vdd}  997.5n {vdd}  998n 0  1050n 0
+ 1050.5n {vdd}  1249.5n {vdd}  1250n 0  1302n 0  1302.5n {vdd}  1501.5n {vdd}
+ 1502n 0)
rphi2 phi2s phi2 50
* differential input: +0.5 V sampled 1000-1048 ns, -0.5 V sampled 1252-1300 ns; each
* change 1 ns after a phi2 edge, with S1 open, where a pipeline's previous stage resets its
* output (RR-1). A change later in the amplify phase reaches the output through S1's
* drawn fingers (26 fF from each input to each bottom plate): 4.6 mV for a 1 V
* differential change at tt, gone in about 10 ns (doc/failures.md, Layout)
vdp vdps vdpe pwl(0 0 951n 0 952n 0.5 1051n 0.5 1052n -0.5)
bvip vips 0 v=v(vcms)+0.5*v(vdps)
bvin vins 0 v=v(vcms)-0.5*v(vdps)
rinp vips vinp 100
rinn vins vinn 100

xdut vinp vinn voutp voutn vcm iref phi1 phi2 vdd 0 gainstage
.include benches/next_stage.inc
