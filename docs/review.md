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
| DR-8 | worst noise corner, sf/fs clock skew | ff_hot is in the lock; `make corners-extra` (sf, fs, clock margin) | later, in the corners work (pending: corners-extra) |
| DR-9 | A0 too low uncascoded | telescopic first stage in spice/ncff_ota.spice; a0_db from benches/ota.sp, gain_error row | run at every corner |
| DR-10 | switches weak at ss_cold | benches/tgate_ron.sp, Ron against level per position at the stage's sizes; rows ron_s1, ron_s4_mid; vcmi about 1.0 V from bias | run at every corner |
| DR-11 | feedforward pair in triode at 0.3 V | level-shift capacitors refreshed to vff in spice/ncff_ota.spice; ff_sat_margin_mv from benches/ota.sp with outp at 0.3 V, row ota_ff_saturated | run at every corner |
| DR-12 | settle or function passing on a dead stage | meas/settle.tcl refuses a flat trace, a wrong sign, a step off 1 V by more than 5 %, a step finished before the edge and too few samples; err needs exactly 12 edges; tests/settle.test and tests/measure.test hold these cases | `make test` |
| DR-13 | 2x load | stretch row settle_2x_load, printed | record of sweep-load later (pending: sweep-load) |

## Second review (cases from reading the plan)

| case | finding (short) | answered by | state |
|---|---|---|---|
| 1 | the binding rows are judged on the schematic stage; wiring capacitance of the drawn OTA (e.g. 3 fF from inn to outp, in parallel with Cf) would escape them | the rule for the layout work: the stage, settle, gain, loop, psrr and current benches run with the extracted ncff_ota and sc_cmfb, and fail if either netlist is missing; noise and offset stay on the schematic | not built yet (no layout); on signoff/pending as extracted-core |
