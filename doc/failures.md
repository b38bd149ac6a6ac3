# Design failures met, with cause and fix

Each entry: what was seen, why, what was changed. Figures are from schematic
simulations (plain ngspice decks or `signoff sim`), at the corner named.

## Output common-mode loop (XR-1)

Figures from plain ngspice decks on the stage with the drawn OTA and CMFB extracted
(signoff's start-up settings), and from `signoff sim` where named.

**Output CM 45-61 mV above vcm where the next stage samples it, at every corner.** The
output CM loop acted only through the NMOS loads (1.1 mS) on an output node that the
feedforward pair holds low-impedance in p2 (through Cf, the top plates and the level
shift): loop gain -7.6 to -10.3 dB, so the charge the p1e edge puts on the feedforward
gates stayed in the output CM. Fix: the sensed CM (cmc2) also drives the first-stage
loads, through a sense device into their mirror diode (xmg, xmd in the OTA), so the common
source acts on it; the first stage's own SC CMFB goes. cm_loop_gain 23.4-25.4 dB.

**A passive SC sense cannot act on the first-stage loads directly.** Loads' gate up, o1
down, the common source's current up, the outputs up: the path from the loads' gate to
the output CM is non-inverting, and Cc gives the sense the same sign, so a split of the
loads on the sensed node (architecture.md section 1) closes positive feedback. Found by
tracing signs; the sense device and its diode give the inversion.

**First try: the output CM rang at about 60 MHz in p1 (0.55-0.98 V) and ended p2 90 mV
low at ss_hot.** The NMOS loads were moved to a fixed bias. In p1 the outputs are shorted
and the feedforward gates tied to vff, so the output CM node is high-impedance and the
two-stage loop has two low poles. Fix: the NMOS loads stay on cmc2, which keeps the node
low-impedance in p1 (the loop then settles inside p1 at every corner).

**The hand-off CM 38-43 mV low at tt with the loop's gain in place.** The two ctl-side
transfer switches' charge lands on cmc2 at the end of p1; with ctl held by the loop it
moves the output CM by Q/(2 Cc). The injection dummies, sized (24 um) for cmc1's 0.4 V level
in the old first-stage loop, over-cancelled at the vbn level (0.67-0.75 V): no dummies +65
mV, 12 um +14 mV, 24 um -38 mV at tt. Fix: dummies at 1.25 times the switches' width
(15 um for 12 um): -2 to +3 mV at tt, ss_cold, ff_hot; 20 um with the 16 um switches.

**Outputs railed to 0 V for 200-350 ns after the supply ramp, hand-off CM 19-25 mV at
period 6 (ss_cold).** During the ramp the outputs sit near vcm (charged from the vcm pin
through the PMOS switches), the sense device is on while the diode has little supply, so
the first-stage loads turn full on and o1 winds up to vdd; the input pair stays off until
vcmi has charged the top plates (60 uA into about 7 pF); the law then closes at
Cc/(Cc + Cr) a period. Fix: vcmi's leg at six units (120 uA) and Cr at 300 fF (transfer
switches 16 um for Ron Cr <= 5 ns): 3.5 mV at period 6, ss_cold.

**Output CM loop gain 21.8 dB at ff_hot once extracted (22.8-24.1 on the schematic).** The
cmc2 tracks in both channels added 72 fF to the sense node, 9 fF of it to cmc1 beside it.
Fix: cmc2 up the cell's axis in metal 3, over the rows (43 fF, the same distance from p
and n nets): 23.7 dB. Running it in one channel only also gave 22.8 dB, but put 6.2 fF from
cmc2 to inn and none to inp.

**ota_zero_placement missed at ss_cold (z/p2 2.02, limit 2)** after the change: the NMOS
loads now run at cmc2's vbn level, 5-35 mV under the old replica's, so the output branch
carries less current and its pole fell. Fix: C1 4.2 -> 4.35 pF (1.96). 4.5 pF gave 1.89 but
30.4 ns of settling at ss_hot, past the 30 ns stretch row.

**Held-amplify conditioning check failed on 7 of 30 psrr mismatch samples (ss_hot).** A
balanced drive's output CM came to -33 dB of the DM near 1 GHz: real mismatch
conversion above the CM loop's crossing, not an ill-conditioned solve (smooth in
frequency, -70 dB below 1 MHz). Fix: on mismatch samples the 40 dB check covers 1 kHz to
10 MHz, where the CM loop has gain; nominal runs keep the whole band to 10 GHz.

**Plain ngspice decks settled 10 ns slower than signoff's (38.3 against 28.6 ns at
ss_hot, same netlist).** signoff's start-up file sets ngbehavior=hsa, which the kit's
models need; hand-run decks must use the same start-up file.

**The noise bench lost its spectrum after the conditioning run.** An extra AC analysis
renumbered the noise plots (noise2/noise3, not noise1/noise2). Fix: the deck takes the
plot names from $curplot and `setplot previous`.

## Settling margin (YR-1)

Figures from `signoff sim signoff/gainstage.toml BENCH --corner C` on the extracted core.

**The output branch doubled put the zero below the output pole at ff.** Common source,
feedforward pair and dummies at twice width and current gave 21.1 / 27.9 / 30.7 ns at
ss_hot with 1 / 1.5 / 2 pF (29.7 / 41.6 / 46.2 before), but z/p2 on the stage's loop fell
to 0.77 at ff_cold (row model_zero_above_p2, at least 1.1): p2 doubled while z, set by
gm1/C1 and gm2/gmf, stayed (and C1 grew by the wider common source's gate). Fix: C1 down
and a sixth tail unit (below).

**Doubling the NMOS loads with the branch cut the output CM loop to 20.1 dB at ff_hot**
(row cm_loop_gain, at least 20): their gates load cmc2 behind the CMFB's 150 fF Cc. Fix: the
loads kept at their size; the common source's current follows the feedforward pair's.

**C1 at 2.5 pF placed the zero (z/p2 1.10-1.77) but gave 325-328 uV at ff_hot** (target
330). Fix: a sixth tail unit (120 uA) raises gm1, so C1 could stay at 2.8 pF: 1.18-1.90,
322 uV.

**With the branch doubled the model missed the transistors at ff: 15.6 % at ff_cold and
16.5 % at ff_hot** (row model_settle, limit 15; 4.8-11.1 % at tt and ss). At ff the stage
settles in 12 ns on a shallow tail; the model (linear first stage, the gap's kick) arrives
1.5-2 ns early. Replays of the model on the same parameter files with other measured
ingredients (the sustained output slew 0.27-0.31 V/ns, a charge-sharing jump at S4, the
loop fitted at vod = 0.5 V or 1 V, the fit's band to 1 GHz) moved the ff corners between
-40 and +98 %, and C1 at 2.6 or 3.0 pF moved ff_cold to 34 and 40 % (the transistors there:
9.2-12.5 ns). Fix: the branch at 1.5 times the first cut with C1 3.3 pF: model_settle
2.5-13.2 %, settling 23.6 ns at 1.5 pF (ss_hot). C1 at 3.6 and 3.95 pF put z/p2 within 2
at ss but the model 21 and 46 % off at ff_cold; left as it is, model_zero_near_p2 pending.

**The planted layout fault inn_over_outn was no longer caught after the output branch was
scaled.** Its inn plate over the n-side output rows brought gain_error to 0.17-0.34 % (the
stage alone 0.001-0.084 %), inside the row's 0.4 %: the row leaves room for about 5 fF from
inn to outn. Fix: the layout fault is inputs_swapped, the OTA's input labels exchanged in
the layout script (function 2795 mV at tt).

## Model

Figures from `signoff sim signoff/gainstage.toml model --corner C` (extracted core).

**The held loop's return ratio at the OTA inputs is negative at DC on the extracted core,
with a right-half-plane pole at 55-81 kHz** (on the schematic OTA it is normal: +3 to +15
kHz, A0 89-101 dB). At ss_hot gfp - gfn follows +1.6e-3 of the output difference at low
frequency: the feedforward gates, floating in the held bench below the refresh, see the
outputs through unequal capacitance, a local positive loop through the level-shift
capacitors below p1 (a reading, not checked further). The clocked stage refreshes those
gates every 100 ns, so it never sees this band. Fix: none in the circuit; the fit takes
either sign of p1 and the bench prints a note.

**Beta read at 1 kHz is 0.31-0.37, not 0.45.** The held network's beta falls at low
frequency (the DC fixtures); the bench reads it at 1 MHz (0.445-0.454). A = T/beta, so the
model's closed loop does not depend on that choice.

**Slew rates from the +-1 V steps made the model overshoot 17-37 % and settle 20-46 %
slow.** Those steps never reach the output's slew limit (about 0.25 V/ns read from them is
the linear rise). Fix: the rates come from steps of twice full scale, which do slew.

**The model is 14 % fast at tt (limit 15 %) after the output CM repair (6.5 % before).**
Its overshoot is about 9 % against the transistors' 2-3 %: the real first stage slews
(about 19 mV/ns) where the model clamps only the output, and the charge step when S4
closes is not modelled; its undershoot peaks at -0.965 mV, just inside the 1 mV band. Left
as it is: the row is met at all five corners; open in doc/design_review.rst (XR-3).

**Tool: signoff reads any NAME=value line of a command bench's output as a figure, with or
without spaces.** The bench prints `=` only in its figure lines.

**Tool: Icarus 13 rejects associative arrays, unpacked array parameters and the string
method getc.** The model and its bench use bit flags and substr.

**The model's two steps settle alike at every load (19.7154 ns both at tt, 1 pF) while the
transistors differ by up to 13.5 ns (ss_hot, 5 pF: 62.5 against 76.0 ns).** The slew clamp
(rates from steps of twice full scale) never acts on a 1 V step, so the model has no
asymmetry to show; it is linear there (make sweep-load, doc/sweep-load.md). Not changed.

**The model is more than 15 % off the transistors at 8 of the 40 load-sweep points, worst
50.6 % at 0.5 pF, ff_hot** (none at 1 pF): at light loads the transistors settle in 15-17 ns
and their first-stage slewing and switch steps weigh more. Recorded in doc/sweep-load.md;
the row model_settle is judged at 1 pF, where it holds.

**A linear first stage overshot 9.4 % at tt against the transistors' 2.2-3.7 %** (v1 at
1.72 times its end value). At the phi2 edge the OTA sees about 0.45 V, four times the pair's
V_L = I_tail/gm1 (0.097-0.123 V, held operating point): the pair steers its whole tail and o1
slews at I_tail/C1. Fix: A1 e became A1 V_L tanh(e/V_L) (tt 14.0 to 6.9 %, ss_hot 3.3 to
1.1 %).

**o1 starts the amplify phase on the wrong side (v1 about -0.25 V for a +1 V step at tt).**
From the fall of p1e to S2 and S4 closing, S6 has let o1 go and S1's charge sits on the
floating bottom plates: the OTA sees -0.06 to -0.10 of 2 vs for 1.1-2.3 ns. Fix: the model
integrates that gap (parameters kick and tkick from the transient); tt 6.9 to 3.3 %,
ss_hot 1.1 to 0.5 %.

**With both, the model is 16.3 % fast at ss_cold, 19.8 % at ff_cold and 12.3 % at ff_hot**
(6.9, 10.2 and 9.0 % with the linear model). Past about 12 ns the transistors' tail decays
with 5.3 ns (ss_cold), 4.7 ns (ff_cold), about 4.2 ns (tt) against the fitted loop's 3.4,
2.5 and 3.5 ns: the loop is fitted with vod = 0, and the tail lives at vod = +-1 V (outputs
at 0.3 and 1.3 V, the NMOS output devices near triode); the linear model's overshoot had
stood in for that slower tail. Also the sustained output rate on the steps of twice full
scale (0.13-0.23 V/ns, 3-7 ns after the edge) is a third of sr_pos and sr_neg
(0.45-0.76 V/ns, read in the first nanosecond, which is S4's charge step). Open: the loop
fitted about the settled output, and the slew read after the charge step.

**The tanh first stage on the scaled branch: 19-50 % (tt 21.1, ss_hot 19.2, ss_cold 34.7,
ff_cold 37.6, ff_hot 49.8).** Its v1 lags (the output reaches its final value while v1 is
still 20-30 % short), which leaves the fitted doublet's slow root (2.5 ns at ff_hot) in the
tail; with the linear first stage the same files give 4.8-16.5 %. Fix: the first stage is
linear again and V_L is printed only (vl_mv); the gap's kick stays.

**A hand-run copy of the model bench's transient gave 16.8 ns at ff_hot against signoff's
12.0 ns.** Run from the project's root, ngspice read no start-up file (signoff writes one in
each run folder with `set ngbehavior=hsa`, which the extracted netlist's scale needs), so it
simulated another circuit; in signoff's own folder reltol 1e-4 moves the figure by 0.04 ns.
Fix: scratch runs of a bench's deck in its run folder only.

**The model fitted at vod = 0 missed the transistors at 2.5 pF by 28.4 % (ss_cold) and
35.0 % (ff_cold), with another shape (ZR-1).** ss_cold, 2.5 pF, +1 V step: the transistors'
error against the step's final value -2.2, +25.0, +12.3, +6.4, +3.15 mV at 10, 15, 20, 25,
30 ns, the model's +89.6, +16.9, -1.8, -1.3, -0.2 mV. Attempt 1 (bench runs): the held loop
fitted also at each step's settled output (benches/held_p2.inc's vod target), and the model's
w_p1 A1 A2, w_p1, w_p2, Af and beta straight lines in vo between the three points. C1 3.3 pF:
ss_cold 15.7 % at 1 pF (11.4 % with the vod = 0 fit: the locked row missed) and 31.3 % at
2.5 pF (28.4); ff_cold 15.3 % (35.0), tt 8.4 % (15.5), ss_hot 7.4 % at 2.5 pF. C1 4.1 pF,
settle_err_pct with the settled points (with the vod = 0 fit), 1 pF / 2.5 pF: tt 14.3 (2.9) /
8.6 (8.9), ss_hot 27.3 (11.7) / 20.6 (30.7), ss_cold 23.4 (2.9) / 17.2 (40.6), ff_cold 111
(13.3) / 17.7 (14.3), ff_hot 132 (28.7) / 19.3 (11.7). The settled points' fits differ
(ss_cold, 2.5 pF, C1 3.3 pF: p2 12.6 to 11.1 MHz, z 43.3 to 31.5 MHz; ff_cold, 1 pF,
C1 4.1 pF: z/p2 1.16), and at ff_cold the model grows a slow doublet tail (-1.1 mV at 25 ns, -0.53 mV at 30 ns) that the transistors do not
have (+0.06, +0.09 mV). Taken back: the model keeps the vod = 0 fit (the locked 1 pF row
would miss by up to 132 % otherwise); the bench still fits the settled points and prints them
(vo_K_v, a0_K_db, fp2_K_mhz, fz_K_mhz, K = neg, pos).

**With C1 at 4.1 pF the vod = 0 model misses the locked row at ff_hot: 28.7 % at 1 pF.** The
transistors' +1 V step takes 17.3 ns (-20.0, -2.3, -0.46, -0.19, -0.08 mV at 10-30 ns: a slow
approach from below that stays near the 1 mV band), the -1 V step 12.4 ns; the model's steps
are alike (12.3, 12.1 ns). At 2.5 pF ss_cold 40.6 % (transistors 38.5 ns, model 23.0) and
ss_hot 30.7 % (transistors 29.1 / 37.2 ns, model 25.8). Open: C1 stays at 3.3 pF (Bias and
zero placement, below); the model_settle_2p5pf row is pending.

**Why: the settled point's differential loop has no slow mode.** A 10 mV differential step
injected at the OTA inputs of the stage held at vod = +1 V (ss_cold, 2.5 pF, C1 3.3 pF):
10 % overshoot at 8 ns, then -0.16, -0.36 and -0.12 % of the step at 20, 25 and 30 ns, a
3.4 ns decay like the fit's, where the transistors' 1 V step decays with about 7 ns. In the
large step the slow part is the OTA input error (e = xn - xp: -11.1, -5.2, -2.7, -1.3 mV at
15-30 ns) while o1's difference relaxes (-33 mV from its end value at 10 ns) and common-mode
and bias nodes recover: o1 CM -12.3 mV at 10 ns, cmc1 -12.4 mV at 15 ns, vbp -11.5 mV at
5 ns, vbc +4.0 mV at 20 ns and +1.7 mV at 40 ns. A differential probe hardly excites these
states; at +-1 V the two output branches carry 403/204 uA (feedforward) and 484/268 uA
(common source), so their recovery reaches the differential output. Open: a model with the
common-mode and bias states, or the output stage as currents into each output node.

**Attempts 2 and 3, replayed on the bench's parameter files (ss_cold, 2.5 pF, C1 3.3 pF, the
settled-point form): neither kept.** 2: the slew read after S4's charge step (the steps of
twice full scale rise 0.24-0.33 V/ns 2-4 ns after the edge, against 0.72/0.44 V/ns read in
the first nanosecond): 28.6 % at 0.3 V/ns, 24.1 % at 0.2, 16.8 % at 0.15, with the trace
further off (+115, +227, +313 mV at 10 ns, the transistors -2.2 mV): v1 integrates the whole
error while the output slews. 3: the same with A1 V_L tanh(e/V_L) (V_L 0.101 V): 31.1 % at
0.25 V/ns, 23.8 % at 0.15 V/ns (+60 mV at 10 ns); the tail still decays with 3.3 ns. Row
model_settle_2p5pf is pending with the bench's figures.

**The held loop at vod = +-1 V settled on a dead point** (ss_cold: outputs at 0 V, o1 at vdd;
dynamic gmin stepping from zero). Fix: a .nodeset from the vod = 0 point's nodes, the
outputs moved by +-vod/2.

**The conditioning check refused the held loop at vod = +-1 V: output CM -12.7 dB from the
DM near 1 GHz (ss_cold), -39 dB at 8.9 MHz (ff_cold, 2.5 pF).** Smooth in frequency (-77 dB
at 1 kHz): the two halves differ at that point, not the XR-4 solve (+20 to +60 dB, jumping
from point to point). Fix: off vod = 0 the CM must stay 40 dB under the DM up to 1 MHz and
under the DM above (benches/held_p2.inc, and cm_to of the fit).

**Tool: signoff sim ends a long list of figures with "and N more",** which
scripts/sweep_load.tcl took for a fault. Fix: the sweep drops it; the model bench prints its
settling figures first and its error table as lines without '=' (three figures from it).

**A jump of the output at the start of p2 (charge sharing through S4 and the next stage's
input switch) did not bring ff_hot within 15 % without losing ff_cold; not kept.** The
transistors' +1 V step (the first after idle) takes 17.27 ns at ff_hot, 1 pF, the -1 V step
12.42 ns; the model 12.32 / 12.11 ns (28.7 %). Tried, replayed in Icarus on the model bench's
saved parameter and transient files (C1 4.1 pF, 1 pF): vo set at p2 + td to jcf 2 vs +
jld vprev, vprev the model's output at the end of the previous amplify phase (what the next
stage's sampling capacitor still holds). From capacitances, with Cs = Cf = 1.25 pF, Cp =
Cf/beta - Cf - Cs (0.28-0.35 pF), and den = Cl + Cf (1 - beta) + Co: jcf = beta Cp / (2 den),
jld = Cl/den (x0, the gap's kick, cancels). With the output node's own Co = 0 (jcf
0.038-0.045, jld 0.59): tt 10.6, ss_hot 22.7, ss_cold 15.2, ff_cold 56.0, ff_hot 95.6 %; the
load's share holds the second step back (ff_hot 24.3 ns against 12.4). With Co = 1 pF:
jcf 0.024-0.028, jld 0.37, tt 5.8, ss_hot 17.6, ss_cold 9.2, ff_cold 39.1, ff_hot 76.7 %.
Co growing takes both toward the present model. jcf alone (jld 0), at ff_cold / ff_hot: 0 gives 13.3 / 28.7 %, 0.01 15.5 / 25.8, 0.02 17.4 / 22.9, 0.04 20.9 / 17.6, 0.08
26.3 / 26.8, 0.12 30.7 / 35.9 %; jcf 0.15 with jld 0.15 gives ff_hot 2.5 % but ff_cold 33.6 %.
Cause: any jump of the right sign slows the model's first step (its doublet's slow state sees
a smaller error), and the transistors' first step is the slow one at ff_hot but the fast one
at ff_cold (12.23 against 13.72 ns), while their switches share alike at both (vod +0.19 V at
ff_cold, +0.18 V at ff_hot, 0.2 ns after the switches' p2 on the first step). The capacitances
hardly move with temperature, so the order effect at ff_hot is not the charge sharing; a
temperature-dependent state (common-mode or bias recovery after idle, or leakage on a
floating node) is the reading left, not checked. The model files are unchanged; with C1 at
4.1 pF the locked row would miss at ff_hot (28.7 %), so the netlists keep C1 at 3.3 pF (Bias
and zero placement, below).

**Three more forms replayed on the bench's own files, on both circuits: none kept.**
`signoff sim signoff/gainstage.toml model` at 3aa1007 (C1 3.3 pF, the bias as it stands)
and on the repaired bias with C1 4.1 pF (the cells of the repair in a scratch copy), then
the model's equations run again on each run folder's parameter and stimulus files (the
tanh form on C1 3.3 pF in Icarus, the other cells in a scratch copy of the equations that
gave the bench's own figures to 0.01 ns and the tanh form's to 0.1 point; not kept);
settle_err_pct at 1 pF for tt, ss_hot, ss_cold, ff_cold, ff_hot, then at 2.5 pF:

| form | C1 3.3 pF, 1 pF | 2.5 pF | C1 4.1 pF, repaired bias, 1 pF | 2.5 pF |
|---|---|---|---|---|
| the model (vod = 0 fit, linear) | 9.3, 2.5, 11.4, 13.2, 4.1 | 15.4, 11.3, 28.4, 35.0, 10.4 | 2.9, 11.6, 3.0, 13.4, 28.5 | 8.9, 30.7, 40.6, 14.3, 11.7 |
| first stage A1 V_L tanh(e/V_L), V_L = vl_mv | 6.6, 2.5, 32.5, 1.5, 12.9 | 16.3, 14.2, 45.1, 23.4, 24.4 | 19.9, 19.1, 29.9, 67.0, 83.4 | 9.9, 26.6, 40.0, 35.0, 4.1 |
| linear, the +1 V settled point's fit | 5.1, 17.3, 13.7, 14.6, 22.5 | 8.2, 8.0, 31.5, 14.4, 19.7 | 14.6, 25.6, 20.8, 82.7, 107 | 8.0, 20.5, 17.9, 19.2, 20.1 |
| tanh with the settled point's fit | 3.2, 2.5, 31.9, 44.3, 32.3 | 29.2, 29.4, 33.7, 18.3, 10.2 | not run | not run |

Each form follows one of the transistors' mechanisms and loses another; with C1 at 4.1 pF
(z/p2 1.15 at ff_cold) every slower first stage exposes the fitted doublet's slow root.
What the transistors do, read on the model bench's transient with the OTA's inner nodes
written (the same deck, run again in a copy of its run folder):

- ff_cold, 1 pF: the first stage slews. The OTA input is 0.29 V at 1 ns after the edge,
  three times V_L, and o1's difference moves at about 30 mV/ns (I_tail over C1 and the
  common source's gate, each side), from +38 mV (the gap's kick) to its final -103 mV by
  7 ns. The output rises 0.25 V/ns at 1-1.5 ns and 0.13 V/ns at 3-5 ns, where the linear
  model runs 0.47 V/ns. The steps of twice full scale hold 0.21-0.30 V/ns from 1.5 to 6 ns
  at every corner, at 1 and at 2.5 pF alike: the first stage's limit (w_p1 A1 V_L,
  0.30 V/ns at ff_cold), not the output's current. The tanh form reproduces this (1.5 %).
- ff_cold: the feedforward gates' common mode falls 90 mV in the gap (0.663 to 0.572 V)
  and is still 25-35 mV low from 1 to 5 ns, which lowers the feedforward path's gain
  while the step is large.
- ss_cold, 1 pF: the OTA input lags beta (2 vs - vod) by 45-58 mV from 2 to 5 ns, then
  19 mV at 8 ns and 7 mV at 10 ns, close to -0.6 ns times dvod/dt; not at tt or ff (within
  1 mV after 1.5 ns). The held loop's beta is flat there (0.4496 at 10 MHz, 0.4528 at
  31.6 MHz). S2 is an NMOS alone and the bottom plate of Cs starts at vcm + 0.25 V, where
  that NMOS is nearly off at ss, 0 C, 1.62 V; with a PMOS in S2 (wp 60 um) the lag fell by
  about a fifth and the step settled in 24.03 ns against 24.21: not the cause. S2 is
  unchanged (it becomes three switches a side in the residue mode).
- tt, 2.5 pF: the -1 V step starts about 1 ns late (its error still -1017 mV at 1.5 ns,
  the +1 V step's -668 mV): the next stage's sampling capacitor holds the previous +1 V
  output when its input switch closes. The transistors overshoot 43 and 71 mV at
  10-12 ns, the tanh model 27 mV; the settled point's fit puts the output pole at
  16.2 MHz against 17.3 MHz at vod = 0.

The model stays as it is. A form that follows the transistors needs at least the first
stage's slewing, the feedforward gates' common mode, the input lag at ss and the next
stage's held charge, and the settling time still turns on which side of the 1 mV band a
1-2 mV tail sits.

**The order effect at ff_hot with C1 4.1 pF is the next stage's held charge, read on o1;
and a tanh first stage with the stage's own slew, replayed: none kept.** The model bench's
transient at ff_hot on the repaired bias with C1 4.1 pF, run again in a copy of its run
folder with o1, the feedforward gates and the bias nodes written:
- At 1 ns after the edge the -1 V step's output is still at -0.018 V, while the +1 V step's
  is at +0.249 V. The -1 V step follows the +1 V step, and the next stage's capacitors
  still hold its output.
- In that delay the OTA input stays larger (-0.433 V against +0.330 V at 1 ns), so o1 runs
  ahead. o1's difference, as a fraction of its final value, is 0.74 against 0.67 at 5 ns
  and 0.96 against 0.91 at 8 ns.
- So the -1 V step's slow tail is smaller: -7.2 mV against -20.0 mV at 10 ns. It settles in
  12.4 ns, against 17.3 ns for the step after idle.
- The order effect is the held charge acting through the first stage's slewing, not a
  temperature-dependent state. o1 moves at most 28-29 mV/ns there, 0.25 V/ns at the
  output's scale, which is 1.1 times the tanh form's w_p1 A1 V_L.
- The linear model with the held charge as a jump of the output at the start of p2 (k =
  0.2-0.35 of the previous output) puts the -1 V step at 57-77 % off at ff_hot. Its first
  stage keeps up whatever the output does.

Then the model's equations were replayed (a scratch Python copy, which gave the bench's own
figures to 1 point at every corner) with a tanh first stage at m V_L and the slew read
from the steps of twice full scale as the fastest 1 ns starting 1.5 or 2 ns after the edge
(0.24-0.38 V/ns, against 0.62-0.96 V/ns from the edge). The figures are signed errors of
the model's settling time, on the present circuit's run folders:

| m, slew from | worst at 1 pF | worst at 2.5 pF |
|---|---|---|
| linear, 2 ns | +19 % ff_cold (the first stage winds up under the slew limit) | -28 % ss_cold |
| 1, 2 ns | -24 % ss_cold, -23 % ff_hot | -45 % ss_cold |
| 1.5, 2 ns | -34 % ff_cold | -34 % ss_cold |
| 2, 2 ns | -12 % ss_cold (tt -2, ss_hot +5, ff_cold -7, ff_hot +4) | -31 % ff_cold, ss_cold |
| 3, 2 ns | +10 % ff_cold | -33 % ff_cold |

Only m = 2 keeps the 1 pF row, and the circuit gives no ground for it: o1's traces put the
first stage's limit at 1.1-1.2 V_L. At 2.5 pF every form stays 26-46 % off at ss_cold, where
the transistors take 35.7 ns and every form takes 19-27 ns. None was put in the model.

## Bias and zero placement (ZR-2, ZR-3)

Figures from `signoff sim signoff/gainstage.toml bias|settle|model --corner C` (extracted
core), `signoff sim signoff/ota_schematic.toml ota|ota_loaded` (schematic) and the loaded
OTA bench on the extracted core (`benches/ota_ext.sp` in a configuration that includes
signoff/gainstage.toml). None of the repairs below is in the netlists: each moved the
locked model_settle row past 15 % at ff, and a row once met may not be missed.

**Leg H's PMOS in triode at ss, 0 C, 1.62 V, and every self-cascode's lower device with
it.** The bias bench (`benches/bias.sp`) reads xph1 at -156 mV (Vsd 0.123 V, Vdsat
0.279 V), xph2 at -24 mV and leg H at 18.5 of its 20 uA; the lower devices of the other
legs (xpm1, xpe1, xpg1) at -144 to -149 mV, leg D's replica xpd1 at -75 mV and its sink's
cascode xnd2 at -261 mV; the least margin is -298 mV at ss_hot. Cause: the self-cascode
mirror (w=8 l=1 under w=8 l=0.5, both on vbpm) needs Vsg 1.375 V at ss, 0 C, so with vbc at
1.34 V leg H has 0.28 V for both devices; vbp at 0.24 V leaves nothing for a cascode on
its sink. Repair built and measured: one PMOS a leg (unit w=48 l=1, 4 fingers; Vdsat about
0.13 V at ss, 110 C), vbp from a narrow PMOS diode (w=4 l=1) on one unit with no cascode on
the sink, vbc's diode w=0.5 l=1.2 (1.30 V at ss, 0 C; 1.40 V at ss, 110 C). Least margin
81.5 mV (xph1, ss_hot); the OTA's margins at ss_cold tail 136, pair 103, cascode 118,
load 108 mV (now 130, 141, 87, 86); with C1 4.1 pF (below) every other row of the
stage, gain, loop, offset (and its mismatch rows), tgate, clock, noise and current benches
met at the lock's corners. Not kept: with C1 at 3.3 pF model_settle read 16.9 % at ff_cold
(3.2-16.9 %; 13.2 % now).

**The same repair with vbc and vbp kept near today's (vbp diode w=5, vbc diode w=0.47):
model_settle 15.7 % at ff_cold.** Least margin 53 mV (ss_hot), the OTA's at ss_cold tail
136, pair 119, cascode 101, load 80 mV. The transistors at ff_cold settle as before
(14.64 / 14.85 ns); the model's steps came 0.5 ns earlier (12.34 / 12.71 ns), its fitted
z/p2 1.39 against 1.44. At ff the row sits within two points of its limit, so any change
of the operating point moves it across. Open: bias_sat on signoff/pending.

**A first cut of the repair (unit w=32, vbc diode w=0.45) left xph1 16 mV at ss, 110 C.**
The diode runs in strong inversion like vcmi's, so vbc rises 0.11 V from 0 to 110 C (1.33 to
1.45 V) while the supply stays at 1.62 V. Fix in the repair: the wider unit (Vdsat 0.158 to
0.135 V there) and vbc 35 mV lower at every corner.

**C1 at 3.3 pF leaves the zero 2.32 times the output pole at ss_hot and a 0.94 mV turn
after the 1.5 pF step enters its band (tt).** C1 4.1 pF (w=45.2 um) with the repaired bias,
placed for the circuit: z/p2 1.15 (ff_cold) to 1.90 (ss_hot) on the stage's loop
(extracted), 1.14-1.77 on the schematic; the turn after the first entry at 1.5 pF at most
0.39 mV (ff_cold), at 2 pF 0.57 mV (ss_hot); settle 12.2-26.9 ns at 1 pF, 30.6 ns at
1.5 pF and 34.5 ns at 2 pF (ss_cold), noise 308 uV (ff_hot), 1.42 mA at tt; ncff_ota
redrawn: DRC and LVS clean, 19,864 um^2. Not kept: model_settle 28.7 % at ff_hot (the
transistors' first step after idle 17.3 ns, the next 12.4; the model 12.3 / 12.1 ns; Model
above), 31.3 % with the near-today bias. The repaired bias with C1 3.3 pF left the turn at
0.76 mV (tt, 1.5 pF) and z/p2 at 2.26. Open: model_zero_near_p2, ota_zero_placement and
excursion_1p5pf on signoff/pending, until the model follows the transistors at ff.

**Off the lock's corners the step rings through the band: the turn after the first entry at
1.5 pF is 5.5 mV at ss, 0 C, 1.98 V and 5.8 mV at ss, 110 C, 1.98 V, low passives**
(`make corners-extra` at 4b090dc, schematic, C1 3.3 pF): overshoot 75-110 mV, settling still
22-26 ns. Low MIM values shrink C1 and raise the zero further above the output pole than at
the lock's corners. Open with excursion_1p5pf; the C1 placement above is the repair that
waits for the model.

**The settle bench's first step is the slow one at ff_hot because it is the first.** With
the input order swapped (-1 V first) the first step took 16.8 ns and the second 14.2 ns
(17.3 and 12.4 in the bench's order; C1 4.1 pF, ff_hot). A 0.5 pF decoupling capacitor on
vbp changed nothing (17.29 / 12.54 ns); today's bias with C1 4.1 pF gave 15.3 / 11.1 ns.

**With C1 near 4 pF the NCFF fit returned f_p2 0.12 MHz and z/p2 402 at ff_cold**
(f_p1 41.8 MHz, the fit within 0.02 dB). With the zero near p2 the form fits as well with
the two poles exchanged (the numerator a0 (1 + s/z) is the same; only G and Af differ),
and the grid and simplex may land on either. Fix: the fit returns the lower pole as p1
(`model/fit.tcl`; tcltest model-3.5, a generated loop with z/p2 1.17, which the old fit
returned exchanged).

**C1 drawn at w=45 extracted line for line as at w=44** (units of 22 um, not 22.5). Not
looked into further; the trial used 45.2 um (units of 22.6 um, extracted as such).

## Load sweep and datasheet

**The settle measure refused two of three mismatch samples at tt** (a trial run with
`--samples 3`, before the output CM repair): "final value 0.990972 V is not within 0.5 %".
The offset (vos down to -4.84 mV, about 10 mV at the output) is more than the 5 mV the
final-value check allows. The settle row has no mismatch samples, so nothing is gated;
not changed.

**Tool: signoff's spec/values.csv keeps one line where a run prints the same figure twice
with equal values,** and its netlist column reads "schematic" for this configuration
although ncff_ota and sc_cmfb are extracted. The sweep and datasheet scripts take the
figures from the printed lines and name the netlists from the run's netlists/ folder.

## OTA and bias

**Output common mode 130 mV above vcm at ff_cold and ff_hot; held-amplify benches refused
their operating point.** The SC CMFB's steady state is ctl = vbref + (sensed CM - vref),
so the sensed common mode is off by exactly the control offset the loads need; every
current error in the output branch shows up there, divided by the load's gm. Three
errors added up: (1) the common-source pfet at L = 0.15 um has an Early voltage of
0.4-0.7 V, so its current followed vdd - vout away from its diode replica (742 uA for a
300 uA design at ff_cold); (2) one wide device against a narrow replica is not the
ratio of the widths in this kit (a 50 um feedforward device drew 1.4 times ten 5 um
units; the 10 um tail drew 5.3 units of 2 um); (3) the first-stage load replica, a
plain diode at its own Vsg, gave the load less current at its real Vsd of 0.3 V, so
o1 sat 25-35 mV low and the common source ran 150 uA high. Fix: the common source at
L = 0.2 um (Early voltage 2-3 V), wide (w = 250 um, 15 fingers); every ratioed device
drawn as fingers of its replica's width (`nf`) or as separate unit instances (tail);
the load replica put under a replica of its cascode, so it sits at the load's Vsd.
Output CM now within 20 mV of vcm at all five corners (ota bench).

**One mismatch sample in 30 (psrr bench, tt, ss_hot, ss_cold) put the output common
mode 110-160 mV low, and the held-amplify deck refused its operating point.** The o1
common-mode error (the first-stage load replica's mismatch against the tail) times the
common source's gm (about 5 uA/mV) took 70 uA off the common source; the NMOS load,
at 100 uA, was left at 12 uA with little gm to pull the common mode back. Tried: the
load at 200 uA and the common source at 400 uA, which held the common mode but raised
the output-node noise to 425 uV at ff_hot (limit 400); taken back. Fix: the NMOS mirror
unit grown from 2 to 4 um^2 (w=4 l=1) and the load replica run at two units (40 uA);
all 150 psrr samples then hold their operating point.

**Diode-connected vbp left the PMOS loads 0.2 V of Vsd at ff_cold** (first cut, ideal
fixtures). Fix: vbp from a self-cascode replica of load and cascode (bias leg D).

**Output CM loop at ss_cold, first cut: the common-source current about equal to the
feedforward current (284 uA each), no current left for the NMOS loads.** Same cause as
the first entry (L = 0.15 um devices against their replicas). Same fix.

**A mirror leg cascoded by vbc would have had a zero-current state.** vbc comes from a
PMOS leg fed by the NMOS leg A; cascoding leg A with vbc closes a loop that can rest at
zero current, and the specification wants no start-up circuit. Leg A has no cascode;
nothing feeds back on the reference.

## Stage

**Settle bench refused the step at ss_cold (0.914 V) and at tt (1.117 V): a 0.1 V kick
at the amplify edge.** The output short S5 opened with p1d, about 1 ns before p2; in
that gap the top plates already float and the switches' charge reaches the OTA inputs,
and the OTA runs open-loop. Fix: S5 is driven by p2b, closed until the amplify phase
begins.

**Output common mode still settling 10 cycles after power-up** (0.99 V falling to
0.83 V over the stage bench). The CMFB refresh capacitor Cr = 50 fF moved about a
quarter of the control error a cycle. Fix: Cr = 200 fF (Cc stays 100 fF).

**sf, 0 C, 1.62 V: err_mv 42 mV (gain error 3.7 %).** S3 was a PMOS alone at vcmi; each
sampling phase kicks the top plates down by up to 0.25 V, where the PMOS is 40 kOhm, so
the differential residue was 10-18 mV when S3 opened. Fix: S3 with a 40 um NMOS beside the
60 um PMOS; vcmi from 60 uA into a wider diode. err_mv 0.78 mV there, residue 0.15 mV.

**Output common mode dropping 100 mV in each amplify phase and 0.5 V at the start of each
sampling phase (sf, 0 C), after the CMFB switches were widened to 12 um.** Their channel
charge landed on the control nodes when they opened: cmc1 stepped 49 mV, the first-stage
loads' current with it, and o1 rose 110 mV in the amplify phase, taking the common source's
current down; the top plates followed the output and the feedforward gates' refresh at the
next sampling phase slammed the outputs down. Fix: an NMOS and a PMOS dummy of both
switches' width on ctl, driven by the complementary phases: the o1 excursion fell to 15 mV.
Half that width (the textbook half channel) left 48 mV: the charge lands mostly on ctl.

**Held-amplify DC solve failed at ss_cold after a bias change, and gmin stepping alone
found a false point with o1 railed.** Several DC points exist with the fixtures. Fix:
`.option rshunt=1e15` in benches/held_p2.inc (1 fA at 1 V).

**Common modes still 20-40 mV off their references at period 8 (zero input, 0 C,
1.62 V: output -36 mV, o1 +12 mV).** Attempt 1: vbref2 from a replica of a whole output
branch (held-amplify CM within 3 mV, the clocked offset stayed); attempt 2: the injection
dummies above (o1's amplify-phase excursion 110 -> 15 mV; the offset at the end of the
sampling phase stayed). What is left is the first stage: o1 sits 12 mV high after the CMFB
transfer, and the common source's gm (4.4 mS) against the load's (1.1 mS) multiplies that
four times at the output. Rows startup_cm_out and startup_cm_o1 stay on pending.

**Settle refused at fs, 0 C, 1.62 V with the reset level 0.5 ns before the edge.** In the
2 ns gap the top plates already float and the OTA pulls 50-100 mV across S5; the level
0.5 ns before the edge is inside that kick. Fix: the reset level is read 3 ns before the
edge, at the end of the sampling phase.

**Noise 424 uV at ss, 110 C, low MIM (crossing) and 397 uV at ff_hot.** The amplify-phase
part (335-378 uV) dominates. C1 up from 2.5 to 4 pF (first-stage noise filtered at z):
398 and 373 uV. The 360 uV target of every crossing is not reached.

**Noise 398 uV at ss, 110 C with low MIM after C1 went to 4 pF (target 360 uV at every
crossing).** The amplify-phase part still dominated. Fix: Cs = Cf = 1.25 pF (from 0.75):
362 uV there, 335 uV at ff_hot; settling at ss_hot moved by 0.4 ns. At 1.5 pF the noise
reached 351 uV, but the top plates no longer settled at sf 0 C 1.62 V (err_mv 10.5 mV,
residue 4 mV with S3 unscaled) and the common modes moved 3.7 mV a period at the end of
the settle bench's warm-up at ss_cold; taken back to 1.25 pF with S1 and S3 scaled by 1.25.

## Layout

**The extracted OTA gave the stage an input offset of 4.8 mV (err_mv 11.6 mV at tt).** The
clock tracks p1 and p1b ran in the p-side channel only, beside gfp and inp: at the end of
each sampling phase the clock edges put 3.4 fC more on gfp than on gfn, just as the
refresh switches froze the feedforward gates. Fix: p1 and p1b on both channels, at the same
place beside gfp and gfn; the refresh rows on one metal-2 track split into gfp | vff | gfn
and mirrored about the axis (stacked tracks had put gfn nearer the p1 gate bar). Offset
0.8 mV, err_mv 2.9 mV at tt on the extracted core.

**First extraction of the OTA: f_u 155 MHz at tt, 134 MHz at ss_hot.** 21.8 fF of wiring
between o1p and outp, a Miller capacitor: drains beside gate risers, outp's track beside
o1p's. Fix: sources on the outer columns of each unit, vss between o1 and out in the
channels, a supply track between signal tracks in each row: 6 fF, f_u 255-327 MHz.

**DRC and LVS of the drawn cells.** Integer division in Tcl (30/4 = 7) cut finger widths;
stale .mag files in build/layout were loaded under a new drawing (the scripts now delete
them); guard rings sharing a side overlapped their corner contacts; via1 tiles on the
generator's 0.23 um metal-1 stripes broke via.5a (a metal-1 pad under each via); an
off-grid via centre gave a 0.255 um via; the generators' ring contacts of neighbouring
devices broke mcon.2 (one contact row of the script's own along a shared tap); metal 3
too near the MIM broke capm.11 (1.2-1.34 um gaps). Each is fixed in layout/ncff_ota.tcl or
layout/sc_cmfb.tcl with the rule named beside the number.

**The planted layout fault first shorted inn to o1p, then moved the gain by only 0.02-0.2
%.** A metal-4 strap over the outp track crossed C1's metal-4 run to o1p; moved above it,
it coupled 2 fF and, being from inn to outp, lowered the gain towards zero error. The
fault now draws inn as a metal-3 and metal-4 plate over the n-side output rows: 12 fF inn
to outn, gain error 0.50 % at tt on the extracted core (row 0.4 %).

**With the stage's switches drawn, the first 1 V step "settled" in 106-109 ns at every
corner.** The settle bench changed its input 100 ns into the amplify phase, with S1 open.
The drawn S1 couples each input to each bottom plate by 26 fF (10 fingers of 7.5 um a
device, source and drain strips side by side; `signoff/stage_switches.toml`'s extracted
netlist). A 1 V differential change then moved the output by -4.6 mV at tt, and it
recovered in about 10 ns.
- The schematic tgate has none of this coupling, and an S1 of 75 um cannot avoid most of
  it.
- In a pipeline, the input changes only when the previous stage resets, just after this
  stage's p1e (RR-1), and while it settles in this stage's sampling phase.
- Fix, in the bench: each input change 1 ns after a phi2 edge. There it falls inside the
  step it adds to: 17.9 ns at tt and 23.6 ns at ss_hot (`signoff sim ... settle`).
- The model bench's steps of twice full scale were changed the same way.

**S1 and S4 drawn in 5 um fingers missed their Ron rows on the extracted cell at ss_cold:
S1 3955 Ohm (limit 3600), S4 2281 Ohm (limit 2000).** The schematic's single 75 um device
gave 3385 Ohm. The kit's models are binned by finger width. S1's Ron was 3924 Ohm at 5 um
and 3676 Ohm at 3 um, and lowest near 7.5 um (3283 Ohm). Fix: S1 in 10 fingers of 7.5 um,
S4 in 17 of 7.65 um, the 60 um devices in 8 of 7.5 um. S1 now reads 3283 Ohm and S4
1887 Ohm. S3, S6 and the CMFB's switches will meet the same binning when they are sized
again.

**The drawn clock driver overlapped p1d and p2 by 0.14 ns at ss_cold, and by 0.02 ns at
ss_hot.** Cause: 4 fF of wiring on dl0, the starved node behind xdl0 (L = 1.3 um), which
is as much again as the dl1 gate it drives. p1d then fell about 1.5 ns later at ss. Rows of
2 um fingers cut the wiring only to 4.1 fF. Fix: xdl0 at L = 0.8 um. The extracted cell
gives non-overlap 0.69 ns and S3-before-S1 margin 0.75 ns at their worst corners with the
switches' gates as estimated capacitors; 0.77 and 0.67 ns with the extracted switch cells
on its outputs (`signoff/clkdrv.toml`).

**The drawn array's top plates carry 58-60 fF, against the 8 fF estimated.** The
extraction's parts:
- xp to xn: 36 fF, mostly each metal-5 track passing over the other side's units;
- the substrate: 12-13 fF;
- vss: 7-9 fF;
- the other side's bottom plates: about 2 fF.

xn carries 2.6 fF more than xp (longer tracks and spine). Magic also puts about 19 fF
between the plates of each unit beside the MIM device: 18.7 fF on a lone generator unit.
So the extracted Cs and Cf are 4.6 % above the schematic, alike on every unit. The ratio
row is unaffected (0.011-0.014 %). This is not resolved. If Magic counts the MIM's
capacitance a second time, the kT/C term comes out about 2 % low. The noise bench reads
the array's capacitance from the netlist it runs, which is now the extracted one.

With the drawn array the stage's loop slows a little, and its doublet turns more after
the band's first entry:
- at 1 pF, ss_hot: settle 22.6-22.8 to 22.9-23.0 ns;
- at 1.5 pF, ss_hot: the turn goes from 0.89 to 1.14 mV, and settling from 23.7 to
  30.2 ns, where the step leaves the band once more;
- at ss_cold: 24.2 to 24.5 ns, turn under 0.1 mV.

These are `signoff sim ... settle` runs with only the array extracted beside the OTA and
the CMFB.

**The stage with five leaf cells drawn, read against the run before them.** The runs
compared are two clean-clone `.ci/run`s:
- before: 9be28df, with ncff_ota and sc_cmfb extracted;
- after: 7abc6c7, with the array, S1/S2/S4/S5, the clock driver, the OTA and the CMFB
  extracted, and the floor plan's wires.

Both settle benches take the step at the phi2 edge. The after bench's input change comes
1 ns into the phase, where the before bench's came 100 ns in.

| figure | ss_hot before | ss_hot after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| settle, 1 pF (+ / - step, ns) | 22.6 / 22.8 | 23.4 / 23.6 | 24.2 / 24.1 | 25.2 / 25.3 |
| overshoot, 1 pF (mV) | 29.7 / 45.9 | 34.6 / 50.1 | 17.4 / 20.9 | 16.9 / 18.4 |
| +1 V step's error at 2, 5, 10, 15 ns (mV) | -632, -191, +27, +18 | -746, -259, +26, +24 | -563, -221, -3.7, +15 | -745, -268, -24, +17 |
| settle, 1.5 pF (ns) | 23.6 / 23.7 | 24.3 / 30.7 | 27.8 / 27.7 | 28.6 / 28.8 |
| turn after the band's first entry, 1.5 pF (mV) | 0.70 / 0.89 | 0.95 / 1.12 | 0.08 / 0.06 | 0.08 / 0.05 |
| output CM at the hand-off (stage bench, mV) | 0.56 | 0.57 | 3.87 | 4.39 |
| gain error (%) | 0.084 | 0.081 | 0.033 | 0.059 |

What changed:
- The step starts slower: 110-180 mV further from its end at 2 ns. The top plates carry
  about 50 fF more (DL-4, beta lower), and the drawn S4 and clock edges add their own delay.
- The doublet's tail turns more at ss_hot. At 1.5 pF the step leaves the band again and
  settles in 30.7 ns.
- At ff the gain error doubles: 0.025 to 0.149 % at ff_cold, 0.083 to 0.168 % at ff_hot.
- The output CM at the hand-off rises at tt and ff_cold: 2.1 to 9.4 mV and 1.4 to
  10.9 mV. It falls at ff_hot, 5.0 to 2.9 mV. Every figure is within its row.

## Benches

**make test took past 25 minutes once the model bench ran at 2.5 pF too.** The clean-clone
`.ci/run` at 4b090dc took 47.8 min with `make corners-extra` beside it; at 3aa1007, with the
machine to itself, the gainstage configuration's spec check alone took 1863 s, its ten
model-bench runs (about 5 min each, one ngspice after another inside each) starting after
the short ones. Fix: the model bench first of the benches in signoff/gainstage.toml. Clean
clone at 7463f4c, machine to itself: spec 1051 s, faults 435 s, the whole `.ci/run` 1571 s
(apt-get included), so `make test` still sits near or just past the 25 minutes aimed at.

**benches/ota.sp voided on the extracted OTA ("no such device m.xota.xm12").** It reads
the feedforward device by name, and extraction renumbers devices. Fix: the OTA's AC
figures on the extracted netlist come from benches/ota_ext.sp (signoff/ncff_ota.toml);
ota.sp and its rows that read devices stay on the schematic in signoff/ota_schematic.toml.

**Held-amplify operating point railed (outputs at the supply) with the DC fixtures of
the plan** (1 TOhm across Cf, 0.1 TOhm top plate to vcmi, control nodes through 1 TOhm).
The off switches' leakage and the simulator's gmin (1e-12 S) are of the same size as
1 TOhm, so the fixtures did not hold the nodes. Fix: each fixture is the clocked
steady-state law applied through a 1e12 H inductor (a short at DC, open above 1 Hz).

**7 of 30 mismatch samples settled on a false operating point** (psrr bench, tt): a
railed OTA, a top plate above vdd that drove S3's PMOS on and pulled vcmi to 2.1 V.
Fix: the top-plate fixture's output term is clamped to +-0.1 V, far outside any
working point (a few mV), so no such point exists.

**Clock driver at ss: 0.66 ns true/complement skew and 0.09 ns non-overlap.** Two long-L
minimum inverters in a row made the p1d edge slow, so the passgate path lagged the
inverter path. Fix: one long-L inverter (L = 1.3 um), then a normal one.

**Clock driver bench printed idd_ua with a dead output**, which draws less current and
would pass a current limit. Fix: idd_ua is printed only when all six outputs made both
full-swing edges.

**The offset bench was 69 % of the sign-off's CPU, and its output CM reading hung on the
step (YR-4).** 155 runs (30 samples at five corners, the nominal device at each) of a 12-period
transient held to 0.1 ns steps: 40 s a run at tt alone, and the clean-clone run took 1954 s.
At the default reltol (1e-3) cm_out_mv at tt was 3.93, 4.67 and 4.93 mV with steps up to 20,
1 and 0.1 ns, and 5.90 mV at reltol 1e-5. Cause: reltol 1e-3 lets the truncation error reach
about 0.8 mV on a 0.8 V node; both outputs err alike, so vos_mv (within 0.004 mV at every
setting) hides it and the common mode does not. Fix: reltol 1e-4 with the step left to the
clock edges (up to 20 ns), 9 periods (vos read in periods 6-8, settled to 1 uV from period
6; the CM still in period 8), only voutp, voutn and vcm saved: 18.8 s a run at tt. vos_mv
moves by at most 0.004 mV at the five corners and on five samples at tt and ff_hot;
cm_out_mv lies within 0.23 mV of reltol 1e-5 where the old deck was up to 1.56 mV off (at
ss_cold and ff_cold reltol 1e-6 moves it 0.025 mV more; 3e-5 would cost 1.7 times the time).

**The CMFB cell held by a loop of the output loads alone read 23-27 mV** (cmfb_law; the
cell alone 20.0 mV at ff_hot). Two loads on ctl against a bench PMOS source mirrored from a
replica at vbref: the loop closes only through the loads' gm into 1 pF, not through the
common source as in the stage. Fix: the bench runs the cell in the whole stage (2.4-7.4 mV).

**The noise bench's figure vanished ('onoise_total invalid') after the beta run was added.**
The AC run for beta made a new current plot. Fix: the noise total read from the noise
plot by name.

## Measurements

**The raw reader accepted a file cut inside its last number** (-1.0000000000e-03 cut to
-1.00000 read as -1 V). Fix: a last line without a line end is refused.

**`--count 012` was read as octal (10).** Fix: numeric options are read as decimal.

**settle::excursions took a pass through the band as the first entry.** The output crossing
the 1 mV band on its way to a 30 mV overshoot left a sample inside it, so the "excursion
after the first entry" read the overshoot itself (18-32 mV at ss_hot). Fix: the entry is
the first sample inside the band after the first turn of the trace past the band in the
step's direction; a test case passes through the band on its way up.

**measure.tcl ncff failed with 'namespace "::ncff" not found'.** model/fit.tcl was sourced
inside a procedure of the measure namespace, so its namespace landed under it. Fix: sourced
at the global level.
