bias bench: the bias cell's outputs and every device's saturation margin
* Fed as in the stage: 20 uA with 1 MOhm beside it. Each output drives gates and
* capacitors only (tails, cascodes, S3 to the top plates, the feedforward refresh), so the
* cell alone sits at the stage's operating point. Margin = |Vds| - |Vdsat| of each MOSFET.

.include spice/bias.spice

vsup vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1meg
xb iref vbn vbc vbp vcmi vff vdd 0 bias

.control
op
echo "vbn_v = $&v(vbn)"
echo "vbc_v = $&v(vbc)"
echo "vbp_v = $&v(vbp)"
echo "vcmi_v = $&v(vcmi)"
echo "vff_v = $&v(vff)"
let least = 1e9
* every MOSFET of spice/bias.spice; a device not found leaves -1000 mV, which fails the row
foreach d xmr1 xna1 xnd1 xnd2 xne xng xnh
  let mg = -1000
  let mg = (abs(@m.xb.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb.{$d}.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  let cur = abs(@m.xb.{$d}.msky130_fd_pr__nfet_01v8[id])*1e6
  echo "sat_{$d}_mv = $&mg"
  echo "bias bench: $d carries $&cur uA"
  if mg lt least
    let least = mg
  end
end
foreach d xpm1 xpm2 xpd1 xpd2 xpe1 xpe2 xpg1 xpg2 xph1 xph2
  let mg = -1000
  let mg = (abs(@m.xb.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb.{$d}.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  let cur = abs(@m.xb.{$d}.msky130_fd_pr__pfet_01v8[id])*1e6
  echo "sat_{$d}_mv = $&mg"
  echo "bias bench: $d carries $&cur uA"
  if mg lt least
    let least = mg
  end
end
echo "sat_min_mv = $&least"
.endc
.end
