* held_p2.inc: the stage held in the amplify phase (phi2 high, phi1 low), built from its two
* halves with Tian probes between them; included by loop.sp, noise.sp, psrr.sp and
* ota_loaded.inc. vodt: the differential output the top-plate fixture holds (0 here; the
* model bench gives +-1 V after this include, the settled outputs of its two steps).
* Bench-only DC fixtures (DR-2): laws of the clocked steady state through 1e12 H, open above
* 1 Hz (0.1-1 TOhm resistors lost to switch leakage and gmin: doc/failures.md).

* solver aids: 1e15 Ohm from every node (a false point with o1 railed at ss_cold without
* it); pivrel 0.1, for the 1e12 H and 1 F elements leave the AC matrix ill-conditioned
* (XR-4: a 41 dB peak near 1 GHz at tt, 110 C, 1.62 V under the default pivoting)
.option rshunt=1e15 pivrel=0.1
.param vodt=0
.csparam vodt={vodt}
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

xcore vinp vinn voutp voutn vcm iref phi1 phi2 vdd 0 xp xn cmc2 p1e p1eb vbn vbc vbp vff
+ gainstage_core
* Tian probes (AC 0 unless a bench alters them); o side = the OTA's own pin
* differential and input CM loops, at the OTA inputs
vprp xpo xp dc 0 ac 0
iprp 0 xpo dc 0 ac 0
vprn xno xn dc 0 ac 0
iprn 0 xno dc 0 ac 0
* output CM loop, between the sense (sc_cmfb) and every actuator (the OTA's loads)
vpc2 cmc2o cmc2 dc 0 ac 0
ipc2 0 cmc2o dc 0 ac 0
xota xno xpo voutp voutn cmc1 cmc2o o1p o1n gfp gfn p1e p1eb vbn vbc vbp vff vdd 0 ncff_ota
* the next stage
clp voutp 0 {cload}
cln voutn 0 {cload}

* ---- DC fixtures ----
* top plates at vcmi -+ (voutp - voutn - vodt)/4, Cf/(Cs + Cf) at DC; clamped to 0.1 V so
* that no false point with a railed OTA is found
bfxp fxp 0 v=v(xcore.vcmi)+max(-0.1,min(0.1,0.25*(v(voutp)-v(voutn)-vodt)))
lfxp fxp xp 1e12
bfxn fxn 0 v=v(xcore.vcmi)-max(-0.1,min(0.1,0.25*(v(voutp)-v(voutn)-vodt)))
lfxn fxn xn 1e12
* feedforward gates: refreshed to vff in p1
lfxgp gfp vff 1e12
lfxgn gfn vff 1e12
* output CM sense: sc_cmfb's law cmc2 = vbn + cm(out) - vcm; clamped to 0.2 V (without the
* clamp the solve found a point with vbn above vdd at ff_hot)
bfx2 fx2 0 v=v(vbn)+max(-0.2,min(0.2,0.5*(v(voutp)+v(voutn))-v(vcm)))
lfx2 fx2 cmc2 1e12
* the kit's mismatch switch, read by the conditioning check below
bmmsw mmsw 0 v={MC_MM_SWITCH}

.control
set noaskquit
op
* operating point (DR-2): |vod - vodt| < 60 mV (DC noise gain 2 on the offset), output CM
* within 0.1 V of vcm, o1 clear of both rails
let vod = v(voutp) - v(voutn)
let vodoff = vod - vodt
let ocm = 0.5*(v(voutp) + v(voutn)) - v(vcm)
let o1cm = 0.5*(v(o1p) + v(o1n))
let opok = (abs(vodoff) lt 0.06) and (abs(ocm) lt 0.1) and (o1cm gt 0.4) and (o1cm lt v(vdd) - 0.4)
echo "held-amplify bench: operating point vod = $&vod (target $&vodt) ocm-vcm = $&ocm o1cm = $&o1cm"
if opok = 0
  echo "held-amplify bench: operating point check failed (|vod - vodt| below 60 mV, output CM within 0.1 V of vcm, o1 0.4 V clear of the rails); no figure printed"
  quit 1
end
* conditioning (XR-4): a balanced drive at the OTA inputs must leave the output CM 40 dB
* under the output DM, from 1 kHz to 10 GHz; on a mismatch sample up to 10 MHz only, where
* the CM loop has gain: above it mismatch alone brings the CM to 33 dB under the DM near
* 1 GHz (ss_hot, sample 4 of 30). At a vod target off zero the halves differ by design (the
* output devices at 0.3 and 1.3 V: -13 dB near 1 GHz at ss_cold, -39 dB at 9 MHz at
* ff_cold): 40 dB up to 1 MHz, and the CM under the DM over the whole band (the
* ill-conditioned solve read +20 to +60 dB)
let mmsample = v(mmsw)
set heldop = $curplot
alter vprp acmag=0.5
alter vprn acmag=0.5
alter vprn acphase=180
ac dec 10 1k 10g
let cmdm = db(0.5*(v(voutp) + v(voutn))) - db(v(voutp) - v(voutn))
let mm = {$heldop}.mmsample
let cmdm_all = vecmax(cmdm)
if mm gt 0.5
  let inband = real(frequency) le 1e7
  let cmdm = cmdm*inband - 200*(1 - inband)
end
if abs(vodt) ge 0.06
  let inband = real(frequency) le 1e6
  let cmdm = cmdm*inband - 200*(1 - inband)
end
let cmdm_max = vecmax(cmdm)
alter vprp acmag=0
alter vprn acmag=0
alter vprn acphase=0
echo "held-amplify bench: balanced drive, output CM at most $&cmdm_max dB from the DM"
if cmdm_max gt -40
  echo "held-amplify bench: the output CM comes within 40 dB of the DM under a balanced drive (ill-conditioned AC solve); no figure printed"
  quit 1
end
if (abs(vodt) ge 0.06) and (cmdm_all gt 0)
  echo "held-amplify bench: at vod target $&vodt the output CM exceeds the DM ($&cmdm_all dB) under a balanced drive (ill-conditioned AC solve); no figure printed"
  quit 1
end
* the including deck starts from the operating point's plot
setplot $heldop
.endc
