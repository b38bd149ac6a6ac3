* ota_held.inc: the NCFF OTA alone, amplify phase held, loaded as in the stage; the circuit
* of benches/ota.sp and benches/ota_ext.sp, which include it after their cells and define
* .param vodt (the differential output the DC fixture holds, 0 at the working point).
* Bias and both sc_cmfb cells held in the amplify phase (Cc on the sensed nodes, Cr on its
* references), each output loaded by {cload} plus 0.67 pF (the feedback network seen from
* the output: Cf in series with Cs + Cin, 1.25 pF in series with 1.45 pF). Bench-only DC
* fixtures, each through a 1e12 H inductor (open above 1 Hz), as in benches/held_p2.inc:
* the inputs at vcmi -+ (voutp - voutn - vodt)/4 (clamped to +-0.1 V), the feedforward
* gates at vff, each CMFB control node at its charge-balance law. The AC input reaches the
* OTA's pins through 1 F.

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
iref vdd iref 20u
rref vdd iref 1meg
vvcm vcms 0 {vcm}
rvcm vcms vcm 50

xb iref vbn vbc vbp vcmi vcm1 vbref1 vbref2 vff vdd 0 bias
* amplify phase held: p1 = 0 (S6 and the feedforward refresh open)
xota inp inn outp outn cmc1 cmc2 o1p o1n gfp gfn 0 vdd vbn vbc vbp vff vdd 0 ncff_ota
* CMFB cells held in the amplify phase: pa = 0 (transfer open), pb = vdd (refresh on)
xcm1 o1p o1n cmc1 vcm1 vbref1 0 vdd vdd 0 vdd 0 sc_cmfb
xcm2 outp outn cmc2 vcm vbref2 0 vdd vdd 0 vdd 0 sc_cmfb
clp outp 0 {cload+0.67p}
cln outn 0 {cload+0.67p}

* ---- DC fixtures (bench only) ----
bfxp fxp 0 v=v(vcmi)-max(-0.1,min(0.1,0.25*(v(outp)-v(outn)-vodt)))
lfxp fxp inp 1e12
bfxn fxn 0 v=v(vcmi)+max(-0.1,min(0.1,0.25*(v(outp)-v(outn)-vodt)))
lfxn fxn inn 1e12
lfxgp gfp vff 1e12
lfxgn gfn vff 1e12
bfx1 fx1 0 v=v(vbref1)+0.5*(v(o1p)+v(o1n))-v(vcm1)
lfx1 fx1 cmc1 1e12
bfx2 fx2 0 v=v(vbref2)+0.5*(v(outp)+v(outn))-v(vcm)
lfx2 fx2 cmc2 1e12
* ---- AC input: +-1/2 V on the pins through 1 F ----
vacp acp 0 dc 0 ac 0.5
cacp acp inp 1
vacn acn 0 dc 0 ac 0.5 180
cacn acn inn 1
