tgate_ron: on-resistance of each switch position against the level it passes
* Each position is one tgate at the stage's size, closed, with terminal a forced to the
* level and 1 mV across it, so Ron = 1 mV / I. One DC sweep of vx from 0 to 1 moves every
* position over its own range at once: level = lo + vx (hi - lo).

.include ../spice/tgate.spice

* widths (um), as in spice/stage_switches.spice (S1, S2, S4, S5), top_switches.spice (S3),
* ncff_ota.spice (S6, the feedforward refresh) and sc_cmfb.spice (CMFB); reasons beside
* each switch there
.param w_s1n=75   w_s1p=75
.param w_s2n=60   w_s2p=0.42
.param w_s3n=50   w_s3p=75
.param w_s4n=130  w_s4p=130
.param w_s5n=60   w_s5p=0.42
.param w_s6n=80   w_s6p=80
.param w_cmn=16   w_cmp=16
.param w_ffn=8    w_ffp=0.42

* supply; every enable at vdd, every complement at vss
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* normalised sweep control
vx x 0 0

* S1, input to bottom plate
bl1 a1 0 v = 0.55 + v(x)*(1.05 - 0.55)
vm1 a1 b1 1m
xs1 a1 b1 vdd 0 vdd 0 tgate wn={w_s1n} wp={w_s1p}
* S2, Cs bottom plate to vcm
bl2 a2 0 v = 0.8 + v(x)*0
vm2 a2 b2 1m
xs2 a2 b2 vdd 0 vdd 0 tgate wn={w_s2n} wp={w_s2p}
* S3, top plate to vcmi, less the sampling kick
bl3 a3 0 v = 0.75 + v(x)*(1.1 - 0.75)
vm3 a3 b3 1m
xs3 a3 b3 vdd 0 vdd 0 tgate wn={w_s3n} wp={w_s3p}
* S4, Cf bottom plate to the output, over the swing
bl4 a4 0 v = 0.3 + v(x)*(1.3 - 0.3)
vm4 a4 b4 1m
xs4 a4 b4 vdd 0 vdd 0 tgate wn={w_s4n} wp={w_s4p}
* S5, output short
bl5 a5 0 v = 0.79 + v(x)*(0.81 - 0.79)
vm5 a5 b5 1m
xs5 a5 b5 vdd 0 vdd 0 tgate wn={w_s5n} wp={w_s5p}
* S6, first-stage output short
bl6 a6 0 v = 0.6 + v(x)*(1.0 - 0.6)
vm6 a6 b6 1m
xs6 a6 b6 vdd 0 vdd 0 tgate wn={w_s6n} wp={w_s6p}
* CMFB switches
bl7 a7 0 v = 0.4 + v(x)*(1.3 - 0.4)
vm7 a7 b7 1m
xs7 a7 b7 vdd 0 vdd 0 tgate wn={w_cmn} wp={w_cmp}
* feedforward refresh to vff
bl8 a8 0 v = 0.6 + v(x)*(0.75 - 0.6)
vm8 a8 b8 1m
xs8 a8 b8 vdd 0 vdd 0 tgate wn={w_ffn} wp={w_ffp}

.control
* guards in the constant plot: they stay 0 unless the sweep below really ran
let npts = 0
let x0 = -1
let x1 = -1
dc vx 0 1 0.01
let npts = length(v(x))
let x0 = v(x)[0]
let x1 = v(x)[length(v(x)) - 1]
if npts = 101
  if abs(x0) < 1e-9
    if abs(x1 - 1) < 1e-9
      let sweep_ok = 1
    else
      let sweep_ok = 0
    end
  else
    let sweep_ok = 0
  end
else
  let sweep_ok = 0
end
if sweep_ok = 0
  echo "ERROR tgate_ron: DC sweep incomplete; no figure printed"
else
  * current through the 1 mV source of a conducting switch is negative (b -> a inside it)
  let r1 = -1e-3 / i(vm1)
  let r2 = -1e-3 / i(vm2)
  let r3 = -1e-3 / i(vm3)
  let r4 = -1e-3 / i(vm4)
  let r5 = -1e-3 / i(vm5)
  let r6 = -1e-3 / i(vm6)
  let r7 = -1e-3 / i(vm7)
  let r8 = -1e-3 / i(vm8)
  * each figure: the worst Ron over the position's range
  if vecmin(r1) > 0
    let f = vecmax(r1)
    echo "ron_s1_ohm = $&f"
  else
    echo "ERROR tgate_ron: S1 current of the wrong sign"
  end
  if vecmin(r2) > 0
    let f = vecmax(r2)
    echo "ron_s2_ohm = $&f"
  else
    echo "ERROR tgate_ron: S2 current of the wrong sign"
  end
  if vecmin(r3) > 0
    let f = vecmax(r3)
    echo "ron_s3_ohm = $&f"
  else
    echo "ERROR tgate_ron: S3 current of the wrong sign"
  end
  if vecmin(r4) > 0
    * ends: first and last point of the sweep, 0.3 V and 1.3 V
    let f = r4[0]
    if r4[100] > f
      let f = r4[100]
    end
    echo "ron_s4_ohm = $&f"
    * the whole swing
    let f = vecmax(r4)
    echo "ron_s4_mid_ohm = $&f"
  else
    echo "ERROR tgate_ron: S4 current of the wrong sign"
  end
  if vecmin(r5) > 0
    let f = vecmax(r5)
    echo "ron_s5_ohm = $&f"
  else
    echo "ERROR tgate_ron: S5 current of the wrong sign"
  end
  if vecmin(r6) > 0
    let f = vecmax(r6)
    echo "ron_s6_ohm = $&f"
  else
    echo "ERROR tgate_ron: S6 current of the wrong sign"
  end
  if vecmin(r7) > 0
    let f = vecmax(r7)
    echo "ron_cmfb_ohm = $&f"
    * times Cr (300 fF, spice/sc_cmfb.spice), ns (LR-2)
    let tcr = f*300e-15*1e9
    echo "cmfb_ron_cr_ns = $&tcr"
  else
    echo "ERROR tgate_ron: CMFB switch current of the wrong sign"
  end
  if vecmin(r8) > 0
    let f = vecmax(r8)
    echo "ron_ff_ohm = $&f"
  else
    echo "ERROR tgate_ron: feedforward refresh current of the wrong sign"
  end
end
.endc
.end
