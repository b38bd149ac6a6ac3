#!/usr/bin/env bash
# layout.sh CELL... - draws each cell with Magic in batch from layout/CELL.tcl, using the
# kit's device generators, into build/layout/ (CELL.mag, CELL.gds: build products, never
# committed). Each script draws its cell in the current directory, writes CELL.gds there
# and quits Magic. Exit 1 when Magic fails or a cell's GDS is not written.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
die() { echo "make layout: $*" >&2; exit 1; }
[[ $# -gt 0 ]] || die "no cell named"
[[ -n "${PDK_ROOT:-}" ]] || die "PDK_ROOT is not set"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[[ -f $rc ]] || die "no Magic start-up file for sky130A under $PDK_ROOT"
command -v magic >/dev/null || die "magic is not on PATH"
out=$root/build/layout
mkdir -p "$out"
for cell in "$@"; do
  script=$root/layout/$cell.tcl
  [[ -f $script ]] || die "no layout script $script"
  rm -f "$out/$cell.gds" "$out/$cell.mag"
  ( cd "$out" && magic -dnull -noconsole -rcfile "$rc" "$script" ) > "$out/$cell.log" 2>&1 \
    || die "magic failed on $cell; see build/layout/$cell.log"
  [[ -s $out/$cell.gds ]] || die "layout/$cell.tcl wrote no $cell.gds; see build/layout/$cell.log"
  echo "make layout: $cell drawn (build/layout/$cell.gds)"
done
