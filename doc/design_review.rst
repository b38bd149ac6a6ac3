Design review table
===================

Each finding of the design reviews, its severity, the fix (or the reason for none) and the
test or run that covers it. The findings come from four readings: DR-1 to DR-13, the review
of the plan before any circuit (design-review.md, beside the specification); case 1 of the
second review, from reading the plan again; LR-1 to LR-8, the review of the first landed
stage (schematic, every block as transistors); XR-1 to XR-4, the review of the stage with
ncff_ota and sc_cmfb drawn and extracted; YR-1 to YR-4, the review of the repaired CM loop,
the model and the load sweep; ZR-1 to ZR-4, the review of the scaled output branch, the
loaded OTA bench and the model. DL-1 to DL-6 are this project's own, found on the runs
with the rest of the stage drawn (capacitor array, switches, clock driver).

Severity:

- **high**: a binding row fails, or is judged on a wrong figure (a meaningless operating
  point, a wrong step, a netlist that leaves out what the row is about);
- **medium**: a margin, a stretch row or a project row (a design target beside the locked
  rows) fails or is missing;
- **low**: a record or documentation is wrong or missing.

Runs named below:

- *signoff run*: ``signoff run signoff/gainstage.toml`` at the five corners of the lock,
  with ncff_ota and sc_cmfb extracted from their layouts and the other cells from their
  schematics; the OTA's design rows run on its schematic in ``signoff/ota_schematic.toml``,
  the CMFB cell's row on its extracted netlist in ``signoff/sc_cmfb.toml``.
- *make sim*: one bench at one condition through ``signoff sim`` on a one-corner
  configuration (schematic); *make corners-extra*: the same at 22 crossings of the
  specification's ranges, recorded in ``doc/corners-extra.md``.
- *make test*: the tcltest suite of ``meas/`` (``tests/``), then signoff run on every
  configuration.

A fix or covering run still to come reads **open**, with what the finding needs.

.. list-table::
   :header-rows: 1
   :widths: 7 27 8 31 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - p2, typical: the stage latches to the rails; the first diagram wired the top plate
       xp to the OTA's non-inverting input while Cf returns voutp to xp (loop gain +beta A0).
     - high
     - xp wired to inn and xn to inp in ``spice/gainstage.spice``; ``benches/ota.sp``
       prints the sign of A0 and of the feedforward gain.
     - Rows ota_a0_sign and ota_ff_sign (min +1, ``signoff/ota_schematic.toml``) and
       function_tt (stage bench); signoff run, every lock corner.
   * - DR-2
     - Loop, noise and psrr benches, any corner: figures from a meaningless operating point
       (with the switches held in p2 the top plates, cmc1 and cmc2 have no DC path).
     - high
     - ``benches/held_p2.inc``: DC fixtures as steady-state laws through 1e12 H inductors
       (not the plan's 0.1-1 TOhm, which lose to leakage and gmin: ``doc/failures.md``);
       it checks the operating point for the loop, noise and psrr decks (\|vod\| < 60 mV,
       both common modes within 0.1 V) and no figure is printed otherwise.
     - Loop, noise and psrr benches (rows pm_diff, pm_cm, noise, psrr); signoff run, every
       lock corner.
   * - DR-3
     - Gain and stage rows, typical: gain 0.5-1.4 % low; each feedforward device's Cgd lies
       in parallel with Cf.
     - high
     - Off dummies xmnn and xmnp in ``spice/ncff_ota.spice`` (two overlaps of half the
       device's width, drain and source on the opposite output).
     - Row gain_error (gain bench); signoff run, every lock corner. The dummy's capacitance
       over the swing is not shown alone.
   * - DR-4
     - Settle row measured on a 0.5 V move: the output is reset every p1, so the OTA moved
       0 to +-0.5 V only.
     - high
     - ``benches/settle.sp`` measures the steps the stage makes, 0 to +1 V and 0 to -1 V,
       one settle_ns each.
     - Row settle; signoff run, every lock corner.
   * - DR-5
     - Settle at ss_hot: 0.7-3 mV left at 36 ns; the first-stage outputs kept the previous
       sample while the outputs were reset.
     - high
     - S6 in ``spice/ncff_ota.spice`` shorts o1p-o1n in p1; S5 holds the outputs until p2.
     - Stage and settle benches (rows function, settle); signoff run, every lock corner.
       The model starts each amplify phase from the same zero state (``model/gainstage.sv``;
       tcltest case of the zero start in ``tests/model.test``).
   * - DR-6
     - Settle at ss_hot: 40-47 ns; the budget treated (p2, z) as a doublet far below the
       main pole.
     - high
     - Budget from the exact closed-loop quadratic; ``benches/ota.sp`` prints fz_mhz,
       fp2_mhz, fu_mhz, z_over_p2 and the closed-loop roots (or wn and zeta). p2 and z
       come from a least-squares fit written in the deck, which has no test case of its
       own.
     - Rows ota_zero_placement (1.1-2), ota_fp2 (>= 30 MHz), ota_fu (>= 150 MHz); signoff
       run of ``signoff/ota_schematic.toml``, every lock corner. f_p2 misses at ss and tt
       (``signoff/pending``). At the stage's own load the model bench's rows model_zero_above_p2
       and model_zero_near_p2 judge it (XR-3); 0.5-5 pF is XR-2's load sweep.
   * - DR-7
     - Noise at 110 C: about 420 uV; the budget left out the output-node devices, the
       switches and the top-plate parasitic.
     - high
     - ``benches/noise.sp``: .noise of the held stage plus kT/C with the corner's MIM value
       and temperature; C1 and Cs = Cf raised (LR-7).
     - Row noise; signoff run, every lock corner. The top-plate parasitic is the plan's
       0.2 pF bound, not measured.
   * - DR-8
     - The worst noise case never simulated: the lock paired 110 C with high MIM values
       only; sf and fs clock skew were in no corner.
     - high
     - Fifth lock corner ff_hot (ff, 1.98 V, 110 C, low R and C); ``make corners-extra``
       runs the stage, settle, noise, OTA, switch, clock-driver and CMFB benches at 22
       crossings that the lock does not hold.
     - make corners-extra, record ``doc/corners-extra.md`` (schematic): misses and refused
       runs at its top and in ``signoff/pending`` (corners-extra).
   * - DR-9
     - Gain row, every corner: A0 about 45-52 dB from an uncascoded long-L first stage.
     - high
     - Telescopic (cascoded) first stage in ``spice/ncff_ota.spice``, PMOS common-source
       second stage.
     - Row gain_error; signoff run, every lock corner. a0_db printed by ``benches/ota.sp``
       (no row).
   * - DR-10
     - Function and settle at ss_cold, 1.62 V: the switches are 4-10 times weaker at 0.8 V.
     - high
     - ``benches/tgate_ron.sp``: Ron against the passed level for each position at the
       stage's sizes; each switch sized for its own level; vcmi about 1.0 V from bias.
     - Rows ron_s1 and ron_s4_mid; signoff run, every lock corner.
   * - DR-11
     - Gain and settle at full scale: the feedforward pair in triode with the output at
       0.3 V.
     - high
     - Feedforward gates fed through level-shift capacitors refreshed to vff in p1
       (``spice/ncff_ota.spice``).
     - Row ota_ff_saturated (ff_sat_margin_mv from ``benches/ota.sp`` with outp at 0.3 V);
       signoff run of ``signoff/ota_schematic.toml``, every lock corner.
   * - DR-12
     - Settle or function row passing on a dead stage: a trace that never leaves the band
       gives 0 ns; no check of step size or sign; too few samples still give a number.
     - high
     - ``meas/settle.tcl`` refuses a flat trace, a wrong sign, a step off its size (now
       0.5 % of twice the sampled input, LR-3), a step finished before the edge and too few
       samples; err needs exactly 12 edges.
     - ``tests/settle.test`` and ``tests/measure.test``; make test.
   * - DR-13
     - Stretch row settle_2x_load at ss_hot: about 36 ns linear plus slew; C_Leff grows to
       2.6 pF while z stays.
     - medium
     - None in the circuit: a stretch row, printed, gating nothing; where the load breaks
       40 ns is XR-2's load sweep: 1.5 pF at ss_hot (``doc/sweep-load.md``).
     - Row settle_2x_load; signoff run, every lock corner.
   * - Case 1 (second review)
     - The binding rows were judged on the schematic stage: wiring capacitance of the drawn
       OTA (for example 3 fF from inn to outp, in parallel with Cf) would escape them.
     - high
     - ``layout/ncff_ota.tcl`` and ``layout/sc_cmfb.tcl`` (``make layout``);
       ``signoff/gainstage.toml`` gives both cells their layout key, so every bench of the
       stage runs on their extracted netlists and fails if a layout is missing; the planted
       layout fault inn_over_outn (12 fF from inn to outn) failed gain_error until the
       output branch was scaled (YR-1), after which its plate brought gain_error to 0.34 %
       only (limit 0.4 %); the layout fault is now inputs_swapped (the OTA's input labels
       exchanged), which must fail function.
     - signoff run (extracted core), with the layout fault. The first extraction
       showed a 4.8 mV input offset from the clock tracks, mended in the layout
       (``doc/failures.md``). ``make pex SIM=settle`` runs one bench on the extracted core.
   * - LR-1
     - sf, 0 C, 1.62 V: err_mv 42 mV, gain error 3.7 %; S3 (PMOS only) sat in its dead band
       and the top plates were not settled when it opened; vcmi recovered with tau about
       20 ns.
     - high
     - S3 a full tgate (NMOS for the kicked-down side, PMOS near vcmi; 50/75 um for
       Cs = Cf = 1.25 pF); vcmi from three mirror units into a 2.6 um diode (three times
       the gm, so it recovers inside the phase); the stage bench prints residue_mv, the top
       plates' differential residue 0.5 ns before S3 opens.
     - Rows residue (0.25 mV) and function; signoff run, every lock corner (0.05 mV worst
       residue, ss_cold). ``make sim CORNER=sf TEMP=0 VDD=1.62`` (schematic): err_mv
       2.061 mV (limit 5), residue 0.581 mV there before the XR-1 repair, 1.57 mV and
       0.554 mV in ``doc/corners-extra.md`` after it (the residue row is judged at the lock
       corners: 0.044 mV worst now, ss_cold); the first cut read 42 mV and 9.6 mV. vcmi
       now from six units into a 5.2 um diode (start-up, XR-1).
   * - LR-2
     - ss_cold: output common mode 1.2 V at 0.55 us, still 20 mV high after 17 periods;
       at sf and fs cold it collapsed to 0-0.3 V for 200-400 ns after the supply ramp;
       sc_cmfb's minimum tgates sat in the dead band.
     - high
     - sc_cmfb switches as tgates sized for Ron Cr (now 16/16 um on Cr 300 fF); injection
       dummies on ctl; the offset bench prints cm_out_mv at period 8; sc_cmfb's own block
       bench ``benches/cmfb.sp``. Since XR-1 the one sc_cmfb senses the outputs and the
       first stage has no CMFB of its own (row startup_cm_o1 went with it).
     - Row cmfb_ron_cr (Ron Cr <= 5 ns over 0.4-1.3 V, ``benches/tgate_ron.sp``): met,
       4.7 ns at ss_cold. Row startup_cm_out (+-10 mV, every lock corner): met, -2.5 to
       +7.9 mV (signoff run). The cell's own row cmfb_law (``signoff/sc_cmfb.toml``)
       misses, 20.0 mV at ff_hot: ``signoff/pending``, with figures and attempts.
   * - LR-3
     - ss_cold settle: the +1 V step ended at 0.979 V (the common source in triode) and
       21.0 ns was printed; fs_cold refused on a -0.1 V kick at the edge.
     - high
     - ``meas/settle.tcl`` and ``measure.tcl settle``: the step is taken from the reset
       level 3 ns before the edge (--reset), and its final value must lie within 0.5 % of
       twice the input sampled at the phi1 edge; ``benches/settle.sp`` warms up 10 periods
       and exits 1 unless both common modes moved less than 3 mV over the last one.
     - tcltest cases measure-1.13 to 1.19 (``tests/cases/final.raw``: a 2 % short step
       fails, a kicked step is measured from the reset level, 28.01 ns); make test.
       Settle at fs, 0 C, 1.62 V now measured (21.4 and 22.4 ns).
   * - LR-4
     - Stage bench with a next stage clocked from phi2, ss_cold: the output moved 16-17 mV
       before the next stage's S3 opened (a race of about 0.1 ns).
     - high
     - clkdrv delays the fall of p2 (starved inverter, L 0.8 um) behind a next stage's
       p1e; ``benches/clkdrv.sp`` clocks a second clkdrv as the next stage and prints
       handoff_margin_ns; every clocked bench loads the outputs with the next stage's
       sampler (``benches/next_stage.inc``), and err_mv and gain read what it holds at its
       p1e edge.
     - Row handoff_margin (>= 0.3 ns); signoff run, every lock corner. ``make sim
       BENCH=clkdrv``: 0.46 ns at ff_cold to 1.02 ns at ss_hot, with the bench's loads from
       the switch widths. The planted fault p2_delay_minimum (``signoff/gainstage.toml``)
       aims at this row.
   * - LR-5
     - Held amplify, linearised mismatch: the NMOS load carried 73.5 uA, not 100, with
       sigma about 24 uA; the output CMFB lost its only actuator at about 3 sigma.
     - medium
     - First: vbref2 from a 2/5-scale replica of a whole output branch, vff replica at full
       size (10 fingers), vcm1 replica at five fingers. Now (XR-1): the output CM loop acts
       through the common source, whose 4.4 mS takes up any branch current error; the vff
       replica stays.
     - Row cm_mismatch (output CM within 30 mV of vcm at period 8 on each of 30 samples at
       ss_cold and ss_hot, offset bench): met since XR-1's fix, 13.4 mV worst of 60 samples
       (signoff run); there the common source, not the NMOS load, absorbs the replicas'
       mismatch, and the branch replica (vbref2) and vcm1 are gone. The psrr run's 150
       mismatch samples all hold their operating point.
   * - LR-6
     - ss_cold: input pair Vds about 0.105 V against Vdsat about 0.13 V; vbc left the pair
       at the edge of triode.
     - medium
     - Mirror units w=8 l=1 (tail Vdsat 0.13 V); vbc up 90 mV (w=0.42 l=1.2 diode); vcmi
       at 0.98-1.04 V: tail, pair and cascode each keep 80-140 mV above Vdsat at ss and sf,
       0 C, 1.62 V (held operating point).
     - Rows sat_tail, sat_pair, sat_ncas, sat_pcas, sat_pload, sat_cs_top (output at
       1.3 V), sat_nload_bottom (output at 0.3 V) and ota_ff_saturated at ss_cold, in
       ``signoff/ota_schematic.toml`` (schematic: extraction renumbers devices); the OTA
       bench prints them at every crossing of ``doc/corners-extra.md``.
   * - LR-7
     - Noise 394 uV at ff_hot (limit 400); 403-414 uV at sf and fs at 110 C, 1.98 V and at
       ss, 110 C, low MIM.
     - high
     - C1 4.2 pF (from 2.5; 4.35 pF since XR-1) and Cs = Cf = 1.25 pF (from 0.75), with
       S1 and S3 scaled.
     - ``doc/corners-extra.md`` (schematic, d41d1ca): 333 uV at the worst crossing (ss,
       110 C, 1.62 V, low MIM), every crossing under 360 uV; row noise on the extracted
       core, signoff run, every lock corner: 317 uV worst (ff_hot).
   * - LR-8
     - fs, 0 C, 1.62 V: function rows "not measured: err_mv 0.142 seems not to be printed
       in mV" (signoff's unit-prefix guard on a figure far below its limit).
     - medium
     - as_printed lists err_mv and residue_mv (stage) and vos_mv, cm_out_mv and cm_o1_mv
       (offset) in ``signoff/gainstage.toml``.
     - signoff run; make sim and make corners-extra run through ``signoff sim`` with the
       same configuration.
   * - XR-1
     - Stage bench, every corner: the output CM 0.5 ns before phi2 falls (what the next
       stage samples) is 45-61 mV above vcm (18-38 mV at ss), while the rows read it at the
       end of p1. Loop bench: the output CMFB loop (cmc2) has no 0 dB crossing at any lock
       corner, so pm_cm never judges it; a Tian probe at cmc2 gives -7.6 to -10.3 dB, flat
       to 10 MHz. PSRR at ss_hot, sample 22: the supply moves the output CM by 0.66 V/V.
     - high
     - The sensed output CM (cmc2, one ``sc_cmfb``) also drives the first-stage loads, through
       a sense device (a bias unit, so vbn is its replica and the CM law's reference) into
       their mirror diode (``xmg``, ``xmd`` in ``spice/ncff_ota.spice``): the common source
       acts on the output CM in p2; the first stage's own SC CMFB and its bias replicas go.
       The NMOS loads stay on cmc2, which keeps the loop stable in p1. Transfer on p1e;
       dummies resized for the vbn level; Cc 150 fF, Cr 300 fF; vcmi leg doubled for the
       start-up; cmc2 drawn up the OTA's axis. A split of the loads on a passive sense
       would close positive feedback (``doc/failures.md``).
     - Rows cm_handoff (``meas/measure.tcl cm``, tcltest cases in ``tests/cm.test``):
       1.5-5.2 mV (ff_hot); cm_loop_gain 23.6-25.6 dB (ff_hot lowest), pm_cm 87.5-90.4
       deg; startup_cm_out -2.5 to +7.9 mV and cm_mismatch 13.4 mV worst of 60 samples,
       both met now; psrr 49.7 dB worst (ss_hot sample 20). Signoff run on the extracted
       core at the five lock corners (clean-clone ``.ci/run``); ``make corners-extra``:
       cm_handoff at most 6.6 mV at the 22 crossings (schematic).
   * - XR-2
     - ``signoff sim signoff/gainstage.toml settle --corner ss_hot --at cload=2.5e-12``
       (a same-size next stage): 46.2 / 47.9 ns; 1 pF 28.6 ns, 2 pF 44.5 ns, 2.5 pF
       47.9 ns, the overshoot growing from 5.3 to 10.2 %.
     - medium
     - ``make sweep-load`` (``scripts/sweep_load.tcl``): the model bench (transistors and
       model) on the extracted core at 0.5-5 pF and the five lock corners; the datasheet
       states the largest load that keeps 40 ns at every corner. The 2x stretch row stays
       printed (46.2 ns at ss_hot, missed).
     - ``doc/sweep-load.md`` (run at 7a40e7d, extracted core): 40 ns holds at every corner
       up to 1 pF and breaks at 1.5 pF at ss_hot (41.6 ns); no run refused.
   * - XR-3
     - The loop crosses at 64.9 MHz at ss_hot while the OTA block bench predicts 97 MHz
       (schematic) and 82.6 MHz (extracted); a linear model from the block figures settles
       in 23.7 ns against the transistors' 28.6 ns, 17 % fast before any slew.
     - high
     - The model bench (``model/bench.tcl``, command bench ``model``) fits A0, f_p1, f_p2
       and f_z to the stage's own held-amplify loop on the extracted core (Tian, 1 kHz-300
       MHz), beta from an AC run of the real network, the slew rates and edge delay from a
       transient of the settle circuit, then runs ``model/gainstage.sv`` in Icarus and
       measures both with ``meas/measure.tcl settle``. Its zero placement is a row of its
       own (DR-6). The model's form clamps only the output: it overshoots more than the
       transistors at tt, and its two steps settle alike (``doc/failures.md``).
     - Row model_settle: 3.3-14.0 % (tt the worst), signoff run, every lock corner; tcltest
       cases of the model with known answers (``tests/model.test``); the planted fault
       c1_doubled (C1 at twice its area) fails model_zero_above_p2. model_zero_near_p2
       misses (2.38-2.60 at tt and ss) and stands on ``signoff/pending``.
   * - XR-4
     - OTA bench, tt, 110 C, 1.62 V: 41 dB near 1 GHz and no f_u; the balanced drive's
       common mode reads +20 to +60 dB, jumping from point to point (an ill-conditioned AC
       matrix from the 1e12 H fixtures and 1 F couplers, not a resonance).
     - high
     - ``.option pivrel=0.1`` in ``benches/held_p2.inc`` and ``benches/ota_held.inc`` (the
       default sparse solver, which .noise needs). Every held-amplify deck (loop, noise,
       psrr) and both OTA benches drive the OTA inputs balanced and fail when the output CM
       comes within 40 dB of the DM; on a mismatch sample the held decks check 1 kHz-10 MHz
       only, since mismatch itself brings the CM to 33 dB under the DM near 1 GHz
       (``doc/failures.md``).
     - ``make sim BENCH=ota CORNER=tt TEMP=110 VDD=1.62`` (schematic): CM at most -110.8 dB
       from the DM, A0 79.6 dB, f_u 210 MHz, f_p2 23.7 MHz (misses its 30 MHz:
       ``signoff/pending``, ota_fp2); nominal held decks -55 to -62 dB at the lock corners;
       psrr's 150 mismatch samples all pass the check (signoff run).
   * - YR-1
     - Settle bench at ss_hot, 1 pF: overshoot 35 / 52 mV, then an undershoot of -0.50 /
       -0.65 mV at 36 ns; 29.7 ns is the first entry into the band and 0.35 mV more would
       make it 36 ns. 1.5 pF 41.6 ns, 2 pF 45.2 / 46.2 ns: the NCFF doublet weakly damped
       (f_p2 10.6 MHz, f_z 27.6 MHz on the stage's loop at ss_hot), with 1.17 of 3 mA used.
     - high
     - The output branch (common source, feedforward pair, its dummies, the level shift)
       at 1.5 times the first cut; C1 3.3 pF and a sixth tail unit place the zero on the
       stage's loop (z/p2 1.44-2.32). Twice the first cut met every settling target but
       left the model 16 % off at ff (``doc/failures.md``). New row settle_1p5pf (the
       settle bench at 1.5 pF, 40 ns, every corner, gating). The settle measure prints each
       step's overshoot and the largest turn after its first entry into the band
       (``settle::excursions``, tcltest cases); the datasheet lists both. The noise bench
       takes the top-plate parasitic from the stage's own beta (0.30 pF at ff_hot).
       model_zero_near_p2 misses at ss and tt (2.11-2.32) and stays pending with its
       attempts.
     - Signoff run on a clean clone (extracted core): settle 14.8-24.2 ns (ss_cold), row
       settle_1p5pf 16.0-27.8 ns, the doubled-load stretch row met (33.4 ns at ss_hot),
       settle_30ns met (24.2 ns); current 1.40 mA at tt; noise 319 uV (ff_hot); every
       binding row met. Read on the settle runs' waveforms (datasheet, "Settling, step by
       step"): at 1 pF the largest turn after the first entry is 0.04-0.43 mV; at 1.5 pF
       it reaches 0.89 mV (ss_hot) and 0.94 mV (tt), so at 1.5 pF the settling time again
       sits next to a 1 mV undershoot; at 2 pF it has jumped past one (1.3-1.7 mV at tt
       and ss_hot).
   * - YR-2
     - Model at tt: 9.4 % overshoot against the transistors' 2.2-3.7 %; settle_err_pct
       14.0 % against 15 %; 8 of 40 load-sweep points over 15 %: the first stage integrates
       the whole error linearly while the pair steers its whole tail.
     - medium
     - Built as asked: A1 V_L tanh(e/V_L), V_L = I_tail/gm1 of the input pair found by
       connection in the extracted core (0.10-0.13 V), with tcltest cases, and the
       non-overlap gap's kick (kick, tkick from the transient). On the first cut it gave
       tt 3.3 %, ss_hot 0.5 % but ss_cold 16.3 %, ff_cold 19.8 %; on the scaled branch
       19-50 %: the lagging v1 exposes the fitted doublet's slow root. The first stage is
       linear again (V_L printed as vl_mv); the kick stays. The 5 % aim is not met
       (``signoff/pending``, model-target).
     - Row model_settle, signoff run on a clean clone: 2.5-13.2 % (ff_cold the worst);
       ``tests/model.test`` (the kick's known answer on a slow first stage); the tanh form's
       figures in ``doc/failures.md``; ``make sweep-load``: ``doc/sweep-load.md``.
   * - YR-3
     - signoff/pending's reason for ota_fp2 ("the pole is not the limit of the stage") is
       false: the OTA bench loads the OTA with an ideal cload + 0.67 pF and reads f_p2
       17.8 MHz at ss_hot where the stage's loop has 10.6 MHz.
     - medium
     - ``benches/ota_loaded.sp`` (schematic, ``signoff/ota_schematic.toml``) and
       ``benches/ota_ext.sp`` (extracted OTA, ``signoff/ncff_ota.toml``): A = T/beta of the
       stage held in p2, the OTA loaded by S4, Cf, S5, the CMFB's Cc, the next stage and
       the top plates, fitted by the model bench's NCFF fit (``measure.tcl ncff``, tcltest
       cases on a generated loop); ota_zero_placement, ota_fp2 and ota_fu read it.
       ``benches/ota.sp`` keeps the signs and saturation margins. The pending reasons
       rewritten.
     - At ss_hot f_p2 20.06 MHz (ota_loaded, schematic) against 20.06 MHz on the stage's
       loop (model bench, ``--schematic``), 18.90 against 18.84 extracted, on the doubled
       branch; signoff run on a clean clone (schematic, the scaled branch): f_p2 16.2 MHz
       at ss_hot, 17.8 ss_cold, 27.7 tt (pending), z/p2 1.43-2.17 (pending above 2),
       f_u 223-365 MHz; ``signoff/ncff_ota.toml`` (extracted): f_u 192-333 MHz.
   * - YR-4
     - Clean-clone ``.ci/run``: 1954 s; the offset bench's 155 transients of about 52 s
       each were 69 % of the sign-off's CPU.
     - low
     - Offset bench: reltol 1e-4 with the step left to the clock edges, 9 periods (vos read
       in periods 6-8), only the nodes read: 18.8 s a run at tt against 40.1 s; vos_mv
       within 0.005 mV of the old deck, cm_out_mv nearer the converged value
       (``doc/failures.md``).
     - Clean-clone ``.ci/run`` at bc86ced: green in 1729 s, while ``make sweep-load`` ran
       beside it on four of the eight cores; the gainstage configuration's spec check took
       1245 s there and 814 s in a clean-clone run with the machine to itself (spec 814 s,
       faults 389 s), against 1358 s before.
   * - ZR-1
     - The model agrees at 1 pF only where its trend crosses the transistors': 28.4 % at
       2.5 pF ss_cold, 35.0 % at ff_cold, and another trace shape (ss_cold, 1 pF:
       transistors -3.3, +15.3, +1.09 mV at 10, 15, 24 ns, the model +32.8, +8.0,
       +0.43 mV); A(s) fitted at vod = 0 while the tail lives about the settled +-1 V.
     - high
     - **Open.** ``benches/held_p2.inc`` takes a vod target (``vodt``, 0 unless a deck sets
       it after the include; its operating-point check reads ``|vod - vodt|``; off zero its
       conditioning check holds the CM 40 dB under the DM to 1 MHz and under the DM above).
       The model bench reads each step's final value, fits the held loop there as well
       (started from the zero point's nodes), prints those fits and the error table of both
       steps, transistors and model, at 10-30 ns. Tried and taken back (``doc/failures.md``,
       Model): the model's coefficients straight lines in vo between the three fits
       (111-132 % at ff at 1 pF); the slew read after S4's charge step; that slew with a
       tanh first stage; a jump of the output at the start of p2 from S4's and the next
       stage's charge sharing (ff_hot within 15 % only with ff_cold at 28-34 %); a tanh
       first stage at the bench's V_L, the +1 V settled point's fit, and both together,
       replayed on both circuits (C1 3.3 pF: tanh 1.5 % at ff_cold but 32.5 % at ss_cold;
       C1 4.1 pF with the repaired bias at 1 pF: tanh 19.1-83.4 %, the settled
       point's fit 14.6-107 %). The transistors' traces show
       the first stage slewing at ff_cold (the steps of twice full scale at 0.21-0.30 V/ns
       at 1 and 2.5 pF alike), the feedforward gates' common mode 25-35 mV low through the
       large part of the step, the OTA input 45-58 mV behind beta (2 vs - vod) at ss_cold
       (not S2: a PMOS in S2 moved it by a fifth), and at 2.5 pF the next stage's held
       charge starting the -1 V step 1 ns late. A small
       step on the loop held at +1 V decays in 3.4 ns where the transistors' tail takes
       about 7 ns: the tail comes from common-mode and bias states (o1 CM, cmc1, vbc, vbp)
       that the unequal output branches turn into differential error, and at ff_hot from
       the order of the steps (the first after idle is the slow one: the -1 V step's
       output is held back by the next stage's held charge while o1 runs ahead, so its
       slow tail is a third as large). A tanh first stage with the slew read 2 ns after
       the edge keeps the 1 pF row only with V_L doubled, which o1's traces do not
       support (1.1-1.2 V_L), and leaves 2.5 pF at 26-46 % at ss_cold. The model keeps
       the vod = 0 fit. Row ``model_settle_2p5pf`` (2.5 pF, every corner) on
       ``signoff/pending``, with model-target.
     - Clean-clone ``.ci/run`` at 4b090dc (extracted core, C1 3.3 pF): model_settle
       2.5-13.2 % at 1 pF (ff_cold the worst); model_settle_2p5pf tt 15.5, ss_hot 11.3,
       ss_cold 28.4, ff_cold 35.0, ff_hot 10.4 % (pending); with C1 4.1 pF and the
       repaired bias (``signoff sim``) 1 pF: tt 2.9, ss_hot 11.7, ss_cold 2.9, ff_cold
       13.3, ff_hot 28.7 %; 2.5 pF: 8.9, 30.7, 40.6, 14.3, 11.7 %. The datasheet's plot
       ``doc/datasheet_model_2p5pf.png`` (model over transistors at the worst corner at
       2.5 pF); ``tests/model.test`` 5.1-7.3 (the fit at two generated operating points,
       the CM limit off zero, final values, the error table, the start nodes); the
       replays in ``doc/failures.md``; ``signoff sim signoff/gainstage.toml model`` at
       3aa1007 and on the repaired circuit, each run folder's files replayed with the three
       forms, the transient run again with the OTA's inner nodes written
       (``doc/failures.md``, Model, three more forms).
   * - ZR-2
     - C1 3.3 pF leaves z/p2 2.32 (ss_hot), 2.21 (ss_cold), 2.11 (tt) on the stage's loop; at
       1.5 pF the step turns back by +0.89 mV at 28 ns after entering the band (ss_hot), at
       2 pF it leaves it (+1.66 mV at 30 ns, 33.4 ns). C1 3.95 pF had met the window and was
       dropped because the model then missed by 46 % at ff_cold.
     - medium
     - **Open.** Placed for the circuit, C1 4.1 pF (with the repaired bias of ZR-3) puts
       z/p2 at 1.15 (ff_cold) to 1.90 (ss_hot) on the stage's held loop, extracted, and
       1.14-1.77 on the schematic; the largest turn after the first entry at 1.5 pF is
       0.39 mV; every other row of the stage is met. It moves the locked model_settle row
       to 28.7 % at ff_hot (the transistors' first step after idle 17.3 ns, the next 12.4;
       the model 12.3 / 12.1), and a row once met may not be missed, so C1 stays at 3.3 pF
       until the model follows the transistors at ff (ZR-1). New row excursion_1p5pf (the
       turn after the first entry at 1.5 pF at most 0.5 mV, every corner) on
       ``signoff/pending`` with model_zero_near_p2 and ota_zero_placement. The NCFF fit
       returns the lower pole as p1: near z = p2 it had returned them exchanged (f_p2
       0.12 MHz at ff_cold; tcltest model-3.5).
     - ``signoff sim`` of the settle, model, noise, current and loaded OTA benches at the
       five corners with C1 4.1 pF and the repaired bias (``doc/failures.md``, Bias and
       zero placement); clean-clone ``.ci/run`` at 4b090dc (C1 3.3 pF): z/p2 1.44-2.32 (pending), the
       turn after the first entry at 1.5 pF 0.06-0.94 mV (tt the worst; pending).
   * - ZR-3
     - Bias at ss, 0 C, 1.62 V: leg H's xph1 at Vsd 0.124 V against Vdsat 0.273 V, 18.0 of
       its 20 uA, vbc following vdd.
     - medium
     - **Open.** The bias bench (``benches/bias.sp``, the cell fed as in the stage, each
       MOSFET's |Vds| - |Vdsat|) and row bias_sat (the least margin at least 50 mV, every
       corner) show every self-cascode's lower device in triode too (-144 to -149 mV at
       ss_cold) and leg D's sink cascode (-261 mV); -298 mV at ss_hot. A repair (one PMOS a
       leg, unit w=48 l=1; vbp from a narrow PMOS diode with no sink cascode; vbc's diode
       w=0.5 l=1.2) meets the row (81.5 mV) and every other row of the stage, with the OTA's
       margins at ss_cold 103-136 mV, but moves the locked model_settle row to 16.9 % at
       ff_cold (15.7 % with vbc and vbp kept near today's): not in the netlist until the
       model follows the transistors at ff. bias_sat on ``signoff/pending``.
     - ``signoff sim signoff/gainstage.toml bias`` at the five corners, the cell as it
       stands: -155 (tt), -298 (ss_hot), -261 (ss_cold), -144 (ff_cold), -166 mV (ff_hot) in the
       clean-clone ``.ci/run`` at 4b090dc (pending); the repairs' figures in ``doc/failures.md`` (Bias and zero
       placement).
   * - ZR-4
     - ``benches/cmfb.sp``'s header said 3 ns before phi2 falls where the code reads 0.5 ns;
       ``model/bench.tcl`` wrote out the same Tian probe deck as
       ``benches/ota_loaded.inc``; ``benches/noise.sp`` repeated the beta fixture;
       ``doc/corners-extra.md`` was the first cut's.
     - low
     - The header and the cmfb_law row's words read 0.5 ns before phi2 starts to fall. The
       model bench's AC decks include ``benches/ota_loaded.inc`` (T, beta and the CM into
       ota_loaded.raw, renamed per point) and set vodt after it; the 1 F drive of the
       outputs is ``benches/beta_drive.inc``, included by ``ota_loaded.inc`` and
       ``noise.sp``. ``make corners-extra`` made again on the present circuit.
     - ss_cold (C1 3.3 pF): loop, noise and psrr (nominal and two samples) print the same
       figures before and after (vn_uv 274.69 uV, pm_diff 83.039 deg, psrr 65.826 dB);
       ``signoff sim signoff/ncff_ota.toml ota_ext --corner tt``: f_u 250.8 MHz;
       ``make corners-extra`` at 4b090dc: ``doc/corners-extra.md`` (22 crossings, schematic).
   * - DL-1
     - The settle bench's first step read 106-109 ns at every corner once S1 was drawn:
       its input changed 100 ns into the amplify phase, and the drawn S1 couples each
       input to each bottom plate by 26 fF (source and drain strips of 10 fingers side by
       side), so a 1 V differential change moved the output by -4.6 mV at tt for about
       10 ns.
     - high
     - In a pipeline the input changes where the previous stage resets, just after p1e
       (RR-1), and in the sampling phase; the settle bench's changes now come 1 ns after
       the phi2 edge (``benches/settle.inc``), the model bench's alike. The coupling is
       that of a 75 um switch and stays; the 1.5-bit mode's pipeline bench drives the stage
       from a stage clocked one phase earlier.
     - signoff run, every lock corner (settle, settle_1p5pf, settle_2x_load, model rows);
       ``doc/failures.md`` (Layout).
   * - DL-2
     - S1 and S4 drawn in 5 um fingers missed their Ron rows at ss_cold on the extracted
       cell (3955 and 2281 Ohm against 3600 and 2000): the kit's models are binned by
       finger width.
     - medium
     - Fingers of about 7.5 um (S1 10 x 7.5, S4 17 x 7.65, the 60 um devices 8 x 7.5):
       3283 and 1887 Ohm; S3 in 7 x 7.14 and 10 x 7.5 um (3820 Ohm, schematic 3944).
     - Rows ron_s1, ron_s4_mid (``signoff/stage_switches.toml``) and ron_s3
       (``signoff/top_switches.toml``) on the extracted cells at tt, ss_cold, ff_hot.
   * - DL-3
     - The drawn clock driver overlapped p1d and p2 by 0.14 ns at ss_cold: 4 fF of wiring
       on the starved node dl0 delayed p1d's fall by about 1.5 ns.
     - high
     - xdl0 at L = 0.8 um (was 1.3): non-overlap 0.77 ns, S3-before-S1 margin 0.67 ns and
       hand-off margin 0.59 ns at their worst corners on the extracted cell, its outputs
       loaded by the extracted switch cells (``benches/clkdrv.sp``).
     - Rows clk_nonoverlap, clk_margin, handoff_margin in ``signoff/clkdrv.toml`` (extracted
       cell, five lock corners) and ``signoff/gainstage.toml`` (the stage's bench);
       fault p2_delay_minimum redrawn with the cell.
   * - DL-4
     - The drawn array's top plates carry 58-60 fF against the 8 fF estimated, 36 fF of it
       from xp to xn (each metal-5 track over the other side's units); with it the 1.5 pF
       step's turn after the band's first entry grew to 1.13 mV (tt) and 1.12 mV (ss_hot),
       and its settling at ss_hot from 23.7 to 30.7 ns, where it leaves the band again.
     - medium
     - **Open.** A top-plate route that keeps each track over its own side's units, and the
       zero placed for the circuit (ZR-2), which waits on the model (ZR-1). Row
       excursion_1p5pf stays on ``signoff/pending``; settle_1p5pf (40 ns) is met.
     - ``signoff/caparray.toml`` (the array's parasitics printed, Cf/Cs row, planted fault
       csp_top_on_xn); signoff run of ``signoff/gainstage.toml`` with the array extracted.
   * - DL-5
     - Magic puts about 19 fF between the plates of each drawn MIM unit beside the device
       (18.7 fF on a lone generator unit), so the extracted Cs and Cf read 4.6 % above the
       schematic.
     - low
     - **Open** (a reading, not resolved): alike on every unit, so the ratio row holds
       (0.011-0.014 %); if it counts the MIM's capacitance twice, the noise bench's kT/C term
       on the extracted array is about 2 % low.
     - ``signoff/caparray.toml`` at tt, ss_hot, ff_cold; ``doc/failures.md`` (Layout).
   * - DL-6
     - S3 drawn as its own cell (top_switches) and extracted in the stage: the output CM at
       the hand-off read 25.3 mV at ff_cold and 19.6 mV at ff_hot (row cm_handoff, limit
       20 mV), a steady offset in every period, the top plates' CM 6 mV higher in p2; with
       S3 from its schematic 10.9 and 2.9 mV.
     - high
     - **Open.** The stage simulates S3 from its schematic; the drawn cell meets its own rows
       (``signoff/top_switches.toml``: DRC, LVS, ron_s3 3.82 kOhm at ss_cold). The cause in
       the extracted cell (21 fF from vcmi to each top plate, 2 fF from each clock) is not
       found; s3-in-stage on ``signoff/pending``.
     - Clean-clone ``.ci/run`` at 07ead1e (its stage spec check failed on cm_handoff; the run
       was stopped in its faults check), the stage bench's run at ff_cold read period by
       period.
