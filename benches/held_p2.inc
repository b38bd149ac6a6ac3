* held_p2.inc: the stage held in the amplify phase, with the bench-only DC fixtures of
* design-review DR-2. Included by benches/loop.sp, noise.sp and psrr.sp.
*
* phi2 is held at vdd and phi1 at 0, so S2 and S4 are closed and S1, S3, S5, S6 and the
* feedforward refresh are open. The stage is built from its two halves
* (gainstage_core and ncff_ota, spice/gainstage.spice) so that probes can sit between
* them: Tian probes (0 V sources and 0 A current sources, AC 0 unless a bench alters
* them) at both OTA inputs and at the two CMFB control nets.
*
* DC fixtures (bench only, none is part of the IP): each is a law of the clocked
* steady state, applied through a 1e12 H inductor, so it fixes the DC operating point
* and is an open circuit above 1 Hz (6 TOhm at 1 Hz). Resistive fixtures of 0.1-1 TOhm
* lose to the off switches' leakage and to the simulator's gmin (doc/failures.md).
*   top plates: xp = vcmi + (voutp - voutn)/4 and xn = vcmi - (voutp - voutn)/4, the
*     feedback factor Cf/(Cs + Cf) = 1/2 of the stage at DC, so that the output offset
*     is about twice the input offset, as in the clocked stage; the term is clamped
*     to +-0.1 V, far outside any working point (a few mV), so that the simulator
*     cannot settle on a false point with a railed OTA, a top plate above vdd and S3
*     driven on (seen on mismatch samples without the clamp);
*   feedforward gates: to vff (their level-shift capacitors are refreshed to it in p1);
*   CMFB control nodes: the charge-balance law of each sc_cmfb,
*     ctl = vbref + mean(sp, sn) - vref.
* Solver aid: every node has 1e15 Ohm to ground (.option rshunt; 1 fA at 1 V, far below
* any current of the stage and with noise far below its devices'). Without it the DC
* solve failed at ss_cold on one bias sizing, and gmin stepping alone found a false point
* with o1 railed; with it the solve lands on the working point.
* Operating-point check (DR-2), run before the including deck's own control lines: the
* differential output within 60 mV of zero (the fixture's DC noise gain of 2 on a few mV
* of offset) and both common modes within 0.1 V of their references; otherwise no
* figure is printed and ngspice exits 1.
* Sources as in the clocked benches: supply through 0.5 Ohm (vsup, AC 0 unless altered),
* iref 20 uA with 1 MOhm beside it, vcm through 50 Ohm, inputs at vcm through 100 Ohm.

.option rshunt=1e15
vsup vsrc 0 dc {vdd} ac 0
rsup vsrc vdd 0.5
iref vdd iref 20u
rref vdd iref 1meg
vvcm vcms 0 {vcm}
rvcm vcms vcm 50
vphi1 phi1s 0 0
rphi1 phi1s phi1 50
vphi2 phi2s 0 {vdd}
rphi2 phi2s phi2 50
rinp vcms vinp 100
rinn vcms vinn 100

xcore vinp vinn voutp voutn vcm iref phi1 phi2 vdd 0 xp xn cmc1 cmc2 o1p o1n p1e p1eb
+ vbn vbc vbp vff gainstage_core
* Tian probes: x side = the OTA's own pin (xpo, xno, cmc1o, cmc2o)
vprp xpo xp dc 0 ac 0
iprp 0 xpo dc 0 ac 0
vprn xno xn dc 0 ac 0
iprn 0 xno dc 0 ac 0
vpc1 cmc1o cmc1 dc 0 ac 0
ipc1 0 cmc1o dc 0 ac 0
vpc2 cmc2o cmc2 dc 0 ac 0
ipc2 0 cmc2o dc 0 ac 0
xota xno xpo voutp voutn cmc1o cmc2o o1p o1n gfp gfn p1e p1eb vbn vbc vbp vff vdd 0 ncff_ota
* the next stage
clp voutp 0 {cload}
cln voutn 0 {cload}

* ---- DC fixtures (DR-2) ----
bfxp fxp 0 v=v(xcore.vcmi)+max(-0.1,min(0.1,0.25*(v(voutp)-v(voutn))))
lfxp fxp xp 1e12
bfxn fxn 0 v=v(xcore.vcmi)-max(-0.1,min(0.1,0.25*(v(voutp)-v(voutn))))
lfxn fxn xn 1e12
lfxgp gfp vff 1e12
lfxgn gfn vff 1e12
bfx1 fx1 0 v=v(xcore.vbref1)+0.5*(v(o1p)+v(o1n))-v(xcore.vcm1)
lfx1 fx1 cmc1 1e12
bfx2 fx2 0 v=v(xcore.vbref2)+0.5*(v(voutp)+v(voutn))-v(vcm)
lfx2 fx2 cmc2 1e12

.control
set noaskquit
op
let vod = v(voutp) - v(voutn)
let ocm = 0.5*(v(voutp) + v(voutn)) - v(vcm)
let o1cm = 0.5*(v(o1p) + v(o1n)) - v(xcore.vcm1)
let opok = (abs(vod) lt 0.06) and (abs(ocm) lt 0.1) and (abs(o1cm) lt 0.1)
echo "held-amplify bench: operating point vod = $&vod ocm-vcm = $&ocm o1cm-vcm1 = $&o1cm"
if opok = 0
  echo "held-amplify bench: operating point check failed (limits: |vod| below 60 mV, each common mode within 0.1 V of its reference); no figure printed"
  quit 1
end
.endc
