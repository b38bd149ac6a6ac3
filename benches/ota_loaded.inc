* ota_loaded.inc: the OTA's gain A(s) = T(s)/beta with the stage's own load
* T: the return ratio at the OTA's inputs (Tian's differential probe, as benches/loop.sp) of
* the stage held in the amplify phase (benches/held_p2.inc): the outputs carry S4 and Cf,
* S5, the CMFB's Cc and the next stage, the inputs the top plates and S3, as in the stage.
* beta: top plates over outputs with the outputs driven through 1 F.
* T, beta and the output CM over the DM go to ota_loaded.raw; the bench's post command
* fits T/beta to the NCFF form, A = G/((1 + s/p1)(1 + s/p2)) + Af/(1 + s/p2) (Thandri and
* Silva-Martinez, section II), as the model bench fits the stage's loop (meas/measure.tcl
* ncff). Included after the cells and spice/gainstage.spice by ota_loaded.sp, ota_ext.sp and the
* model bench (model/bench.tcl), which sets vodt after it.

.include benches/held_p2.inc
* beta: the outputs driven through 1 F in the last run only
.include benches/beta_drive.inc

.control
* ---- T ----
alter vprp acmag=0.5
alter vprn acmag=0.5
alter vprn acphase=180
ac dec 20 1k 1g
let a1 = (i(vprp) - i(vprn))/2
let b1 = v(xpo) - v(xno)
let cm1 = 0.5*(v(voutp) + v(voutn))/(v(voutp) - v(voutn))
set pv = $curplot
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 20 1k 1g
let c1 = (i(vprp) - i(vprn))/2
let d1 = v(xpo) - v(xno)
let td = -1/(1 - 1/(2*({$pv}.a1*d1 - {$pv}.b1*c1) + {$pv}.b1 + c1))
set pt = $curplot
alter iprp acmag=0
alter iprn acmag=0
alter iprn acphase=0
alter vprn acphase=0
* ---- beta ----
alter cbdp = 1
alter cbdn = 1
alter vbdp acmag=0.5
alter vbdn acmag=0.5
alter vbdn acphase=180
ac dec 20 1k 1g
let bet = (v(xp) - v(xn))/(v(voutp) - v(voutn))
let tl = {$pt}.td
let cmr = {$pv}.cm1
* unity gain of A = T/beta
let adb = db(tl/bet)
meas ac fu when adb=0 fall=1 > ota_meas.log
let fum = fu/1e6
echo "fu_mhz = $&fum"
set filetype=ascii
write ota_loaded.raw tl bet cmr
.endc
