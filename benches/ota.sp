ota bench: the NCFF OTA alone, amplify phase held, loaded as in the stage
*
* The circuit is benches/ota_held.inc (shared with benches/ota_ext.sp): the OTA with its
* bias cell and both sc_cmfb cells held in the amplify phase, each output loaded as in the
* stage, bench-only DC fixtures through 1e12 H that hold the outputs at vodt (0 V at the
* working point), the AC input on the OTA's pins through 1 F.
*
* Figures (design-review DR-1, DR-6, DR-9, DR-11):
*   a0_db, a0_sign    DC gain (10 Hz) and the sign of outp - outn against inp - inn
*   ff_sign           sign of the feedforward path against the two-stage path: +1 when it
*                     adds (left-half-plane zero, phase at f_u above -180 degrees), -1
*                     when it subtracts; both signs must be +1
*   fp1_khz           first pole, -3 dB of the whole response
*   fp2_mhz, fz_mhz   output pole p2 and NCFF zero z (Thandri and Silva-Martinez, section
*                     II: H = A0 (1 + s/z)/((1 + s/p1)(1 + s/p2))), fitted to the whole
*                     response between 20 p1 and f_u/2 (the fit is in the deck)
*   z_over_p2         target 1.1-2 at every corner (architecture.md section 4)
*   fu_mhz            unity-gain frequency of the whole response
*   cl_root1_mhz, cl_root2_mhz   the closed-loop roots of b s^2 + (a + beta c) s +
*                     (1 + beta A0) = 0, with a = 1/p1 + 1/p2, b = 1/(p1 p2), c = A0/z and
*                     beta = Cf/(Cs + Cf + Cin) = 0.46 with Cs = Cf = 1.25 pF, when both are real;
*                     otherwise cl_wn_mhz and cl_zeta
*   sat_tail_mv, sat_pair_mv, sat_ncas_mv, sat_pcas_mv, sat_pload_mv
*                     |Vds| - |Vdsat| at the working point of the tail unit xm5a, the input
*                     device xm1, its NMOS cascode xm3, the PMOS cascode xm6c and the
*                     PMOS load xm6 (design-review LR-6)
*   sat_cs_top_mv     the same of the common source xm8 with outp driven to 1.3 V, the
*                     top of the swing
*   sat_nload_bottom_mv  the same of the NMOS load xm10 with outp at 0.3 V
*   ff_sat_margin_mv  Vds - Vdsat of the feedforward device on outp with outp driven
*                     to 0.3 V (DR-11; a DC solve with the fixture's target moved to
*                     about -1 V differential, so that outp sits at 0.3 V)

.include spice/ncff_ota.spice
.include spice/bias.spice
.include spice/sc_cmfb.spice
.include spice/tgate.spice

.param vodt=0
.include benches/ota_held.inc

.control
set noaskquit
op
echo "ota bench: outputs $&v(outp) $&v(outn), first stage $&v(o1p) $&v(o1n)"
* ---- saturation margins at the working point (LR-6) ----
let m_tail = (abs(@m.xota.xm5a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm5a.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m_pair = (abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m_ncas = (abs(@m.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m_pcas = (abs(@m.xota.xm6c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm6c.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let m_pload = (abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "sat_tail_mv = $&m_tail"
echo "sat_pair_mv = $&m_pair"
echo "sat_ncas_mv = $&m_ncas"
echo "sat_pcas_mv = $&m_pcas"
echo "sat_pload_mv = $&m_pload"
* ---- whole response ----
ac dec 20 10 10g
let a = v(outp) - v(outn)
let adb = db(a)
let are = real(a)
set pa = $curplot
meas ac a0 find adb at=10 > ota_meas.log
meas ac fu when adb=0 fall=1 > ota_meas.log
let a3 = a0 - 3.0103
meas ac fp1 when adb=a3 fall=1 > ota_meas.log
* ---- p2 and z from the whole response (no circuit change, so no new operating point) ----
* for w >> p1: H(jw) jw / (A0 p1) = (1 + jw/z)/(1 + jw/p2), so with g = |H w/(A0 p1)|^2,
* u = 1/z^2, v = 1/p2^2: w^2 u - g w^2 v = g - 1, a straight least-squares fit in (u, v)
* over 20 p1 to fu/2 (above p1, below the parasitic poles)
let a0 = {$pa}.a0
let fp1 = {$pa}.fp1
let fu = {$pa}.fu
let a0lin = exp(a0*ln(10)/20)
let fr = real(frequency)
let w = 2*pi*fr
let gbw = a0lin*2*pi*fp1
let g = (mag(a)*w/gbw)^2
let m = (fr gt 20*fp1) * (fr lt fu/2)
let w4 = w*w*w*w
let s11 = mean(m*w4)
let s12 = -mean(m*g*w4)
let s22 = mean(m*g*g*w4)
let r1 = mean(m*w*w*(g - 1))
let r2 = -mean(m*g*w*w*(g - 1))
let det = s11*s22 - s12*s12
let uu = (r1*s22 - s12*r2)/det
let vv = (s11*r2 - s12*r1)/det
* the sign of the feedforward path: with it adding, the zero is in the left half plane
* and the phase at f_u stays above -180 degrees; with it subtracting, below
let aph = cph(a)*180/pi
meas ac phu find aph when adb=0 fall=1 > ota_meas.log
meas ac a0re find are at=10 > ota_meas.log
let a0sign = 2*(a0re gt 0) - 1
let ffsign = 2*(phu gt -180) - 1
echo "a0_db = $&a0"
echo "a0_sign = $&a0sign"
echo "ff_sign = $&ffsign"
let fp1k = fp1/1e3
let fum = fu/1e6
echo "fp1_khz = $&fp1k"
echo "fu_mhz = $&fum"
if (uu gt 0) and (vv gt 0)
  let fz = 1/sqrt(uu)/(2*pi)
  let fp2 = 1/sqrt(vv)/(2*pi)
  let zp2 = fz/fp2
  let fp2m = fp2/1e6
  let fzm = fz/1e6
  echo "fp2_mhz = $&fp2m"
  echo "fz_mhz = $&fzm"
  echo "z_over_p2 = $&zp2"
else
  echo "ota bench: the (z, p2) fit gave no positive solution; fz, fp2 and the roots not printed"
  quit 1
end
let beta = 0.46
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
let mnl = (abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
if abs(v(outp) - 0.3) lt 0.01
  echo "ff_sat_margin_mv = $&marg"
  echo "sat_nload_bottom_mv = $&mnl"
else
  echo "ota bench: outp did not reach 0.3 V; ff_sat_margin_mv and sat_nload_bottom_mv not printed"
end
* ---- common source at the top of the swing, outp at 1.3 V (LR-6) ----
alterparam vodt=1
reset
op
let vt = 2*(1.3 - 0.5*(v(outp) + v(outn)))
alterparam vodt=$&vt
reset
op
let mcs = (abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "ota bench: outp = $&v(outp) V; common source on outp: vds $&@m.xota.xm8.msky130_fd_pr__pfet_01v8[vds] V"
if abs(v(outp) - 1.3) lt 0.01
  echo "sat_cs_top_mv = $&mcs"
else
  echo "ota bench: outp did not reach 1.3 V; sat_cs_top_mv not printed"
end
.endc
.end
