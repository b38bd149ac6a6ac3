* next_stage.inc: the next stage's sampler, the load of every clocked bench (LR-4)
* It samples in this stage's amplify phase and holds v(bpp) - v(tpp) (and the n side) when
* n1e falls; the benches' control blocks form heldp and heldn from them.

* its own supply, so that the stage's supply current holds only the stage
vnxs vddnx 0 {vdd}
* its clock driver, phases swapped: it samples while this stage amplifies
xnclk phi2 phi1 n1e n1eb n1d n1db n2 n2b vddnx 0 clkdrv
* its input common mode, standing in for the next stage's vcmi
vnxc vnxcs 0 1.0
rnxc vnxcs vnxc 50
* p side: input switch (S1 as sized for 0.75 pF), {cload}, top-plate switch (S3 likewise)
xnsp voutp bpp n1d n1db vddnx 0 tgate wn=60 wp=60
clp bpp tpp {cload}
xntp tpp vnxc n1e n1eb vddnx 0 tgate wn=40 wp=60
* n side
xnsn voutn bpn n1d n1db vddnx 0 tgate wn=60 wp=60
cln bpn tpn {cload}
xntn tpn vnxc n1e n1eb vddnx 0 tgate wn=40 wp=60
