ota_ext bench: the NCFF OTA alone, amplify phase held, its AC response by cell name only
*
* The circuit of benches/ota.sp (bias and both sc_cmfb cells held in the amplify phase,
* {cload} + 0.67 pF per output, the same bench-only DC fixtures through 1e12 H) with only
* the figures that need no probe inside the OTA, so that it runs on the extracted
* netlist of the drawn cell, whose devices are renumbered (signoff/ncff_ota.toml).
* Figures: a0_db and a0_sign (DC gain at 10 Hz and the sign of outp - outn against
* inp - inn), fu_mhz (unity-gain frequency), ff_sign (+1 when the phase at f_u stays
* above -180 degrees: the feedforward path adds, DR-1).

.include spice/ncff_ota.spice
.include spice/bias.spice
.include spice/sc_cmfb.spice
.include spice/tgate.spice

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

* ---- DC fixtures (bench only), as in benches/ota.sp ----
bfxp fxp 0 v=v(vcmi)-max(-0.1,min(0.1,0.25*(v(outp)-v(outn))))
lfxp fxp inp 1e12
bfxn fxn 0 v=v(vcmi)+max(-0.1,min(0.1,0.25*(v(outp)-v(outn))))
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

.control
set noaskquit
op
echo "ota_ext bench: outputs $&v(outp) $&v(outn), first stage $&v(o1p) $&v(o1n)"
ac dec 20 10 10g
let a = v(outp) - v(outn)
let adb = db(a)
let are = real(a)
let aph = cph(a)*180/pi
meas ac a0 find adb at=10
meas ac a0re find are at=10
meas ac fu when adb=0 fall=1
meas ac phu find aph when adb=0 fall=1
let a0sign = 2*(a0re gt 0) - 1
let ffsign = 2*(phu gt -180) - 1
let fum = fu/1e6
echo "a0_db = $&a0"
echo "a0_sign = $&a0sign"
echo "fu_mhz = $&fum"
echo "ff_sign = $&ffsign"
.endc
.end
