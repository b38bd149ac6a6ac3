gain bench: gain error from the full-scale transfer slope, at nominal capacitor values
* The clocked stage (benches/clocked.inc) through 12 samples over the full scale; the post
* script (meas/measure.tcl gain) fits what the next stage holds against the sampled input.

.include spice/gainstage.spice

.param tper={1/fclk}
* differential input per sample (V): both ends of the full scale, then a ladder
* alternating in sign
.param a1=0.5 a2=-0.5 a3=0.45 a4=-0.45 a5=0.4 a6=-0.4 a7=0.3 a8=-0.3 a9=0.2 a10=-0.2 a11=0.1 a12=-0.1
.include benches/clocked.inc
.csparam tstop={18*tper}

.control
tran 0.1n $&tstop
set filetype=ascii
* held by the next stage's sampler
let heldp = v(bpp) - v(tpp)
let heldn = v(bpn) - v(tpn)
write gain.raw v(vinp) v(vinn) v(voutp) v(voutn) v(phi1) v(phi2) v(n1e) heldp heldn
.endc
.end
