# Review table

The project's review table: each finding of the design review of the plan
(design-review.md, DR-1 to DR-13) and of the second review, with the test or run that
answers it. "signoff" runs are `signoff run signoff/gainstage.toml` (schematic, every
corner of the lock unless a row says otherwise); block benches can be run alone with
`signoff sim signoff/gainstage.toml BENCH --corner CORNER`.

| id | finding (short) | answered by | state |
|---|---|---|---|
| DR-1 | feedback sign: xp must drive the OTA's inverting input | spice/gainstage.spice wires xp to inn, xn to inp; benches/ota.sp prints a0_sign and ff_sign, rows ota_a0_sign and ota_ff_sign (min +1); function_tt on the stage bench | run at every corner |
| DR-2 | held-amplify benches without a DC path | benches/held_p2.inc: DC fixtures as steady-state laws through 1e12 H inductors (not the plan's 0.1-1 TOhm, which lose to leakage and gmin: docs/failures.md); held_p2.inc checks the operating point for the loop, noise and psrr decks (|vod| < 60 mV, both CMs within 0.1 V) and print no figure otherwise | run at every corner |
| DR-3 | feedforward Cgd in parallel with Cf | off dummies xmnn, xmnp in spice/ncff_ota.spice (two overlaps of half the device's width, drain and source on the opposite output); gain bench, row gain_error | run at every corner; the dummy's capacitance over the swing is not yet shown alone |
| DR-4 | settle on a 0.5 V move | benches/settle.sp measures the 0 -> +1 V and 0 -> -1 V steps, one settle_ns each | run at every corner |
| DR-5 | inconsistent start of the amplify phase | S6 in spice/ncff_ota.spice shorts o1p-o1n in p1; S5 holds the outputs until p2 | stage and settle benches; the model's zero state comes with the model (later, in the model work) |
| DR-6 | doublet budget | benches/ota.sp prints fz_mhz, fp2_mhz, fu_mhz, z_over_p2 and the closed-loop roots (or wn and zeta); rows ota_zero_placement (1.1-2), ota_fp2 (>= 30 MHz), ota_fu (>= 150 MHz); p2 and z come from a least-squares fit written in the deck, which has no test case of its own yet | run at every corner; zero placement and f_p2 missed at ss (signoff/pending); 1-2 pF load sweep later (sweep-load) |
| DR-7 | noise budget | benches/noise.sp: .noise of the held stage plus kT/C with the corner's MIM value and temperature, row noise | run at every corner; the top-plate parasitic is the plan's 0.2 pF bound, not measured |
| DR-8 | worst noise corner, sf/fs clock skew | ff_hot is in the lock; `make corners-extra` (scripts/corners_extra.py) runs the stage, settle, noise, OTA, switch and clock-driver benches at 22 crossings the lock does not hold (ss and ff with both supplies and both passive corners at 0 and 110 C, tt at 1.62 V, sf and fs) in plain ngspice; record docs/corners-extra.md | run (schematic); misses and refused runs are listed at the top of docs/corners-extra.md and in signoff/pending (corners-extra) |
| DR-9 | A0 too low uncascoded | telescopic first stage in spice/ncff_ota.spice; a0_db from benches/ota.sp, gain_error row | run at every corner |
| DR-10 | switches weak at ss_cold | benches/tgate_ron.sp, Ron against level per position at the stage's sizes; rows ron_s1, ron_s4_mid; vcmi about 1.0 V from bias | run at every corner |
| DR-11 | feedforward pair in triode at 0.3 V | level-shift capacitors refreshed to vff in spice/ncff_ota.spice; ff_sat_margin_mv from benches/ota.sp with outp at 0.3 V, row ota_ff_saturated | run at every corner |
| DR-12 | settle or function passing on a dead stage | meas/settle.tcl refuses a flat trace, a wrong sign, a step off 1 V by more than 5 %, a step finished before the edge and too few samples; err needs exactly 12 edges; tests/settle.test and tests/measure.test hold these cases | `make test` |
| DR-13 | 2x load | stretch row settle_2x_load, printed | record of sweep-load later (pending: sweep-load) |

## Second review (cases from reading the plan)

| case | finding (short) | answered by | state |
|---|---|---|---|
| 1 | the binding rows are judged on the schematic stage; wiring capacitance of the drawn OTA (e.g. 3 fF from inn to outp, in parallel with Cf) would escape them | layout/ncff_ota.tcl and layout/sc_cmfb.tcl (`make layout`); signoff/gainstage.toml gives both cells their layout key, so every bench of the stage (noise and offset too) runs on their extracted netlists and fails if a layout is missing; the planted layout fault inn_over_outn (12 fF from inn to outn) must fail gain_error there; `make pex SIM=settle` runs one bench on the extracted core in plain ngspice | signoff run signoff/gainstage.toml (the first extraction showed a 4.8 mV input offset from the clock tracks, mended in the layout: docs/failures.md) |

## Review of the first landed stage (LR-1 to LR-8)

Figures are from the schematic in plain ngspice (`make sim BENCH=... CORNER=... TEMP=...
VDD=...`) unless a row says otherwise; the signoff rows run at the lock's five corners.

| id | finding (short) | answered by | state |
|---|---|---|---|
| LR-1 | sf, 0 C, 1.62 V: err_mv 42 mV, top plates not settled when S3 opens | S3 a full tgate (NMOS for the kicked-down side, PMOS near vcmi; 50/75 um since Cs = Cf = 1.25 pF); vcmi from three mirror units into a 2.6 um diode (3x the gm, so it recovers inside the phase); the stage bench prints residue_mv, the top plates' differential residue 0.5 ns before S3 opens, row residue (0.25 mV) at every lock corner; function row at every corner | `make sim CORNER=sf TEMP=0 VDD=1.62` (schematic): err_mv 2.1 mV (limit 5), residue 0.58 mV there (0.15 mV at 0.75 pF; the row's 0.25 mV is judged at the lock corners, 0.05 mV worst at ss_cold); the first cut read err_mv 42 mV, residue 9.6 mV |
| LR-2 | SC CMFB switches in the dead band, slow CM start-up | sc_cmfb switches 12/12 um tgates, row cmfb_ron_cr (Ron Cr <= 5 ns over 0.4-1.3 V, benches/tgate_ron.sp); injection dummies on ctl; offset bench prints cm_out_mv and cm_o1_mv at period 8, rows startup_cm_out and startup_cm_o1 (+-10 mV) at every corner; sc_cmfb's own block bench (benches/cmfb.sp, signoff/sc_cmfb.toml) | Ron Cr 4.2 ns at ss_cold (met); the start-up rows and the cell's own cmfb_law row miss (signoff/pending, with figures and three attempts) |
| LR-3 | settle figure from a short step or refused on a kick | meas/settle.tcl and measure.tcl settle: the step is taken from the reset level (3 ns before the edge, --reset) and the final value must lie within 0.5 % of twice the input sampled at the phi1 edge (--inp --inn --p1); benches/settle.sp warms up 10 periods and exits 1 unless both common modes moved < 3 mV over the last one; tcltest cases measure-1.13 to 1.19 (tests/cases/final.raw: a 2 % short step fails, a kicked step is measured from the reset level, 28.01 ns) | `make test`; settle at fs 0 C 1.62 V now measured (21.4 and 22.4 ns) |
| LR-4 | hand-off race to the next stage | clkdrv delays the fall of p2 (starved inverter, L 0.8 um) behind a next stage's p1e; benches/clkdrv.sp clocks a second clkdrv as the next stage and prints handoff_margin_ns, row handoff_margin (>= 0.3 ns) at every corner; every clocked bench (benches/next_stage.inc) loads the outputs with the next stage's sampler (S1-size switch, {cload}, S3-size top-plate switch on its own clkdrv) and err_mv and gain read what it holds at its p1e edge | margin 0.46 ns at ff_cold to 1.02 ns at ss_hot, with the bench's loads taken from the switch widths (make sim BENCH=clkdrv) |
| LR-5 | output CMFB actuator lost on mismatch | vbref2 from a 2/5-scale replica of a whole output branch (common source, feedforward device, load); vff replica at full size (10 fingers); vcm1 replica at five fingers; row cm_mismatch: output CM within 30 mV of vcm at period 8 on each of 30 samples at ss_cold and ss_hot (offset bench) | held-amplify output CM within 3 mV of vcm at the corners and sf/fs 0 C (was -107 to +7 mV); psrr's 150 mismatch samples all hold their operating point; cm_mismatch misses on 4 of 60 samples (signoff/pending) |
| LR-6 | headroom of the telescopic stack at ss_cold | mirror units w=8 l=1 (tail Vdsat 0.13 V); vbc up 90 mV (w=0.42 l=1.2 diode); vcmi at 0.98-1.04 V: tail, pair and cascode each keep 80-140 mV above Vdsat at ss and sf, 0 C, 1.62 V (held operating point, device Vds - Vdsat) | rows sat_tail, sat_pair, sat_ncas, sat_pcas, sat_pload, sat_cs_top (output at 1.3 V), sat_nload_bottom (output at 0.3 V) and ota_ff_saturated from benches/ota.sp at ss_cold, in signoff/ota_schematic.toml (device probes need the schematic: extraction renumbers devices); the OTA bench prints them at every crossing of docs/corners-extra.md |
| LR-7 | noise margin at the crossings | C1 4.2 pF (from 2.5) and Cs = Cf = 1.25 pF (from 0.75) with S1 and S3 scaled | docs/corners-extra.md (schematic): 341 uV at the worst crossing (ss, 110 C, 1.98 V, low MIM), every crossing under 360 uV; row noise at the lock corners on the extracted core in signoff/gainstage.toml |
| LR-8 | a good stage read "not measured" | as_printed lists err_mv and residue_mv (stage) and vos_mv, cm_out_mv, cm_o1_mv (offset) | signoff run |

