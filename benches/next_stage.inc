* next_stage.inc: the load of every clocked bench, the next stage's sampler (design-review
* LR-4). The next stage samples this stage's output in its own sampling phase, which is
* this stage's amplify phase: its clock driver (the project's clkdrv) takes phi2 as its phi1
* and phi1 as its phi2. Per side, an input switch on its p1d (n1d; 60/60 um, this stage's
* S1 as sized for the plan's 0.75 pF) onto {cload}, whose other plate goes through a
* top-plate switch on its p1e (n1e; 40/60 um, S3 as sized for 0.75 pF) to its input
* common mode (1.0 V through 50 Ohm, standing in for
* the next stage's vcmi). The charge on that plate is frozen when n1e falls: the held
* sample is heldp - heldn at n1e's falling edge, heldp = v(bpp) - v(tpp) (the benches'
* control blocks form it). The next stage's clock driver has its own supply, so that the
* stage's supply current holds only the stage.
vnxs vddnx 0 {vdd}
xnclk phi2 phi1 n1e n1eb n1d n1db n2 n2b vddnx 0 clkdrv
vnxc vnxcs 0 1.0
rnxc vnxcs vnxc 50
xnsp voutp bpp n1d n1db vddnx 0 tgate wn=60 wp=60
clp bpp tpp {cload}
xntp tpp vnxc n1e n1eb vddnx 0 tgate wn=40 wp=60
xnsn voutn bpn n1d n1db vddnx 0 tgate wn=60 wp=60
cln bpn tpn {cload}
xntn tpn vnxc n1e n1eb vddnx 0 tgate wn=40 wp=60
