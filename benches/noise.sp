noise bench: integrated differential output noise, sampling plus amplify phase (estimate)
*
* ngspice has no periodic noise analysis, so the figure is an estimate, in two parts:
*   vn_amp_uv  amplify phase: .noise of (voutp - voutn) with the stage held in p2 (DC
*              fixtures of DR-2, benches/held_p2.inc), integrated from 1 kHz to 10 GHz
*              (above 10 f_u at every corner); it holds the OTA, the closed switches
*              S2 and S4 and the bias network
*   vn_ktc_uv  sampling phase: the charge frozen on each top plate when S3 opens,
*              kT (2C + Cp) per side, moved onto Cf: sqrt(2 kT (2C + Cp) / C^2)
*              differential. C is measured here from three MIM units of the kit at the
*              corner (its MIM value), Cp = 0.2 pF is the plan's bound on the top-plate
*              parasitic plus OTA input (architecture.md section 1); T is the corner's.
*   vn_uv      sqrt(vn_amp^2 + vn_ktc^2)
* held_p2.inc first checks the operating point; no figure is printed if it is off.

.include spice/gainstage.spice
.include benches/held_p2.inc

* the corner's temperature, and one capacitor of the array (3 kit units) for its value
btk tk 0 v=temper
rtk tk 0 1k
vct ct 0 dc 0 ac 1
xct1 ct 0 sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xct2 ct 0 sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xct3 ct 0 sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28

.control
let tkel = v(tk) + 273.15
set pop = $curplot
ac lin 1 1meg 1meg
let cval = mag(i(vct))/(2*pi*1e6)
set pac = $curplot
noise v(voutp,voutn) vsup dec 20 1k 10g
setplot noise2
let cp = 0.2e-12
let cval = {$pac}.cval
let ktc = sqrt(2*1.380649e-23*{$pop}.tkel*(2*cval + cp)/(cval*cval))
let vamp = onoise_total
let vn = sqrt(vamp*vamp + ktc*ktc)
let vn_uv = vn*1e6
let vamp_uv = vamp*1e6
let ktc_uv = ktc*1e6
let c_pf = cval*1e12
echo "vn_amp_uv = $&vamp_uv"
echo "vn_ktc_uv = $&ktc_uv"
echo "c_pf = $&c_pf"
echo "vn_uv = $&vn_uv"
.endc
.end
