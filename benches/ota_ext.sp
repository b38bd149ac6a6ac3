ota_ext bench: the NCFF OTA alone, amplify phase held, its AC response by cell name only
* The circuit of benches/ota.sp (benches/ota_held.inc) with only the figures that need no
* probe inside the OTA, so that it runs on the drawn cell's extracted netlist, whose devices
* are renumbered (signoff/ncff_ota.toml).

.include spice/ncff_ota.spice
.include spice/bias.spice
.include spice/sc_cmfb.spice
.include spice/tgate.spice

.param vodt=0
.include benches/ota_held.inc

.control
set noaskquit
op
echo "ota_ext bench: outputs $&v(outp) $&v(outn), first stage $&v(o1p) $&v(o1n)"
ac dec 20 10 10g
let a = v(outp) - v(outn)
* conditioning (XR-4): the balanced drive's output CM stays 40 dB under the DM
let cmdm = vecmax(db(0.5*(v(outp) + v(outn))) - db(a))
echo "ota_ext bench: output CM at most $&cmdm dB from the DM"
if cmdm gt -40
  echo "ota_ext bench: the output CM comes within 40 dB of the DM (ill-conditioned AC solve); no figure"
  quit 1
end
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
* DC gain at 10 Hz and its sign; unity gain; +1 when the phase at f_u stays above -180
* degrees, the feedforward path adding (DR-1)
echo "a0_db = $&a0"
echo "a0_sign = $&a0sign"
echo "fu_mhz = $&fum"
echo "ff_sign = $&ffsign"
.endc
.end
