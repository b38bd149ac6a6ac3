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
            p1d           Cs (0.75 pF)   p1e
 vinp --S1--+-- bsp ------||------+-- xp --S3-- vcmi          outp - outn = +A (inp - inn)
            +-- bfp ------||------+          +-----------------------+
                          Cf (0.75 pF)       +--> inn          outp  +--+-- voutp -- 1 pF
   vcm --S2(p2)-- bsp                        |    ncff_ota           |  |
 voutp --S4(p2)-- bfp      (xn side mirrors) +--> inp          outn  +--+-- voutn -- 1 pF
 S5 (until p2): voutp-voutn                       o1p o1n  cmc1 cmc2 |
                                                  |   |     |    |   |
 sc_cmfb #1: o1p, o1n -> cmc1 (vref vcm1) --------+---+-----+    |   |
 sc_cmfb #2: voutp, voutn -> cmc2 (vref vcm) --------------------+   |
 bias: iref (20 uA) -> vbn vbc vbp vcmi vcm1 vbref1 vbref2 vff ------+
 clkdrv: phi1, phi2 (bench) -> p1e p1d p2 and complements

 ncff_ota: telescopic NMOS pair (cascoded) -> o1 (C1 = 2.5 pF to vdd, S6 reset in p1)
           -> PMOS common source -> outputs, NMOS loads on cmc2
           feedforward NMOS pair on the outputs, gates level-shifted from the inputs
           (0.5 pF, refreshed to vff in p1); off dummies neutralise its Cgd
```

Cells, one SPICE subcircuit a file in `spice/`: `ncff_ota`, `sc_cmfb` (used twice),
`bias`, `tgate` (sized per position), `clkdrv`, `caparray` (12 cap_mim_m3_1 units,
common centroid); `spice/gainstage.spice` wires them.

## Results

Every figure below comes from the schematic (hand-written SPICE with junction areas and
estimated wire loads; no layout is drawn yet), in the run `signoff run
signoff/gainstage.toml` at the five corners of the specification's lock (tt; ss 1.62 V
at 0 and 110 C; ff 1.98 V at 0 and 110 C); the worst corner is named.

| row | limit | worst figure (schematic) | corner |
|---|---|---|---|
| function at typical: worst output error of 12 samples | <= 5 mV | 0.37 mV | tt |
| function at every corner | <= 5 mV | 0.83 mV | ss_hot |
| settling of the 1 V step (0 -> +-1 V) to 1 mV | <= 40 ns | 21.0 ns | ss_cold |
| gain error | <= 0.4 % | 0.075 % | ss_hot |
| phase margin, differential | >= 55 deg | 72.4 deg | ss_cold |
| phase margin, common mode (each loop with a 0 dB crossing) | >= 50 deg | 86.9 deg | ff_cold |
| integrated output noise (estimate: .noise plus kT/C) | <= 400 uV | 394 uV | ff_hot |
| PSRR at 1 MHz, worst of 30 mismatch samples | >= 40 dB | 43.9 dB | ss_hot |
| input-referred offset sigma, 30 mismatch samples | <= 3 mV | 2.37 mV | ff_hot |
| supply current | <= 3 mA | 0.93 mA | tt |
| model against transistors, settling | <= 15 % | not built | |
| stretch: settling in 30 ns | <= 30 ns | 21.0 ns | ss_cold |
| stretch: settling with 2 pF loads | <= 40 ns | 28.5 ns | ss_hot |

The project's own rows (OTA signs, zero placement, output pole, unity-gain frequency,
feedforward saturation at a 0.3 V output, switch resistances, clock margins) are in
`signoff/gainstage.toml`; those not met yet, and every part of the specification not
built yet (model, layout, extraction, load sweep, datasheet, planted faults), are listed
with their figures and reasons in `signoff/pending`.

## Set-up

Needs ngspice 45, tclsh with tcltest, GNU make, the SKY130 kit (sky130A) under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool; `make sim` and
`make corners-extra` also need Python 3.11 or later (tomllib, standard library only).
Two commands:

```
sudo apt-get install -y make tcl
export PDK_ROOT=/path/to/the/folder/holding/sky130A
```

## Use

```
make sim                                  # the stage bench at tt, 27 C, 1.8 V
make sim CORNER=ss TEMP=0 VDD=1.62        # any corner (tt ss ff sf fs), temperature, supply
make sim BENCH=noise CORNER=sf TEMP=110 VDD=1.98 RC=nom   # any bench, passives low/nom/high
make corners-extra                        # block benches at 22 crossings -> docs/corners-extra.md
make test                                 # measurement tests, signoff run, pending list
```

`make sim` runs one `[[bench]]` of `signoff/gainstage.toml` (default `stage`) in plain
ngspice at one condition within the specification's ranges (0-110 C, 1.62-1.98 V; `RC`
defaults to the process's own passives: tt, sf, fs nom, ss high, ff low), assembling the
deck as `signoff` does, and prints each figure beside the limits of the rows that judge it;
for the stage bench that is `err_mv`, the worst error of 12 samples against twice the
input. A bench that only a drawn block's own configuration holds (`cmfb`, in
`signoff/sc_cmfb.toml`) runs with that configuration's cells and rows. Each run has its
folder `build/sim/BENCH_CORNER_TEMP_VDD_RC/` (`_ext` appended with `EXTRACTED=1`, which
takes `build/extracted/ncff_ota.spice` and `sc_cmfb.spice`, from `signoff extract`, in
place of the schematics and fails if either is missing). `make corners-extra` runs the
stage, settle, noise, OTA, switch, clock-driver and CMFB benches at 22 crossings of the
specification's ranges (four ngspice runs at once) and rewrites `docs/corners-extra.md`.
`make test` runs the tcltest suite of the Tcl
measurements in `meas/` (`tests/`), then `signoff run` on every configuration in
`signoff/`, then prints `signoff/pending`. CI (`.ci/run`) calls `make test`.

## Sign-off

`signoff` (see `signoff help`) judges the project: its last line says the verdict, and
only `SIGNOFF PASS` is signed off. While rows or parts stand in `signoff/pending` the
verdict is `SIGNOFF OPEN`. A single bench can be run while designing with
`signoff sim signoff/gainstage.toml BENCH --corner CORNER`.

## Layout of the repository

- `spice/` cells and the stage; `benches/` plain ngspice decks (stage, settle, gain,
  loop, noise, psrr, offset, current; the OTA, switch and clock-driver block benches;
  shared sources in `clocked.inc` and the held-amplify fixtures in `held_p2.inc`)
- `meas/` Tcl measurements (raw-file reader, settling, gain, doublet) used by the
  benches' post scripts; `tests/` their tcltest suite, inputs in `tests/cases/`
- `signoff/` the configuration, the copy of the locked limits, the pending list
- `docs/review.md` the review table (each design-review finding and what answers it);
  `docs/failures.md` design failures met, with cause and fix
- `scripts/sim.py` one bench at one condition for `make sim`; `scripts/corners_extra.py`
  the crossings for `make corners-extra`, recorded in `docs/corners-extra.md`
