stage bench: the whole stage at 10 MS/s from power-up, 12 samples over full scale
* Loaded by the next stage's sampler (next_stage.inc); err_mv reads what it holds (LR-4).
* Sources, clocks and the input sequence: benches/clocked.inc.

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
