stage bench: the whole stage at 10 MS/s from power-up, 12 samples over full scale
*
* Figure: err_mv = worst |held - 2 (vinp - vinn)| over exactly 12 amplify phases
* (meas/measure.tcl err, in the bench's post script): held is what the next stage's sampler
* holds (benches/next_stage.inc), read at each falling edge of the next stage's p1e, the
* input at the phi1 falling edge before it (design-review LR-4).
* Figure: residue_mv = worst |xp - xn| over the same 12 periods, 0.5 ns before each
* falling 50 % point of p1e (S3 opening, a 0.3 ns edge): the top plates' differential
* residue of the sampling phase, frozen into the sample (about twice it reaches the
* output; design-review LR-1).
* Corner, vdd, temperature, {cload}, {vcm} and {fclk} come from the sign-off header.
*
* Sources, clocks and the input sequence: benches/clocked.inc (architecture.md section 5).

.include spice/gainstage.spice

.param tper={1/fclk}
* differential input per sample (V): twelve levels over the full scale +-0.5 V
* (output +-1 V), both signs, both ends
.param a1=0.5 a2=-0.5 a3=0.25 a4=-0.375 a5=0.45 a6=-0.1 a7=0.05 a8=-0.45 a9=0.375 a10=-0.25 a11=0.125 a12=-0.49
.include benches/clocked.inc
.csparam tstop={18*tper}

.control
tran 0.1n $&tstop
set filetype=ascii
let heldp = v(bpp) - v(tpp)
let heldn = v(bpn) - v(tpn)
write stage.raw v(vinp) v(vinn) v(voutp) v(voutn) v(vcm) v(phi1) v(phi2) v(n1e) heldp heldn v(xdut.xp) v(xdut.xn) v(xdut.p1e)
.endc
.end
