gain bench: gain error from the full-scale transfer slope, at nominal capacitor values
*
* Figure: gain_err_pct = |slope/2 - 1| * 100, slope of the least-squares line through
* the 12 pairs (input at the phi1 falling edge, output as held by the next stage's
* sampler at its p1e falling edge, benches/next_stage.inc) by meas/measure.tcl gain in
* the bench's post script. The MIM units are at the corner's nominal value (no mismatch
* sample).
* Sources, clocks and the input sequence: benches/clocked.inc (architecture.md section 5).

.include spice/gainstage.spice

.param tper={1/fclk}
* differential input per sample (V): both ends of the full scale (+-0.5 V in, +-1 V out)
* and a ladder between them, alternating in sign
.param a1=0.5 a2=-0.5 a3=0.45 a4=-0.45 a5=0.4 a6=-0.4 a7=0.3 a8=-0.3 a9=0.2 a10=-0.2 a11=0.1 a12=-0.1
.include benches/clocked.inc
.csparam tstop={18*tper}

.control
tran 0.1n $&tstop
set filetype=ascii
let heldp = v(bpp) - v(tpp)
let heldn = v(bpn) - v(tpn)
write gain.raw v(vinp) v(vinn) v(voutp) v(voutn) v(phi1) v(phi2) v(n1e) heldp heldn
.endc
.end
