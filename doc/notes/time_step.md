# Two-tone time step

The plan capped every transient at a 100 ps step, to be checked once against 50 ps within 0.5 dB
of IM3. The two-tone run is the largest CPU item of CI (the im3 bench runs at three corners and
eight mismatch samples), so the check was widened to 200 ps. Each pair below is one `signoff sim`
run of the im3 or im3_big bench on the schematic, `--samples 0`, with only the `tran` line's step
and maximum step changed (commit d82a8cc, 2026-12-23).

| bench | corner | 50 ps | 100 ps | 200 ps | largest difference | CPU at 50 / 200 ps |
|---|---|---|---|---|---|---|
| im3 | tt | -49.64 dBc | -49.66 dBc | -49.82 dBc | 0.18 dB | 242 / 81 s |
| im3 | ss_cold | -44.96 dBc | | -45.05 dBc | 0.09 dB | 258 / 80 s |
| im3 | ff_hot | -47.34 dBc | | -47.43 dBc | 0.09 dB | 273 / 123 s |
| im3_big | ss_cold | -33.48 dBc | | -33.53 dBc | 0.05 dB | 254 / 70 s |

The 200 ps step stays within 0.2 dB of the 50 ps record at every corner and at both tone levels,
so the two-tone benches run at 200 ps (62 points in an 80 MHz period). The 100 ps run at tt took
129 s. The other transients keep their own steps: kick 100 ps, the start-up benches 200 ps.

The tran bench (rows function and function_tt) moved from 100 ps to 200 ps after the calibration
blocks joined the filter: at tt its gain read 1.765 dB at 100 ps and 1.715 dB at 200 ps (0.05 dB,
against a window of 0 to 6 dB), and the run took 333 against 182 CPU seconds (one `signoff sim`
run each of the tran bench at tt with the KLU solver, extracted gm_main, other blocks schematic, only the `tran`
line changed, 2026-12-24). kick stays at 100 ps: its rows measure a ring-down, which the
integration's own damping at a longer step would make look faster.

The start-up benches were also run at 400 ps to save CPU, and stay at 200 ps: at tt
startup_latch took 241 CPU seconds against 347 s at 200 ps, but its 80 MHz gain after the
release (row latch_release_gain) fell from 1.71 to 1.15 dB, the integration's own damping at 31
points a period; startup_vctr_late took 177 s and read 1.94 mV (one `signoff sim` run each at
tt, sparse solver, 2026-12-24).

## Trapezoidal integration in the transients

Gear's second-order formula damps a resonance and shifts its frequency, the more the longer the
step, and at 400 ps that damping cost the start-up benches 0.56 dB of gain. The trapezoidal
rule has no damping, so several transients now use it at twice their former step. Each pair below
is one `signoff sim` run of the bench at tt on the schematic with only the `tran` line and the
method changed (extracted gm_main, tree of dcbc813, 2026-12-25); the gear figures are from the
clean-clone CI run of 9d9f991.

| bench | figure | gear | trapezoidal | CPU with trapezoidal |
|---|---|---|---|---|
| startup | cm_err_mv, idd_ma | 2.816 mV, 2.9615 mA at 200 ps | 2.816 mV, 2.9615 mA at 400 ps | 110 s |
| startup_ibias_late, startup_vctr_late | cm_err_mv | 2.816, 2.816 mV at 200 ps | 2.816, 2.816 mV at 400 ps | 149, 146 s |
| startup_latch | gain80_db, forced_mv | 2.106 dB, 416.9 mV at 200 ps | 2.181 dB, 416.9 mV at 400 ps | 204 s (347 s with gear at 200 ps) |
| startup_latch_vlo, startup_latch_vhi | gain_err_db | 0.059, 0.022 dB at 200 ps | 0.059, 0.022 dB at 400 ps | 203, 203 s |
| kick | decay_lo_db, decay_hi_db | -47.48, -76.12 dB at 100 ps | -47.50, -75.93 dB at 200 ps | 134 s (241 s with gear at 100 ps) |
| gm_im3 | im3_dbc | -82.36 dBc at 100 ps | -82.36 dBc at 200 ps | 71 s |

The small-signal gain at 80 MHz at the found V_ctr is 2.182 dB, so the trapezoidal latch figure is
the nearer one.

The three power-up benches without a check tone (startup, startup_ibias_late,
startup_vctr_late) measure the supply current and the node common mode 1 us after the last
event, so their step was tried longer again, and the tran bench's tone gain with them (one
`signoff sim` run of each at tt, nothing else changed, 2026-12-25):

| bench | figure | trapezoidal, 400 ps | 800 ps | 1.6 ns |
|---|---|---|---|---|
| startup | cm_err_mv, idd_ma | 2.816 mV, 2.9615 mA | 2.816 mV, 2.9615 mA | 2.816 mV, 2.9615 mA |
| startup_ibias_late | cm_err_mv | 2.816 mV | 2.8159 mV | 2.8159 mV |
| startup_vctr_late | cm_err_mv | 2.816 mV | 2.816 mV | 2.816 mV |
| tran | gain80_db | 2.1802 dB | 2.1984 dB | |
| kick | decay_lo_db, decay_hi_db | -46.99, -74.71 dB (against -47.50, -75.93 at 200 ps) | | |

The power-up benches now run at 1.6 ns and the tran bench at 800 ps (0.018 dB from 400 ps, against
a window of 0 to 6 dB). kick stays at 200 ps: at 400 ps its ring-down read 0.5 and 1.2 dB faster.
The latch benches measure the check tone's gain, so their longer step was checked at all three
corners (one `signoff sim` run of the three latch benches at tt, ss_cold and ff_hot at each step,
nothing else changed, 2026-12-25, beside a cal run; gain80_db against the small-signal 2.182,
2.623 and 2.427 dB):

| bench, figure | tt, 400 ps | tt, 800 ps | ss_cold, 400 ps | ss_cold, 800 ps | ff_hot, 400 ps | ff_hot, 800 ps |
|---|---|---|---|---|---|---|
| startup_latch gain80_db | 2.1812 | 2.1828 | 2.6005 | 2.5913 | 2.4390 | 2.5174 |
| startup_latch forced_mv | 416.9 | 418.2 | 547.7 | 547.7 | 354.8 | 354.6 |
| startup_latch_vlo gain_err_db | 0.044 | 0.044 | 0.323 | 0.322 | 0.007 | 0.005 |
| startup_latch_vhi gain_err_db | 0.016 | 0.015 | 0.082 | 0.085 | 0.002 | 0.001 |
| startup_latch_vhi forced_mv | 352.3 | 352.3 | 466.6 | 458.8 | 326.4 | 326.4 |
| CPU seconds, nine runs | 2326 | 1311 | | | | |

The largest move is 0.08 dB of gain at ff_hot, against a window of 0 to 6 dB (rows
latch_release_gain, latch_gain_vlo and latch_gain_vhi: at most 1 dB), and the node common modes
moved at most 0.04 mV, so the latch benches now run at 800 ps.

The two-tone benches stay with gear at 200 ps. At tt the im3 bench read -48.58 dBc with gear at
50 ps, -48.67 dBc with gear at 200 ps, -48.56 dBc trapezoidal at 200 ps and -47.92 dBc
trapezoidal at 400 ps: the longer trapezoidal step is 0.66 dB off, and at 200 ps the method saves
nothing worth the change. A shorter two-tone run was tried too: 1.3 us, so that the 1 us window
starts 0.3 us after the tones, read -48.36 dBc at tt against -48.67 dBc from 0.5 us (im3 bench
at tt, ss_cold and ff_hot, 2026-12-25), 0.31 dB, so the settling stays at 0.5 us.

The calibration transient keeps its 100 ps step with the trapezoidal rule. Each resonator clock's
frequency over the first window, in MHz (cal bench from its found V_ctr and code, tree of dcbc813):

| corner | gear, 100 ps | trapezoidal, 100 ps | trapezoidal, 200 ps |
|---|---|---|---|
| tt | 77.539, 77.512 | 77.576, 77.553 | 77.394, 77.506 |
| ss_cold | 78.235, 78.104 | 78.274, 78.135 | 77.444, 78.095 |
| ff_hot | 77.099, 77.147 | 77.134, 77.195 | 77.018, 77.155 |

Gear reads the oscillation 31 to 48 kHz below the trapezoidal rule at 100 ps. At 200 ps the
trapezoidal clocks read up to 0.8 MHz off their 100 ps figures, so that step is too long for the
limiter's edges. The trapezoidal run took 241, 249 and 259 CPU seconds against
285, 264 and 315 s with gear. The first window moved from 0.76 to 0.68 us and the run ends at
1.19 us, 0.08 us sooner: read from 0.60 us, the first window's frequencies were up to 22 kHz off
those from 0.76 us at ss_cold and ff_hot, where the amplitude loop settles last. The target
count moved with the method (doc/notes/calibration.md, "Target"): gear's low reading had been
absorbed in it.

The KLU solver for the start-up transients (which start from `uic`, so no operating point is
at stake) saved nothing: startup_latch at tt took 220 CPU seconds with it against 204 s with the
sparse solver, the same figures. Device evaluation is most of a transient's time: in the cal
transient at tt, 52 of 58 seconds over its first 0.25 us went to loading the matrix, 2.3 s (KLU)
or 6.7 s (sparse) to factoring it.

## Trim search

The Q trim used to read the gain at 80 MHz at all eight codes, and each of those runs starts its
operating point from the guide: 59 to 1004 Newton iterations, 28 of the ac bench's 42 seconds of
analysis at tt. The gain rises with the code by 0.9 to 1.5 dB a step in every run that printed all eight
(ac bench at tt, ss_cold and ff_hot, their crossings, and the eight mismatch samples at tt), so the search now guesses the code from code 0's gain in the centring's
last run and walks to the target's crossing, two to four runs. On the ac bench at tt and its four
crossings it chose the same codes and V_ctr, and every figure was unchanged, in 78 CPU seconds for
the five runs against 46 s for one before.

## Operating points from a guide of every node

Each operating point of the filter started Newton from the guide's 40 nets and the devices' own
starting values for the rest, about 220 iterations at tt (the cal bench's search: 1812 iterations
over its 8 AC runs, 27 CPU seconds). `tools/nodeset_fit.py` now fits every other node of the
filter the same way (benches/nodeset_nodes.inc), except gm_main's inner nodes, which the benches
take from its extraction, and the Q-trim cells' bit nets, which follow the trim code: with those
fitted at code 3 the operating point at ss_cold and code 0 needed 3976 iterations and the
transient fallback, against 20 without them. The ac bench over all its 15 runs (three corners,
four crossings, eight mismatch samples; `signoff sim signoff/hacif.toml ac`, 2026-12-25):

| guide | source steppings, transient fallbacks | CPU seconds | largest change of a figure |
|---|---|---|---|
| 40 nets (before) | 4, 1 (sample 6) | 470 | |
| every node but gm_main's inner nodes and the trim bits | 0, 0 | 209 | fc_err_mhz 0.00013 MHz, gmin_band 0.0004 dB |

The cal bench keeps the 40 nets alone. With every node guessed there too, its 16 runs (cal and
cal_tone: three corners, four crossings, eight mismatch samples, the tone; `signoff sim
signoff/hacif.toml cal cal_tone -j 4`, beside the latch runs above, 2026-12-25) took 5760 CPU seconds
against 5791 s with the 40 nets, and at ff_hot and 0 C the operating point before the calibration
transient failed ("timestep too small"), so that run gave no figure; the other runs read as
before (cal_centre 0.032 MHz at tt, osc_offset_slow_hot 0.0605 MHz). The cal runs' time is the
transient's, not their searches'.

## Block benches of the model

Every ngspice analysis finds its own operating point. The model's block bench at the found point
runs an `op`, an AC sweep, a DC sweep and 27 noise runs over one netlist of every block, each from
zero: 432 Newton iterations an operating point at tt, about 120 CPU seconds of the bench's 150.
`model/blocks.py` now runs the netlist's operating point once, and gives its node voltages to the
full bench as `.nodeset` lines: 5 iterations each, and the AC, DC and noise records read the same
to 1e-13 A (model bench at tt, 2026-12-25: every figure of the model unchanged, the model's
gain_err_db 0.00089 against 0.00088 dB). The guesses carry seven digits: with nine, the first
operating point took 2091 iterations and source stepping, against 5 with four to eight digits.
The common-mode and tone benches keep their plain start: the common-mode netlist's 2607 guesses
made each Newton iteration cost about 3.7 s, so its first operating point took 18.8 s in 5
iterations against about 20 s in 403 without them.

## Failure: CI still over its CPU budget

Cause: with every lever above, the clean-clone `.ci/run` of commit 5c7e6bf on two cores took
346.7 CPU minutes and 177.4 minutes of wall time (README, "CPU budget", per-bench table). The
transients' time points are fixed by their maximum steps, and each point costs the device
evaluation of the whole filter, calibration blocks included. The short route alone took 151.2 CPU
minutes against the architecture's 40: 15 cal runs of 6.7 to 10.9 minutes, each a 1.19 us
transient at 100 ps (12091 points at tt), whose length is the amplitude loop's settling (0.56 us
at tt) and the DAC's after the code step (0.34 us, five of its 66 ns time constants at ss_cold).
The machine's speed moves every figure: a run of the same commit on the same two cores, cut off
by a restart of the machine, logged each im3 run at 2.3 minutes at most, against 3.8 in the run
above.

Fix, not built yet: calibration blocks that settle sooner (a faster amplitude loop, a DAC that
settles in fewer of its time constants or a smaller code step), which shortens the transient
that every cal run carries; the model bench's transistor two-tone run only where a row reads it
(tt; 3.6 minutes at each of ss_cold and ff_hot); the start-up, latch and kick decks merged
behind one search; and the calibration blocks' device count (calosc, sq and sq_load are 314 of
the filter's 1007 MOSFETs in every normal-mode run). The row `ci_cpu` in `signoff/pending`
stays open.
