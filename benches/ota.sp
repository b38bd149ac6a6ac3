ota bench: the NCFF OTA alone, amplify phase held, its devices read by name
* benches/ota_held.inc: the OTA with its bias and sc_cmfb held in p2, each output on an
* estimated load, the outputs held at vodt by bench-only DC fixtures through 1e12 H, the AC
* input on its pins through 1 F. Here: the signs of both paths, f_p1, and each device's
* saturation margin at the working point and at the swing's ends. The pole and zero that
* the stage sees come from benches/ota_loaded.sp, on the stage's own load.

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
* ---- |Vds| - |Vdsat| at the working point: tail unit, input device, its cascode, PMOS
* cascode, PMOS load (LR-6) ----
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
* conditioning (XR-4): the balanced drive's output CM stays 40 dB under the DM
let cmdm = vecmax(db(0.5*(v(outp) + v(outn))) - db(a))
echo "ota bench: output CM at most $&cmdm dB from the DM"
if cmdm gt -40
  echo "ota bench: the output CM comes within 40 dB of the DM (ill-conditioned AC solve); no figure"
  quit 1
end
let adb = db(a)
let are = real(a)
set pa = $curplot
meas ac a0 find adb at=10 > ota_meas.log
meas ac fu when adb=0 fall=1 > ota_meas.log
let a3 = a0 - 3.0103
meas ac fp1 when adb=a3 fall=1 > ota_meas.log
* the sign of the feedforward path: with it adding, the zero is in the left half plane
* and the phase at f_u stays above -180 degrees; with it subtracting, below
let aph = cph(a)*180/pi
meas ac phu find aph when adb=0 fall=1 > ota_meas.log
meas ac a0re find are at=10 > ota_meas.log
let a0sign = 2*(a0re gt 0) - 1
let ffsign = 2*(phu gt -180) - 1
* DC gain at 10 Hz, and its sign from inp - inn to outp - outn
echo "a0_db = $&a0"
echo "a0_sign = $&a0sign"
* +1: the feedforward path adds to the two-stage path
echo "ff_sign = $&ffsign"
let fp1k = fp1/1e3
* -3 dB of the whole response
echo "fp1_khz = $&fp1k"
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
  * Vds - Vdsat of the feedforward device and of the NMOS load on outp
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
