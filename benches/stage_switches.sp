stage_switches: on-resistance of the drawn S1 and S4 against the level each passes
* Two copies of the cell: in xa every S1 is closed (p1d), in xb both S4 (p2). In each, the
* switches judged have terminal a forced to the level and 1 mV across them, so
* Ron = 1 mV / I, as benches/tgate_ron.sp does for one tgate; every other node sits at
* the level less 1 mV, so no open switch leaks into the measured current. One DC sweep of
* vx from 0 to 1 moves both over their ranges at once: level = lo + vx (hi - lo).

* supply; enables at vdd, complements at vss
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* normalised sweep control
vx x 0 0

* S1, input to bottom plates, 0.55-1.05 V: vinp and vinn at the level, each bottom plate
* 1 mV below through its own meter
bl1 lv1 0 v = 0.55 + v(x)*(1.05 - 0.55)
bl1m lm1 0 v = 0.55 + v(x)*(1.05 - 0.55) - 1m
vm1sp lv1 bsp_a 1m
vm1fp lv1 bfp_a 1m
vm1sn lv1 bsn_a 1m
vm1fn lv1 bfn_a 1m
xa lv1 lv1 bsp_a bfp_a bsn_a bfn_a lm1 lm1 lm1 vdd 0 0 vdd vdd 0 stage_switches

* S4, Cf bottom plate to the output, 0.3-1.3 V: the outputs at the level, bfp and bfn
* 1 mV below through their meters
bl4 lv4 0 v = 0.3 + v(x)*(1.3 - 0.3)
bl4m lm4 0 v = 0.3 + v(x)*(1.3 - 0.3) - 1m
vm4p lv4 bfp_b 1m
vm4n lv4 bfn_b 1m
xb lm4 lm4 lm4 bfp_b lm4 bfn_b lm4 lv4 lv4 0 vdd vdd 0 vdd 0 stage_switches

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
  echo "ERROR stage_switches: DC sweep incomplete; no figure printed"
else
  * current through the 1 mV source of a conducting switch is negative (b -> a inside it)
  let r1sp = -1e-3 / i(vm1sp)
  let r1fp = -1e-3 / i(vm1fp)
  let r1sn = -1e-3 / i(vm1sn)
  let r1fn = -1e-3 / i(vm1fn)
  let r4p = -1e-3 / i(vm4p)
  let r4n = -1e-3 / i(vm4n)
  * each figure: the worst Ron over the position's range, of every copy of the switch
  if vecmin(r1sp) > 0 and vecmin(r1fp) > 0 and vecmin(r1sn) > 0 and vecmin(r1fn) > 0
    let f1sp = vecmax(r1sp)
    let f1fp = vecmax(r1fp)
    let f1sn = vecmax(r1sn)
    let f1fn = vecmax(r1fn)
    echo "ron_s1sp_ohm = $&f1sp"
    echo "ron_s1fp_ohm = $&f1fp"
    echo "ron_s1sn_ohm = $&f1sn"
    echo "ron_s1fn_ohm = $&f1fn"
    let f = f1sp
    if f1fp > f
      let f = f1fp
    end
    if f1sn > f
      let f = f1sn
    end
    if f1fn > f
      let f = f1fn
    end
    echo "ron_s1_ohm = $&f"
  else
    echo "ERROR stage_switches: S1 current of the wrong sign"
  end
  if vecmin(r4p) > 0 and vecmin(r4n) > 0
    * ends: first and last point of the sweep, 0.3 V and 1.3 V
    let f = r4p[0]
    if r4p[100] > f
      let f = r4p[100]
    end
    if r4n[0] > f
      let f = r4n[0]
    end
    if r4n[100] > f
      let f = r4n[100]
    end
    echo "ron_s4_ohm = $&f"
    * the whole swing
    let f4p = vecmax(r4p)
    let f4n = vecmax(r4n)
    echo "ron_s4p_mid_ohm = $&f4p"
    echo "ron_s4n_mid_ohm = $&f4n"
    let f = f4p
    if f4n > f
      let f = f4n
    end
    echo "ron_s4_mid_ohm = $&f"
  else
    echo "ERROR stage_switches: S4 current of the wrong sign"
  end
end
.endc
.end
