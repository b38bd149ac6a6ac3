#!/usr/bin/env bash
# sim_stage.sh CORNER TEMP VDD - the stage bench (benches/stage.sp) in plain ngspice at
# one process corner, temperature and supply, with the kit's models from $PDK_ROOT.
# Writes build/sim/CORNER_TEMP_VDD/ (run.sp, run.log, stage.raw) and prints err_mv.
# Exit 1 on an unknown corner or value, a failed simulation or a failed measure.
set -euo pipefail
corner=${1:-}; temp=${2:-}; vdd=${3:-}
root=$(cd "$(dirname "$0")/.." && pwd)
die() { echo "make sim: $*" >&2; exit 1; }

case "$corner" in
  tt) rc=nom; rcpair=typical ;;
  ss) rc=high; rcpair=high ;;
  ff) rc=low; rcpair=low ;;
  sf|fs) rc=nom; rcpair=typical ;;
  *) die "CORNER='$corner' is not a known corner: use tt, ss, ff, sf or fs" ;;
esac
num='^-?[0-9]+(\.[0-9]+)?$'
[[ $temp =~ $num ]] || die "TEMP='$temp' is not a number (degrees C)"
[[ $vdd =~ $num ]] || die "VDD='$vdd' is not a number (volts)"
awk -v t="$temp" 'BEGIN { exit !(t >= -40 && t <= 125) }' \
  || die "TEMP=$temp is outside the models' range -40 to 125 C (the specification's is 0 to 110 C)"
awk -v v="$vdd" 'BEGIN { exit !(v >= 1.4 && v <= 2.0) }' \
  || die "VDD=$vdd is outside 1.4 to 2.0 V for nfet_01v8/pfet_01v8 (the specification's range is 1.62 to 1.98 V)"
[[ -n "${PDK_ROOT:-}" ]] || die "PDK_ROOT is not set"
lib=$PDK_ROOT/sky130A/libs.tech/combined
[[ -d $lib ]] || die "no SKY130 combined models under $lib"
command -v ngspice >/dev/null || die "ngspice is not on PATH"
command -v tclsh >/dev/null || die "tclsh is not on PATH"

run=$root/build/sim/${corner}_${temp}_${vdd}
rm -rf "$run"; mkdir -p "$run"
{
  echo "* stage bench at $corner, $temp C, $vdd V (written by scripts/sim_stage.sh)"
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in continuous/parameters_fet_$corner.spice continuous/parameters_res_$rc.spice \
           continuous/parameters_cap_$rc.spice continuous/models_global.spice \
           continuous/models_fet.spice continuous/models_bjt.spice \
           continuous/models_diodes.spice continuous/models_resistors.spice \
           continuous/models_capacitors.spice corners/$corner.spice \
           corners/$corner/specialized_cells.spice rescap/res_${rcpair}__cap_${rcpair}.spice \
           rescap/res_${rcpair}__cap_${rcpair}__lin.spice; do
    [[ -f $lib/$f ]] || die "kit file missing: $lib/$f"
    echo ".include $lib/$f"
  done
  echo ".temp $temp"
  echo ".param vdd=$vdd cload=1e-12 vcm=0.8 fclk=1e7"
  for c in tgate clkdrv bias sc_cmfb caparray ncff_ota; do echo ".include $root/spice/$c.spice"; done
  sed 1d "$root/benches/stage.sp"
} > "$run/run.sp"
printf 'set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath %s )\n' "'$root'" > "$run/.spiceinit"
cd "$run"
if ! ngspice -b run.sp > run.log 2>&1 || grep -qi '^error' run.log || [[ ! -s stage.raw ]]; then
  die "ngspice failed at $corner, $temp C, $vdd V; see $run/run.log"
fi
echo "stage bench, schematic, $corner $temp C $vdd V:"
tclsh "$root/meas/measure.tcl" err stage.raw --inp 'v(vinp)' --inn 'v(vinn)' \
  --outp 'v(voutp)' --outn 'v(voutn)' --p1 'v(phi1)' --p2 'v(phi2)' --vdd "$vdd" \
  --from 0.6e-6 --count 12
