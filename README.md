# mikffgainstage

A fully differential switched-capacitor gain-of-two stage on SKY130 (nfet_01v8 and
pfet_01v8 only, 1.62-1.98 V, 0-110 C). It samples a differential input and, in the next
half period, drives twice that input onto 1 pF per output, settled to 0.1 % of a 1 V step
within 40 ns, ahead of a 10-bit, 10 MS/s ADC. Full scale is +-1 V differential about a
0.8 V output common mode. Its OTA uses no-capacitor feedforward (NCFF) compensation: a
two-stage high-gain path and a single-stage feedforward pair summed at the outputs, whose
left-half-plane zero sits near the output pole; there is no Miller capacitor anywhere.

## Block diagram

```
            p1d           Cs (1.25 pF)   p1e
 vinp --S1--+-- bsp ------||------+-- xp --S3-- vcmi          outp - outn = +A (inp - inn)
            +-- bfp ------||------+          +-----------------------+
                          Cf (1.25 pF)       +--> inn          outp  +--+-- voutp -- next stage
   vcm --S2(p2)-- bsp                        |    ncff_ota           |  |    (1 pF sampler)
 voutp --S4(p2)-- bfp      (xn side mirrors) +--> inp          outn  +--+-- voutn -- next stage
 S5 (until p2): voutp-voutn                                   cmc2   |
                                                               |     |
 sc_cmfb: voutp, voutn -> cmc2 (law: cmc2 = vbn + cm(out) - vcm) +   |
 bias: iref (20 uA) -> vbn vbc vbp vcmi vff -------------------------+
 clkdrv: phi1, phi2 (bench) -> p1e p1d p2 and complements; p2 falls late, after a
         next stage's p1e made from the same edge

 ncff_ota: telescopic NMOS pair (cascoded) -> o1 (C1 = 3.3 pF to vdd, S6 reset in p1)
           -> PMOS common source -> outputs, NMOS loads on cmc2
           feedforward NMOS pair on the outputs, gates level-shifted from the inputs
           (0.7 pF, refreshed to vff in p1); off dummies neutralise its Cgd
           output CM loop: cmc2 -> sense device (a bias unit) -> diode -> first-stage
           loads, so the common source holds the output CM in the amplify phase
```

Cells, one SPICE subcircuit a file in `spice/` (hand-written, the source of the design,
each size with its reason): `ncff_ota`, `sc_cmfb`, `bias`, `stage_switches` (S1, S2, S4,
S5, each a `tgate` at its own size), `top_switches` (S3), `clkdrv`, `caparray` (12
cap_mim_m3_1 units, common centroid); `spice/gainstage.spice` wires them, with the wires
between them estimated from the floor plan.

## Layout

Every leaf cell but bias is drawn by one Magic Tcl script a cell, from the kit's device
generators, with its sizes read from its netlist (`make layout`, into `build/layout/`; GDS
and extraction are never committed):

| cell | script | size | picture |
|---|---|---|---|
| ncff_ota (with its S6 and refresh switches, C1, the level-shift capacitors and the output CM loop's sense device and diode) | `layout/ncff_ota.tcl` | 164.1 x 114.5 um, 18,788 um^2 | `doc/ncff_ota_layout.png` |
| sc_cmfb (with its eight switches and the injection dummies) | `layout/sc_cmfb.tcl` | 42.0 x 43.0 um, 1,804 um^2 | `doc/sc_cmfb_layout.png` |
| caparray (Cs and Cf of both sides, 5 x 3 common centroid with three dummies) | `layout/caparray.tcl` | 101.0 x 62.4 um, 6,306 um^2 | `doc/caparray_layout.png` |
| stage_switches (S1, S2, S4 and S5 of both sides, each at its own size) | `layout/stage_switches.tcl` | 62.6 x 27.0 um, 1,694 um^2 | `doc/stage_switches_layout.png` |
| top_switches (S3 of both sides, the top plates to vcmi, beside the array's spines) | `layout/top_switches.tcl` | 13.2 x 23.6 um, 312 um^2 | `doc/top_switches_layout.png` |
| clkdrv (the phases and their complements, with the delay stages) | `layout/clkdrv.tcl` | 76.0 x 11.9 um, 903 um^2 | `doc/clkdrv_layout.png` |

Each has a configuration of kind analog (`signoff/CELL.toml`: KLayout and Magic DRC, LVS
with netgen, and its own rows on the block alone, on its extracted netlist: the OTA's
unity-gain frequency on the stage's load, the CMFB's law in the stage, the array's Cf/Cs
with a planted layout fault, the switches' Ron at ss_cold, the clock driver's non-overlap
and margins). `signoff/gainstage.toml` simulates the stage with these six cells
extracted. Bias is still schematic: its repair comes first (ZR-3, `signoff/pending`).
The wires between blocks are estimates
from a floor plan of the drawn cells (`spice/gainstage.spice`, each with its length and
layer). `make pex SIM=settle` runs one bench on the extracted cells at any condition,
through `signoff sim`. The areas are those signoff printed in the run named under Results.

## Results

Figures from `.ci/run` (`make test`) on a clean clone at commit 7abc6c7 (exit 0 in 3111 s),
run `signoff run signoff/gainstage.toml` at the five corners of the specification's lock
(tt; ss 1.62 V at 0 and 110 C; ff 1.98 V at 0 and 110 C). Netlists: **extracted**
ncff_ota, sc_cmfb, caparray, stage_switches and clkdrv (drawn by `make layout`,
capacitance extracted by Magic), with bias and S3 (top_switches) from their schematics and
the wires between blocks estimated from the floor plan (signoff's table words this "on the
schematic", since some cells have no layout in the stage); the model row compares the
**model** with those transistors. The worst corner is named. `doc/datasheet.md` (made by
`make datasheet` from the same run) has every row with its range, each settle run's
overshoot and excursion, and plots.

| row | limit | worst figure (extracted core) | corner |
|---|---|---|---|
| function at typical: worst held output error of 12 samples | <= 5 mV | 1.14 mV | tt |
| function at every corner | <= 5 mV | 2.74 mV | ff_hot |
| settling of the 1 V step (0 -> +-1 V) to 1 mV | <= 40 ns | 25.3 ns | ss_cold |
| gain error | <= 0.4 % | 0.168 % | ff_hot |
| phase margin, differential | >= 55 deg | 76.7 deg | tt |
| phase margin, common mode (each loop with a 0 dB crossing) | >= 50 deg | 77.1 deg | tt |
| integrated output noise (estimate: .noise plus kT/C) | <= 400 uV | 324 uV | ff_hot |
| PSRR at 1 MHz, worst of 30 mismatch samples | >= 40 dB | 52.5 dB | ss_hot |
| input-referred offset sigma, 30 mismatch samples | <= 3 mV | 2.27 mV | ff_hot |
| supply current | <= 3 mA | 1.43 mA | tt |
| model against transistors, settling (model) | <= 15 % | 13.8 % (1.7-13.8) | ss_cold |
| stretch: settling in 30 ns | <= 30 ns | 25.3 ns | ss_cold |
| stretch: settling with 2 pF loads | <= 40 ns | 35.1 ns | ss_hot |

Project rows in the same run: settling with 1.5 pF loads 30.7 ns (<= 40, ss_hot, where the
step leaves the band once more); output common mode where the next stage samples it (0.5 ns
before phi2 falls, periods 6-17) 10.9 mV (limit +-20, ff_cold); the output CM loop's gain at
1 MHz 25.2 dB (>= 20, ff_hot); output CM at period 8 after the ramp 8.5 mV (+-10, ss_hot)
and on 60 mismatch samples 14.1 mV (+-30, ss_hot); top-plate residue 0.046 mV (0.25,
ss_cold); hand-off margin 0.59 ns (>= 0.3, ff_cold); CMFB Ron Cr 4.7 ns (<= 5, ss_cold);
S1 3.4 kOhm, S4 in its dead band 1.96 kOhm (schematic tgate, ss_cold); clock margins 0.68
and 0.76 ns; the NCFF zero over the output pole, fitted to the stage's own loop,
1.50-2.36: at least 1.1 is met, at most 2 misses at tt and ss (2.36 at ss_hot, pending).
Three planted faults are caught: p2_delay_minimum (handoff_margin), inputs_swapped
(layout, function) and c1_doubled (model_zero_above_p2). The turn of the output after its
first entry into the 1 mV band reaches 1.13 mV at 1.5 pF (tt; row excursion_1p5pf, at most
0.5 mV: pending), up from 0.94 mV with the array from its schematic: the drawn array's top
plates carry 58-60 fF (DL-4). The bias cell's least |Vds| - |Vdsat| is -298 mV (ss_hot; row
bias_sat, at least 50 mV: pending): leg H and every self-cascode's lower device work in
triode. The model at 2.5 pF of load a side (row model_settle_2p5pf, at most 15 %) is
9.6-27.3 % off (ss_cold the worst; pending). A repaired bias cell (bias_sat 81.5 mV) and
C1 at 4.1 pF (z/p2 1.15-1.90, excursion 0.39 mV) met bias_sat, excursion_1p5pf and the
zero's rows, and are not in the netlists: they moved the locked model row past 15 % at ff
(15.7-16.9 % at ff_cold with the bias alone, 28.7 % at ff_hot with both) while the
transistors hardly moved, and the model does not yet follow the transistors there
(`doc/failures.md`, Bias and zero placement). Compared with the run before the leaf cells
were drawn, the stage settles 0.5-1 ns later at ss, its gain error at ff doubles (0.168 %
at ff_hot) and its output CM at the hand-off rises at tt and ff_cold (`doc/failures.md`,
Layout).

The drawn cells alone (their own configurations, same run): ncff_ota passes DRC, LVS and
its row (f_u 191-331 MHz extracted on the stage's load, limit 150 MHz); caparray, with its
Cf/Cs within 0.014 % of 1 (limit 0.05 %) and its planted layout fault caught;
stage_switches (S1 3.28 kOhm, S4 1.89 kOhm at ss_cold); top_switches (S3 3.82 kOhm);
clkdrv (non-overlap 0.77 ns, margins 0.67 and 0.59 ns, the extracted switch cells on its
outputs). sc_cmfb passes DRC and LVS, and its law row, with the cell in the stage, misses
(6.9 mV at ss_cold, limit 5 mV; pending). The OTA's design rows on its schematic
(`signoff/ota_schematic.toml`), its gain read on the stage's own load: f_u 222-363 MHz,
saturation margins at ss_cold 86-591 mV; f_p2 16.2 MHz at ss_hot misses its 30 MHz and the
zero placement z/p2 1.44-2.18 misses its 2 at ss and tt (pending). S3 is drawn but the
stage runs it from its schematic: extracted there it moved the output CM at the hand-off
to 25.3 mV at ff_cold (DL-6, pending). CI takes 52 min on a clean clone, past the 30 min
aimed at: the transient benches run 1.6-2 times slower with the cells extracted.

The load (`make sweep-load`, `doc/sweep-load.md`, extracted core, transistors and model at
0.5-5 pF, run at 4b090dc): 40 ns holds at every corner up to 2.5 pF of next-stage sampling
capacitance per side and breaks at 3 pF at ss_cold (40.7 ns); the model is more than 15 %
off the transistors at 17 of the 40 points (none at 1 pF, where the row judges it; there it
is 2.5-13.2 %, not within the 5 % aimed at). Circuit and model are those of the run at
bc86ced, and the figures are the same.

Crossings of the ranges that the lock does not hold (sf, fs, ss and ff at both supplies
and passive corners, tt at 1.62 V) are in `doc/corners-extra.md`, from the schematic
(`make corners-extra` at 4b090dc).
Everything not met or not built is listed with its figure and reason in `signoff/pending`.

## Set-up

Needs ngspice 45, Icarus Verilog 13 (iverilog, vvp), tclsh with tcltest and tcllib, GNU
make, Magic, netgen and KLayout, the SKY130 kit (sky130A) under `$PDK_ROOT`, and `signoff`,
the project's sign-off tool (its last line is the verdict: only `SIGNOFF PASS` is signed
off); `make sweep-load` and `make datasheet` also need Python 3.11 with numpy and
matplotlib for their plots. Two commands:

```
sudo apt-get install -y make tcl tcllib && python3 -m pip install matplotlib numpy
export PDK_ROOT=/path/to/the/folder/holding/sky130A
```

## Use

```
make sim                                  # the stage bench at tt, 27 C, 1.8 V
make sim CORNER=ss TEMP=0 VDD=1.62        # any corner (tt ss ff sf fs), temperature, supply
make sim BENCH=noise CORNER=sf TEMP=110 VDD=1.98 RC=nom   # any bench, passives low/nom/high
make sim BENCH=psrr SAMPLES=0             # the nominal device only (else the rows' samples)
make corners-extra                        # block benches at 22 crossings -> doc/corners-extra.md
make corners-extra CROSSINGS="sf_0_1.62_nom"   # some of them -> build/corners/corners-extra.md
make layout                               # draw the six drawn cells (Magic, build/layout/)
make pex SIM=settle                       # make sim with the drawn cells extracted (draws them first)
make model CORNER=ss_hot                  # the model against the transistors at a lock corner
make sweep-load                           # settling at 0.5-5 pF loads -> doc/sweep-load.md, .png
make datasheet                            # doc/datasheet.md and its plots, after a whole run
make test                                 # layouts, measurement tests, signoff run, pending list
```

`make sim` runs one `[[bench]]` of `signoff/gainstage.toml` (default `stage`) from the
schematics at one condition within the specification's ranges (0-110 C, 1.62-1.98 V; `RC`
defaults to the process's own passives: tt, sf, fs nom, ss high, ff low). `scripts/sim.tcl`
writes a configuration, `build/sim/CORNER.toml` with CORNER = `PROCESS_TEMP_VDD_RC` (for
example `sf_0_1.62_nom`), that includes `signoff/gainstage.toml` and adds the condition as
one more corner with the lock's parameters, and runs `signoff sim build/sim/CORNER.toml
BENCH --corner CORNER --schematic`: signoff assembles the deck, prints every figure and
judges each row of the bench at that corner (for the stage bench, `err_mv`, the worst
error of 12 samples against twice the input); the exit status is signoff's. A bench that
only another configuration holds (`cmfb` in `signoff/sc_cmfb.toml`, `ota` in
`signoff/ota_schematic.toml`) runs through a configuration that includes that one;
`CONFIG=signoff/NAME.toml` names one. Runs go to `build/sim/BENCH_CORNER/` (`_ext` for
`make pex`, which leaves out `--schematic`, so that signoff extracts the drawn cells from
`build/layout/`); `JOBS` (default 2) caps the ngspice runs at once. `make corners-extra`
runs the stage, settle, noise, OTA, switch, clock-driver and CMFB benches the same way at
22 crossings of the specification's ranges (`scripts/corners_extra.tcl`) and rewrites
`doc/corners-extra.md` from what signoff printed.
`make model` (CORNER one of the lock's corners, default tt) draws the layouts, runs the
command bench `model` (`model/bench.tcl`) through `signoff sim` on the extracted core and
prints the model's parameters, each with the bench that gave it, and its settling against
the transistors' (`settle_err_pct`, row `model_settle`), the held loop's fits at each step's
settled output and both steps' errors, transistors and model, at 10-30 ns after the edge.
`make test` draws the layouts, runs the tcltest suite of the Tcl measurements in `meas/`
(`tests/`), then `signoff run` on every configuration in `signoff/`, then prints
`signoff/pending`. CI (`.ci/run`) calls `make test`.

## Sign-off

`signoff` (see `signoff help`) judges the project: its last line says the verdict, and
only `SIGNOFF PASS` is signed off. While rows or parts stand in `signoff/pending` the
verdict is `SIGNOFF OPEN`. The configurations: `signoff/gainstage.toml` (the locked
limits, every binding row, the stage with its drawn cells extracted, the planted faults),
`signoff/ota_schematic.toml` (the OTA's design rows that read devices by name, on its
schematic), and one for each drawn cell: `signoff/ncff_ota.toml`, `signoff/sc_cmfb.toml`,
`signoff/caparray.toml` (with its planted layout fault), `signoff/stage_switches.toml`,
`signoff/top_switches.toml` and `signoff/clkdrv.toml`. A
single bench can be run while designing with `signoff sim signoff/gainstage.toml BENCH
--corner CORNER`.

## Layout of the repository

- `spice/` cells and the stage; `benches/` plain ngspice decks (stage, settle, gain,
  loop, noise, psrr, offset, current; the OTA (its devices in `ota.sp`, its gain on the
  stage's own load in `ota_loaded.sp` and `ota_ext.sp`), CMFB (the cell in the stage),
  bias (each device's saturation margin), switch and clock-driver block benches, the
  array's ratio (`caparray.sp`) and the drawn switches' Ron (`stage_switches.sp`); shared
  sources in `clocked.inc`, the next stage's sampler in `next_stage.inc`, the held-amplify
  fixtures in `held_p2.inc` (with a differential output target), the outputs' 1 F drive
  for beta in `beta_drive.inc`)
- `layout/` the Magic Tcl scripts of the drawn cells; `scripts/layout.sh` runs them,
  `scripts/layout_png.py` makes the pictures in `doc/`
- `tests/faults/` the planted faults (patches applied by signoff to a copy)
- `meas/` Tcl measurements (raw-file reader, settling with overshoot and excursion, gain,
  output common mode at the hand-off, doublet, the NCFF fit of a held loop) used by the benches' post scripts; `tests/` their tcltest suite,
  inputs in `tests/cases/`
- `model/` the real-number SystemVerilog model (`gainstage.sv`), its Icarus bench
  (`settle_tb.sv`), the NCFF fit (`fit.tcl`) and the model bench (`bench.tcl`, `make model`)
- `signoff/` the configuration, the copy of the locked limits, the pending list
- `doc/design_review.rst` the review table (each design-review finding, its severity, the
  fix or the reason for none, and the test or run that covers it);
  `doc/failures.md` design failures met, with cause and fix; `doc/datasheet.md` and its
  plots (`scripts/datasheet.py`, `make datasheet`); `doc/sweep-load.md` and `.png`
  (`scripts/sweep_load.tcl`, `make sweep-load`); `doc/corners-extra.md`
- `scripts/sim.tcl` the one-corner configuration for `make sim` and `make pex`;
  `scripts/corners_extra.tcl` the crossings for `make corners-extra`, recorded in
  `doc/corners-extra.md`
