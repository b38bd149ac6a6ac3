psrr bench: supply rejection to the differential output at 1 MHz, amplify phase held
*
* Figure: psrr_db = -20 log10 |(voutp - voutn) / vdd| at 1 MHz, AC of 1 V on the supply
* source (behind its 0.5 Ohm). One mismatch sample a run (seed from the sign-off); at
* the nominal sample the stage is symmetric and the figure is very large.
* The stage is held in p2 with the DC fixtures of DR-2 (benches/held_p2.inc); the deck
* first checks the operating point and prints no figure if it is off.

.include spice/gainstage.spice
.include benches/held_p2.inc

.control
set noaskquit
op
let vod = v(voutp) - v(voutn)
let ocm = 0.5*(v(voutp) + v(voutn)) - v(vcm)
let o1cm = 0.5*(v(o1p) + v(o1n)) - v(xcore.vcm1)
let opok = (abs(vod) lt 0.06) and (abs(ocm) lt 0.1) and (abs(o1cm) lt 0.1)
echo "psrr bench: operating point vod = $&vod ocm-vcm = $&ocm o1cm-vcm1 = $&o1cm"
if opok = 0
  echo "psrr bench: operating point check failed (limits: |vod| below 60 mV, each common mode within 0.1 V of its reference); no figure printed"
  quit 1
end
alter vsup acmag=1
ac lin 1 1meg 1meg
let vodac = v(voutp) - v(voutn)
let psrr = -db(vodac/v(vsrc))
echo "psrr_db = $&psrr"
.endc
.end
