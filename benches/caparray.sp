caparray bench: Cf/Cs of each side and the top plates' parasitic, the array alone
* As in the amplify phase: the top plates held at the OTA's input level (vcmi, 0.75 V)
* through 0 V sources that read their current, the bottom plates at vcm through 50 Ohm.
* One copy of the array a drive, 1 V AC at 1 MHz (the 50 Ohm and the plates' series
* resistance move the reading by under 1e-6 there): C = Im(I) / (2 pi f).
*   xa..xd: bsp, bfp, bsn, bfn driven; the current into xp (xn) is Cs or Cf of that side
*   xe, xf: xp, xn driven, every other port held; the current out of the driven top plate
*           less its own Cs and Cf is its parasitic to everything else

.include spice/caparray.spice

vtop top 0 0.75
vbot bot 0 {vcm}
vdrv drv 0 {vcm} ac 1

* xa: bsp driven
ra1 drv bspa 50
ra2 bot bfpa 50
ra3 bot bsna 50
ra4 bot bfna 50
vpa xpa top 0
vna xna top 0
xa xpa xna bspa bfpa bsna bfna 0 caparray

* xb: bfp driven
rb1 bot bspb 50
rb2 drv bfpb 50
rb3 bot bsnb 50
rb4 bot bfnb 50
vpb xpb top 0
vnb xnb top 0
xb xpb xnb bspb bfpb bsnb bfnb 0 caparray

* xc: bsn driven
rc1 bot bspc 50
rc2 bot bfpc 50
rc3 drv bsnc 50
rc4 bot bfnc 50
vpc xpc top 0
vnc xnc top 0
xc xpc xnc bspc bfpc bsnc bfnc 0 caparray

* xd: bfn driven
rd1 bot bspd 50
rd2 bot bfpd 50
rd3 bot bsnd 50
rd4 drv bfnd 50
vpd xpd top 0
vnd xnd top 0
xd xpd xnd bspd bfpd bsnd bfnd 0 caparray

* xe: xp driven
vpe xpe tdrv 0
vne xne top 0
xe xpe xne bot bot bot bot 0 caparray

* xf: xn driven
vpf xpf top 0
vnf xnf tdrv 0
xf xpf xnf bot bot bot bot 0 caparray

vtdrv tdrv 0 0.75 ac 1

.control
let npts = 0
ac lin 1 1e6 1e6
let npts = length(frequency)
if npts = 1
  let w = 2*pi*real(frequency)
  * current into each held top plate (into the 0 V source's + node), in F
  let cs_p = imag(i(vpa))/w
  let cf_p = imag(i(vpb))/w
  let cs_n = imag(i(vnc))/w
  let cf_n = imag(i(vnd))/w
  * current out of the driven top plate: into the AC source's - side
  let ct_p = imag(i(vpe))/w
  let ct_n = imag(i(vnf))/w
  let lo = 0.5e-12
  let hi = 3e-12
  let ok = 1
  if cs_p < lo
    let ok = 0
  end
  if cs_p > hi
    let ok = 0
  end
  if cf_p < lo
    let ok = 0
  end
  if cf_p > hi
    let ok = 0
  end
  if cs_n < lo
    let ok = 0
  end
  if cs_n > hi
    let ok = 0
  end
  if cf_n < lo
    let ok = 0
  end
  if cf_n > hi
    let ok = 0
  end
  if ok = 0
    echo "ERROR caparray: a capacitance outside 0.5-3 pF or of the wrong sign; no figure printed"
  else
    let cs_p_pf = cs_p*1e12
    let cf_p_pf = cf_p*1e12
    let cs_n_pf = cs_n*1e12
    let cf_n_pf = cf_n*1e12
    echo "cs_p_pf = $&cs_p_pf"
    echo "cf_p_pf = $&cf_p_pf"
    echo "cs_n_pf = $&cs_n_pf"
    echo "cf_n_pf = $&cf_n_pf"
    let err_p = 100*abs(cf_p/cs_p - 1)
    let err_n = 100*abs(cf_n/cs_n - 1)
    echo "ratio_p_err_pct = $&err_p"
    echo "ratio_n_err_pct = $&err_n"
    let err = err_p
    if err_n > err
      let err = err_n
    end
    echo "ratio_err_pct = $&err"
    * the top plates' parasitic: their whole capacitance less their own Cs and Cf
    let par_p = -ct_p - cs_p - cf_p
    let par_n = -ct_n - cs_n - cf_n
    if par_p > 0
      if par_n > 0
        let ctop_p_ff = par_p*1e15
        let ctop_n_ff = par_n*1e15
        let ctop_diff_ff = ctop_p_ff - ctop_n_ff
        echo "ctop_p_ff = $&ctop_p_ff"
        echo "ctop_n_ff = $&ctop_n_ff"
        echo "ctop_diff_ff = $&ctop_diff_ff"
      else
        echo "ERROR caparray: the xn plate's parasitic is not positive; no figure printed"
      end
    else
      echo "ERROR caparray: the xp plate's parasitic is not positive; no figure printed"
    end
  end
else
  echo "ERROR caparray: the AC analysis did not run; no figure printed"
end
.endc
.end
