psrr bench: supply rejection to the differential output at 1 MHz, amplify phase held
* The stage held in p2 (benches/held_p2.inc, which checks the operating point first and
* prints no figure if it is off), 1 V AC on the supply source behind its 0.5 Ohm. One
* mismatch sample a run: the nominal stage is symmetric and reads very high.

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
