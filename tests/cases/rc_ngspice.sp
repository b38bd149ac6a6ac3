rc_ngspice: RC step (1 kohm, 4 pF, tau 4 ns) and a clock edge, written as rc_ngspice.raw
*
* Input for the reader and settle tests: ngspice-45 writes rc_ngspice.raw from this deck
* (ngspice -b rc_ngspice.sp, in this folder). The clock and the input step both cross
* their midpoints at 10 ns; v(b) settles to 1 mV of 1 V at 4 ns * ln(1000) = 27.63 ns
* after the edge. v(ref) is a 0 V node, the negative side of the settle measurement.

vclk clk 0 pulse(0 1.8 9.95n 0.1n 0.1n 50n 100n)
vin a 0 pulse(0 1 9.95n 0.1n 0.1n 80n 100n)
r1 a b 1k
c1 b 0 4p
vref ref 0 0

.control
tran 0.5n 70n
set filetype=ascii
write rc_ngspice.raw v(clk) v(b) v(ref)
.endc
.end
