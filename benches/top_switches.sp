top_switches: on-resistance of the drawn S3 pair against the level it passes
* Both S3 closed (p1e at vdd). vcmi is held at the level, each top plate 1 mV below it
* through its own meter, so Ron = 1 mV / I, as benches/tgate_ron.sp reads S3.
* One DC sweep of vx from 0 to 1 moves the level over 0.75-1.1 V: vcmi less the sampling
* kick up to vcmi at ss, 110 C.

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vx x 0 0
bl3 lv3 0 v = 0.75 + v(x)*(1.1 - 0.75)
vm3p lv3 xp_a 1m
vm3n lv3 xn_a 1m
xa xp_a xn_a lv3 vdd 0 vdd 0 top_switches

.control
let npts = 0
let x0 = -1
let x1 = -1
dc vx 0 1 0.01
let npts = length(v(x))
let x0 = v(x)[0]
let x1 = v(x)[length(v(x)) - 1]
let sweep_ok = 0
if npts = 101
  if abs(x0) < 1e-9
    if abs(x1 - 1) < 1e-9
      let sweep_ok = 1
    end
  end
end
if sweep_ok = 0
  echo "ERROR top_switches: DC sweep incomplete; no figure printed"
else
  * the current through a conducting switch's meter is negative (b -> a inside it)
  let r3p = -1e-3 / i(vm3p)
  let r3n = -1e-3 / i(vm3n)
  if vecmin(r3p) > 0 and vecmin(r3n) > 0
    let f3p = vecmax(r3p)
    let f3n = vecmax(r3n)
    echo "ron_s3p_ohm = $&f3p"
    echo "ron_s3n_ohm = $&f3n"
    let f = f3p
    if f3n > f
      let f = f3n
    end
    echo "ron_s3_ohm = $&f"
  else
    echo "ERROR top_switches: S3 current of the wrong sign"
  end
end
.endc
.end
