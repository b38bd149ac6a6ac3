* top_switches: S3 of both sides, the top plates to vcmi on p1e, each a tgate.
* Its own cell beside the array's top-plate spines and the OTA's inputs, so that xp and xn
* stay short and away from the outputs and the other switches' clocks. Drawn in
* layout/top_switches.tcl; its wiring comes from extraction.

.subckt top_switches xp xn vcmi p1e p1eb vdd vss
* S3 (p1e): kicked down to 0.75 V each sample; the NMOS carries the kicked side (a PMOS
* alone was 40 kOhm at sf 0 C, err_mv 42 mV: LR-1). No wider: its diffusion is OTA input
* capacitance
xs3p xp vcmi p1e p1eb vdd vss tgate wn=50 wp=75
xs3n xn vcmi p1e p1eb vdd vss tgate wn=50 wp=75
.ends top_switches
