psrr bench: supply rejection to the differential output at 1 MHz, amplify phase held
*
* Figure: psrr_db = -20 log10 |(voutp - voutn) / vdd| at 1 MHz, AC of 1 V on the supply
* source (behind its 0.5 Ohm). One mismatch sample a run (seed from the sign-off); at
* the nominal sample the stage is symmetric and the figure is very large.
* The stage is held in p2 with the DC fixtures of DR-2 (benches/held_p2.inc); the deck
* first checks the operating point (held_p2.inc) and prints no figure if it is off.

.include spice/gainstage.spice
.include benches/held_p2.inc

.control
alter vsup acmag=1
ac lin 1 1meg 1meg
let vodac = v(voutp) - v(voutn)
let psrr = -db(vodac/v(vsrc))
echo "psrr_db = $&psrr"
.endc
.end
