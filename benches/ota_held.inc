* ota_held.inc: the NCFF OTA alone, amplify phase held, on an estimated load; included by
* ota.sp after its cells, which define .param vodt (the differential output the input
* fixture holds). Each output carries {cload} and the feedback network's series estimate
* (Cf in series with Cs + Cin: 0.67 pF): enough for the signs and the working points read
* here; the stage's real load is in benches/ota_loaded.inc. Bench-only DC fixtures through
* 1e12 H, as in held_p2.inc; the AC input reaches the OTA's pins through 1 F.

* 1e12 H and 1 F leave the AC matrix ill-conditioned under the default pivoting (XR-4)
.option pivrel=0.1
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
iref vdd iref 20u
rref vdd iref 1meg
vvcm vcms 0 {vcm}
rvcm vcms vcm 50

xb iref vbn vbc vbp vcmi vff vdd 0 bias
* amplify phase held: p1 = 0 (S6 and the feedforward refresh open)
xota inp inn outp outn cmc1 cmc2 o1p o1n gfp gfn 0 vdd vbn vbc vbp vff vdd 0 ncff_ota
* output CM sense held in the amplify phase: pa = 0 (transfer open), pb = vdd (refresh on)
xcm2 outp outn cmc2 vcm vbn 0 vdd vdd 0 vdd 0 sc_cmfb
clp outp 0 {cload+0.67p}
cln outn 0 {cload+0.67p}

* ---- DC fixtures (bench only) ----
bfxp fxp 0 v=v(vcmi)-max(-0.1,min(0.1,0.25*(v(outp)-v(outn)-vodt)))
lfxp fxp inp 1e12
bfxn fxn 0 v=v(vcmi)+max(-0.1,min(0.1,0.25*(v(outp)-v(outn)-vodt)))
lfxn fxn inn 1e12
lfxgp gfp vff 1e12
lfxgn gfn vff 1e12
bfx2 fx2 0 v=v(vbn)+max(-0.2,min(0.2,0.5*(v(outp)+v(outn))-v(vcm)))
lfx2 fx2 cmc2 1e12
* ---- AC input: +-1/2 V on the pins through 1 F ----
vacp acp 0 dc 0 ac 0.5
cacp acp inp 1
vacn acn 0 dc 0 ac 0.5 180
cacn acn inn 1
