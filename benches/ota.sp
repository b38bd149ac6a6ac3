ota bench: the NCFF OTA alone, amplify phase held, loaded as in the stage
*
* The OTA with its bias cell and both sc_cmfb cells (held in the amplify phase: Cc on
* the sensed nodes, Cr on its references), each output loaded by {cload} plus 0.42 pF,
* the feedback network seen from the output (Cf in series with Cs + Cin, 0.75 pF in
* series with 0.95 pF). Bench-only DC fixtures, each through a 1e12 H inductor (open
* above 1 Hz), as in benches/held_p2.inc: the inputs at vcmi -+ (voutp - voutn)/4 (a DC
* loop that holds the outputs at their working point, clamped to +-0.1 V), the
* feedforward gates at vff, each CMFB control node at its charge-balance law. The AC
* input reaches the OTA's pins through 1 F.
*
* Figures (design-review DR-1, DR-6, DR-9, DR-11):
*   a0_db, a0_sign    DC gain (10 Hz) and the sign of outp - outn against inp - inn
*   ff_sign           sign of the feedforward path alone (first-stage outputs held at AC
*                     ground by 1 F): both paths must add, +1 and +1
*   af_db             feedforward gain, level shift included
*   fp1_khz           first pole, -3 dB of the whole response
*   fp2_mhz           output pole, -3 dB of the feedforward path alone (Af/(1 + s/p2))
*   fz_mhz            the NCFF zero, z = p1 A0/Af (Thandri and Silva-Martinez, section II)
*   z_over_p2         target 1.1-2 at every corner (architecture.md section 4)
*   fu_mhz            unity-gain frequency of the whole response
*   cl_root1_mhz, cl_root2_mhz   the closed-loop roots of b s^2 + (a + beta c) s +
*                     (1 + beta A0) = 0, with a = 1/p1 + 1/p2, b = 1/(p1 p2), c = A0/z and
*                     beta = 0.44 (architecture.md section 1), when both are real;
*                     otherwise cl_wn_mhz and cl_zeta
*   ff_sat_margin_mv  Vds - Vdsat of the feedforward device on outp with outp driven
*                     to 0.3 V (DR-11; a DC solve with the fixture's target moved to
*                     about -1 V differential, so that outp sits at 0.3 V)

.include spice/ncff_ota.spice
.include spice/bias.spice
.include spice/sc_cmfb.spice
.include spice/tgate.spice

.param vodt=0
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
clp outp 0 {cload+0.42p}
cln outn 0 {cload+0.42p}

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
* AC grounds of the first-stage outputs, switched in for the feedforward-only run
cgo1p o1p 0 1e-18
cgo1n o1n 0 1e-18

.control
set noaskquit
op
echo "ota bench: outputs $&v(outp) $&v(outn), first stage $&v(o1p) $&v(o1n)"
* ---- whole response ----
ac dec 20 10 10g
let a = v(outp) - v(outn)
let adb = db(a)
let are = real(a)
set pa = $curplot
meas ac a0 find adb at=10 > ota_meas.log
meas ac a0re find are at=10 > ota_meas.log
meas ac fu when adb=0 fall=1 > ota_meas.log
let a3 = a0 - 3.0103
meas ac fp1 when adb=a3 fall=1 > ota_meas.log
* ---- feedforward path alone ----
alter cgo1p c=1
alter cgo1n c=1
ac dec 20 10 10g
let f = v(outp) - v(outn)
let fdb = db(f)
let fre = real(f)
meas ac af find fdb at=10 > ota_meas.log
meas ac afre find fre at=10 > ota_meas.log
let f3 = af - 3.0103
meas ac fp2 when fdb=f3 fall=1 > ota_meas.log
alter cgo1p c=1e-18
alter cgo1n c=1e-18
* ---- figures ----
let a0 = {$pa}.a0
let fp1 = {$pa}.fp1
let fu = {$pa}.fu
let a0sign = 2*({$pa}.a0re gt 0) - 1
let ffsign = 2*(afre gt 0) - 1
let a0lin = exp(a0*ln(10)/20)
let aflin = exp(af*ln(10)/20)
let fz = fp1*a0lin/aflin
let zp2 = fz/fp2
echo "a0_db = $&a0"
echo "a0_sign = $&a0sign"
echo "af_db = $&af"
echo "ff_sign = $&ffsign"
let fp1k = fp1/1e3
let fp2m = fp2/1e6
let fzm = fz/1e6
let fum = fu/1e6
echo "fp1_khz = $&fp1k"
echo "fp2_mhz = $&fp2m"
echo "fz_mhz = $&fzm"
echo "z_over_p2 = $&zp2"
echo "fu_mhz = $&fum"
let beta = 0.44
let w1 = 2*pi*fp1
let w2 = 2*pi*fp2
let wz = 2*pi*fz
let ca = 1/w1 + 1/w2
let cb = 1/(w1*w2)
let cc = a0lin/wz
let q1 = ca + beta*cc
let q0 = 1 + beta*a0lin
let disc = q1*q1 - 4*cb*q0
if disc ge 0
  let r1 = (q1 - sqrt(disc))/(2*cb)/(2*pi)/1e6
  let r2 = (q1 + sqrt(disc))/(2*cb)/(2*pi)/1e6
  echo "cl_root1_mhz = $&r1"
  echo "cl_root2_mhz = $&r2"
else
  let wn = sqrt(q0/cb)/(2*pi)/1e6
  let zeta = q1/(2*sqrt(q0*cb))
  echo "cl_wn_mhz = $&wn"
  echo "cl_zeta = $&zeta"
end
* ---- feedforward device at a 0.3 V output (DR-11) ----
* first at -1 V differential, then with the target moved so that outp sits at 0.3 V
alterparam vodt=-1
reset
op
let vt = -2*(0.5*(v(outp) + v(outn)) - 0.3)
alterparam vodt=$&vt
reset
op
let vds = @m.xota.xm12.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xota.xm12.msky130_fd_pr__nfet_01v8[vdsat]
let marg = (vds - vdsat)*1e3
echo "ota bench: outp = $&v(outp) V, outn = $&v(outn) V; feedforward device on outp: vds $&vds V, vdsat $&vdsat V"
if abs(v(outp) - 0.3) lt 0.01
  echo "ff_sat_margin_mv = $&marg"
else
  echo "ota bench: outp did not reach 0.3 V; ff_sat_margin_mv not printed"
end
.endc
.end
