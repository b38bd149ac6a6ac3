noise bench: integrated differential output noise, sampling plus amplify phase (estimate)
* ngspice has no periodic noise analysis, so the figure is an estimate in two parts: the
* amplify phase, .noise of the stage held in p2 (benches/held_p2.inc, which checks the
* operating point first and prints no figure if it is off); the sampling phase, the kT/C
* charge frozen on each top plate when S3 opens, moved onto Cf.

.include spice/gainstage.spice
.include benches/held_p2.inc

* the corner's temperature
btk tk 0 v=temper
rtk tk 0 1k
* one capacitor of the array (3 kit units), for the corner's MIM value
vct ct 0 dc 0 ac 1
xct1 ct 0 sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xct2 ct 0 sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
xct3 ct 0 sky130_fd_pr__cap_mim_m3_1 w=14.28 l=14.28
* beta: the outputs driven through 1 F after the noise run
.include benches/beta_drive.inc

.control
let tkel = v(tk) + 273.15
set pop = $curplot
ac lin 1 1meg 1meg
let cval = mag(i(vct))/(2*pi*1e6)
set pac = $curplot
* the held stage: OTA, closed S2 and S4, bias; 10 GHz is past 10 f_u at every corner
noise v(voutp,voutn) vsup dec 20 1k 10g
set pint = $curplot
setplot previous
write noise.raw onoise_spectrum
setplot $pint
* top-plate parasitic plus the OTA input, from beta = Cf/(Cs + Cf + Cp) of the stage's own
* network (extracted where signoff extracts it), Cs = Cf = one array capacitor
alter cbdp = 1
alter cbdn = 1
alter vbdp acmag=0.5
alter vbdn acmag=0.5
alter vbdn acphase=180
ac lin 1 1meg 1meg
let bet = mag((v(xp) - v(xn))/(v(voutp) - v(voutn)))
let cval = {$pac}.cval
let cp = cval*(1/bet - 2)
let cp_ff = cp*1e15
if (cp lt 0) or (cp gt cval)
  echo "noise bench: top-plate parasitic $&cp_ff fF from beta $&bet is outside 0 to one array capacitor; no figure"
  quit 1
end
* kT (2C + Cp) a side, moved onto Cf, differential
let ktc = sqrt(2*1.380649e-23*{$pop}.tkel*(2*cval + cp)/(cval*cval))
let vamp = {$pint}.onoise_total
let vn = sqrt(vamp*vamp + ktc*ktc)
let vn_uv = vn*1e6
let vamp_uv = vamp*1e6
let ktc_uv = ktc*1e6
let c_pf = cval*1e12
* amplify phase, sampling phase, C, total
echo "vn_amp_uv = $&vamp_uv"
echo "vn_ktc_uv = $&ktc_uv"
echo "c_pf = $&c_pf"
echo "cp_ff = $&cp_ff"
echo "vn_uv = $&vn_uv"
.endc
.end
