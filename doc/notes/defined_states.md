# Defined states of the calibration blocks

## Failure: nets that only off devices touched
With calen low (normal mode) several inner nets of `calosc`, `sq` and `sq_load` connected only to
devices that were off, so only leakage set their voltage. Newton from 0 V failed there, and the
filter benches carried generated node guesses for every inner net of the blocks
(`benches/nodeset_cal.inc`, `nodeset_cal_core.inc`, from `tools/nodeset_cal.py`) and 100 MOhm from
every node to ground (`.option rshunt=1e8` in `benches/nodeset.inc` and the cmfb bench). Even so,
operating points fell back to ngspice's transient one (`doc/notes/operating_point.md`).

Cause, measured as each net's DC driving-point resistance (ngspice `tf` on every inner net of one
calosc, one sq and one sq_load with the node sides held at 0.6 V, schematic, tt, commit d5cd308):

| net | calen low, d5cd308 | what sets it now | calen low, now |
|---|---|---|---|
| calosc dd, r | 0.70 V, 0.81 V; 14 and 24 GOhm | xdx, xrx to the tap x | 0.60 V; 0.17 MOhm |
| calosc cs, m | 0.49 V; 10 MOhm | xmx to x, cs through xmt | 0.60 V; 0.17 MOhm |
| calosc ct | 1.04 V; 79 MOhm | xtu to vdd | 1.2 V; 5.7 kOhm |
| calosc dq, mq | 1.02 V, 0.90 V; 32 and 29 MOhm | xqu, xmu to vdd | 1.2 V; 5.7 kOhm |
| calosc e | 0 V; 102 MOhm | xeo to vss | 0 V; 2.4 kOhm |
| sq, sq_load t1 | 1.16 V; 1.8 GOhm | xt1u to vdd | 1.2 V; 5.7 kOhm |
| sq t2, t3a, t3b | 0.09 to 0.11 V; 1.6 GOhm | xt2d, xt3ad, xt3bd to vss | 0 V; 2.4 kOhm |
| sq mirrora, mirrorb | 1 mV; 131 MOhm | xmad, xmbd to vss | 0 V; 2.4 kOhm |
| sq bx | 1.07 V; 3.0 GOhm | xbxu to vdd while q is low | 1.2 V; 5.7 kOhm |
| sq by | 0.05 V; 3.0 GOhm | xbyd to vss | 0 V; 2.4 kOhm |

In calibration (calen high, no tone) the latch's stack middle net bx (q low) rested at vdd - Vt
through xb1n in weak conduction, 0.8 GOhm at tt, and qx (q high, as at ff_hot) likewise through
xq1n, 23 MOhm. xbxu now takes its gate from q, and xqxu pulls qx to vdd while qb is low, one
0.3 um PMOS on each latch net.

The other nets were already held (calb, nb, c, h, s and the bias switch in calosc; disable, vbp,
vbn, fp, fn, d3a, d3b and the latch in sq) or sit behind a resistor (u to nb, x to the node sides,
cd to calb, z to h, the rppd loads, rr to vbp).

Fix: a switch of 0.3 um by 0.13 um for each of those nets, in the block's own file with its
reason. Where the net joins the pair or the detector, it goes to the tap x, so that a device's
gate, drain and source sit at the node's common mode and neither conducts nor loads the node
differently; elsewhere it goes to the rail that keeps the device's gate and source equal. After
the fix the largest driving-point resistance of any inner net is (same bench, commit f333f19):

| corner | calen low | calen high |
|---|---|---|
| tt | 0.65 MOhm (z, behind rhigh) | 0.69 MOhm (z) |
| ss_cold | 5.7 MOhm (dd, r, cs, m: the tap switches at 0.48 V of gate drive) | 1.2 MOhm (c) |
| ff_hot | 0.43 MOhm (z) | 0.47 MOhm (z) |

With the nets defined, the node guesses, their generator and the 100 MOhm shunt were removed
from every bench.

## Runs before and after
`signoff sim signoff/hacif.toml BENCH --corner C`, schematic except gm_main (extracted), on this
machine with up to eight other runs beside them, so CPU seconds (user plus system of the whole
run) compare only roughly. "Before" is commit d5cd308, "after" the tree of commit 988812d (ac at
tt and ss_cold, osc_margin and sq at tt also ran on the first version of sq's latch switches,
which differs only in calibration). Runs with `--samples 0` unless marked.

| bench at tt | before, CPU s | after, CPU s | note |
|---|---|---|---|
| ac, with its 8 mismatch samples and 2 temperature crossings | 1046 | 427 | both at once, 18:20 to 18:37 |
| kick | 187 | 230 | run at different times and loads |
| im3 | 170 | 192 | run at different times and loads |
| startup | 175 | 154 | |
| cmfb | 135 | 114 | |
| sq | 21 | 22 (17 on the final latch switches) | |
| osc_margin | 26 | 32 (20 on the final latch switches) | falls back after, see below |

Fallbacks to the transient operating point:

- Before (d5cd308): ac at tt fell back at mismatch samples 5, 7 and 8 (22 source steppings in its
  11 runs); the tree of d5cd308 without the shunt fell back in im3 at ss_cold, so its guesses
  needed the shunt.
- After: no fallback in ac at ss_cold and ff_hot (with their temperature crossings), kick, im3
  and startup at tt, ss_cold and ff_hot, cmfb and STARTUP_LATCH at tt, sq at all three corners.
  Source stepping still starts once in some runs (kick, im3 and startup at tt, im3, kick and
  startup at ff_hot, cmfb at tt, 4 times in ac at ff_hot) and completes each time.
- Still falling back: ac at tt, mismatch sample 8, as before the change (listed in
  `doc/notes/operating_point.md` for CI too); the filter's own guesses do not cover that sample.
  osc_margin, in the AC analysis's operating point at tt, ss_cold and ff_hot (before: at
  ss_cold and ff_hot in CI, not at tt). Its cause is outside these blocks: the same deck with
  gm_in, g21 and g12 given calen low found every operating point without the fallback, and with
  the two bench cells removed it still fell back. The bench holds gm_in, g21 and g12 cut (calen
  high), whose inner nets were then still left to leakage (design review V1). No guess or shunt was
  added there.

## Effect on the figures
Removing the 100 MOhm shunt raised the filter's gain at tt from 1.79 to 2.17 dB (ac, tt; kq 1.006
to 1.026, same trim code 5, centre within 0.002 MHz). The blocks' switches do not cause it: the
tree of d5cd308 with the guesses but without the shunt gives 2.18 dB. 10 nS on every node of the
filter, not only on the four resonator nodes, loaded it by that much; every row stayed met.
sq_off at ss_cold printed 0.13 nA before and after; signoff read so small a figure as a unit
error ("not measured") until the bench declared `as_printed = ["idd_off_ua"]`.

## After the cut cells' inner nets were driven
The cut cells' rails and inner nets are now held at vcm as well (`doc/notes/cut_cells.md`).
Operating points that still fall back to the transient one, and what was found (scratch copies
of the signoff runs' decks, one `op` each, ngspice by hand):

- osc_margin at ff_hot: still falls back in both of its operating points (commit 6c92ee3). With
  gm_in, g21 and g12 at calen low it does not; with gm_in alone cut it falls back once, with g12
  alone cut not at all. Node guesses at vcm on every net of the three cells, KLU, and gmin
  stepping each left it falling back. Cause not found; the transient operating point gives the
  row's figure (2.74 against at least 1.5).
- The filter at ss_cold and 1.32 V (the slow, high-supply crossing), with V_ctr 0.70 V: every
  operating point falls back, with the node guesses as they are, with guesses set to the
  solution's own values (vcm 0.643 V, vbp 0.658 V, CMFB controls 0.630 to 0.636 V), with none,
  with KLU and with gmin stepping; gm_cpl's replica at kff 0.25 or 1 alike. Newton's first
  iterations run to NaN (`optran` shortened to expose it: a singular matrix at an internal node
  of the CMFB's rppd and NaN on the kit resistors' thermal nodes). With the four calosc cells
  removed it converges by Newton; removing their pair, detector, returns or control device
  alone does not. A 10 GOhm shunt on every node (`rshunt=1e10`) converges it too; it was not
  added, since it would hide a net that only off devices touch. One AC run of the ac bench's
  search there then failed its transient operating point as well ("timestep too small"), so the
  rows at that crossing are listed in `signoff/pending` until the cause is found.
- The node guesses (`benches/nodeset_filter.inc`) follow the supply only: at fast process and
  1.08 V they guessed the slow corner's bias 0.11 to 0.19 V off, and every operating point of the
  SAR fell back there (`doc/notes/calibration.md`); guesses at that corner's own values
  converged by Newton. With gm_cpl's replica at kff 1 the same case converged without them.

## Fallbacks in the clean-clone CI run of commit fc565d4
signoff's notes name every filter bench as having at least one operating point through the
transient fallback. From the runs' logs (count of "Transient op started" a run): at ss_cold
(1.08 V, 0 C) ac 1, im3 2, im3_big 2, kick 3, startup 1, startup_latch 1, tran 1, noise 1,
trim 1 and cal 14 (the SAR's operating points, which now hold the trial code either way); at
ss_cold and 1.32 V ac 13 and cal 9 (not measured, above); at tt cal 1 and, over the mismatch
samples, ac 1 (samples 1 and 8), im3 1 (sample 8), cal 1 (sample 6) and res_match 1 (samples 2,
3, 4 and 7); none at ff_hot or at the temperature crossings. Before the cut cells' inner nets
and gm_cpl's replica changed (the tree of commit 988812d), ac, kick, im3 and startup ran at
ss_cold without a fallback, so one of those two changes, or the new draws they bring, moved the
slow corner's Newton start off its solution. The state checks (`state_ac`, `cal_state_cm`) read
at most 7.5 mV from vcm in every run, so no figure came from another DC state. Finding the
cause, and the node guess that follows process and temperature, are open.

## Failure: the slow corner's fallbacks after the cut cells' switches
Cause, from scratch copies of the ac bench's deck at ss_cold (1.08 V, 0 C; one `op` each,
ngspice by hand on the CI run's netlist of commit 01b7860): Newton from the guide failed and
source stepping failed (transient fallback, 18 to 20 CPU seconds). It converged by Newton with
the nine inner-net switches of gm_in removed, or of gm_cpl removed (2.5 and 2.8 s), and through
true gmin stepping with `gminsteps` left at its default (37.6 s); moving the switches' source
from vcm to the cell's own foot rail did not help. The nets Newton started far off were the
calibration controls: gm_in's and gm_cpl's calenb and each calosc's calb start at 0 V, the
calibration state, though calen is low, and every off-state switch they drive starts half on.
A guess at vdd on those seven nets alone converged by Newton (3.6 s); with the calosc nets their
off-state switches pull to vdd (tail source, start control, detector and limiter returns) and the
cut cells' head rails guessed too, 1.4 s. Fix: those guesses at their normal-mode levels in
`benches/nodeset_filter.inc`, with the reason beside them.

Runs after it, each `signoff sim signoff/hacif.toml BENCH --corner ss_cold --samples 0`
(schematic blocks, extracted gm_main; fallbacks, source steppings, CPU seconds; before, the CI
run of fc565d4): ac 0, 0, 11 (1 fallback, 415 s before), im3 0, 0, 120 (2, 601), im3_big 0, 0,
115 (2), kick 0, 0, 152 (3), startup 0, 0, 121 (1), startup_latch 0, 0, 285 (1), tran 0, 0,
173 (1), noise 0, 0, 11 (1), trim 0, 0, 33 (1), cal 0, 0 at ss_cold and both its temperatures
(14 fallbacks before). The rows' figures stayed where they were. At ss and 1.32 V the ac
search now measured (centre 0.023 MHz, ripple 0.79 dB) but still stepped 13 times and fell back
once; the guide's own error there was the rest (`doc/notes/operating_point.md`, "the guide off
at the crossings"), after which ac there ran without stepping.

osc_margin has its own guesses for the same nets (here gm_in, g21, g12 and the on cell are in
calibration): at tt its analysis's operating point no longer falls back; at ss_cold and ff_hot
its first operating point still does (once a run). Tried by hand at ss_cold, none of which
helped: guesses on the off cells' pulled nets, the resonator's nodes and bias from the guide,
every cut cell's rails and inner nets at vcm, removing the on cell, the off cell, g12 or g21 or
the limiter and load, gm_in in normal mode, V_ctr 0.70 V, gmin stepping. With all four calosc
cells removed it converges. Its figure is read at the transient operating point there (2.16 at
ss_cold, 2.74 at ff_hot, at least 1.5).

The cal bench's first operating point at ss and 1.32 V still fell back once after the guide's
change (and its SAR stepped 21 times, 908 CPU seconds): vsel's inverted mode net and each DAC
bit's inverted input start at 0 V in the same way. A scratch `op` with guesses on them at the
search's levels (manual high, code 0) converged by Newton (1.9 s against 29.2 s); with those
guesses in `benches/cal.inc` the cal bench at ss_cold, its temperature crossings and both
supply crossings ran without a fallback or a stepping (1.32 V: 304 CPU seconds; cal_centre
0.070 MHz, osc_offset +0.007 MHz there). res_match, which builds the resonators from their
blocks without the top level, fell back in mismatch samples 2, 3, 4 and 7 of the CI run; with the
guide's fitted values and the cut-cell controls guessed on its own nets, its nine runs at tt
(nominal and eight samples) ran without a fallback and gave the same resonances.

## The model's block bench at the slow corner
In the clean-clone CI run of 37f3d9b (its decks are those of 5c7e6bf) the model's block
bench at ss_cold and the found V_ctr fell back to the transient operating point once; tt, ff_hot
and every V_ctr point of the tuning curve did not. A scratch rerun of that run's deck, unbuffered
and with each analysis marked, places it at the first point of the DC sweep (`vsw` at -1, the
end of the swept range), not at the bench's own `op`, which converges by Newton from the
netlist's operating point (`model/blocks.py`). Cause, as far as examined: the sweep starts at its
far end, away from the operating point that its node guesses describe; nothing further was run.
Fix, not built or tried yet: sweep from 0 outward in two halves, so that each starts from the
operating point.
