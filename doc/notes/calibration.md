# Calibration against a reference clock: the analog side

HACIF centres itself by measuring the filter, not a replica. When calen is high, gm_in, g12 and
g21 have both supply rails moved to vcm (their devices stay on the nodes, with no current and no
transconductance; `doc/notes/cut_cells.md`), a `calosc` at every resonator node
turns each resonator into an oscillator at its own frequency, and a `sq` on a1 and on a2 turns
the two nodes into the clocks r1clk and r2clk. b1 and b2 carry the limiter's input stage
(`sq_load`), so that all four nodes carry one load in both modes. The tuning logic counts both
edges of each clock over a window of 200 cycles of the 20 MHz reference (10 us), sets the ten
bits of `vdac` from the top, keeps a bit while the two counts' sum is below the target, and
holds the final code in normal operation.

## Target

A count of both edges over 10 us is 20 per MHz for one clock, so the sum of the two counts is
40 per MHz of the resonators' mean frequency (25 kHz a count). The oscillation differs from the
normal-mode centre at the same V_ctr by a fixed amount: the coupling and input cells are off, the
oscillators' pairs add their on-state capacitance, and the centre of the coupled response is the
mean of the resonators' own frequencies only to first order. The target count absorbs that
amount at tt, 1.2 V and 27 C. It is one constant, `cal_target` in `benches/cal_target.inc`,
which the logic shares:

| constant | value |
|---|---|
| reference | 20 MHz |
| window | 200 reference cycles |
| target | 3186 counts (a mean oscillation frequency of 79.650 MHz) |

The target comes from the short route at tt (cal bench, `signoff sim --corner tt --samples 0`,
trapezoidal cal transient, tree of dcbc813 with that transient, 2026-12-25): the oscillators' line
(77.559 MHz at the first window's V_ctr of 0.5723 V, 103.8 MHz/V) crossed the normal-mode centre
of the search (80.002 MHz at V_ctr 0.5925 V) at 79.661 MHz, 0.341 MHz below it, so the target is
3186 counts, the nearest count. The row `osc_offset` holds the remainder at every corner, crossing
and sample to 0.2 MHz. It was 3184 counts while the cal transient used gear, whose damping read
the oscillation 31 to 48 kHz low (doc/notes/time_step.md, "Trapezoidal integration in the
transients").

## The short route

A whole calibration is 10 bits of 12 us of the whole filter, about three hours of ngspice, so CI
takes a short route in `benches/cal.inc` at every corner, at both crossings, over the eight
mismatch samples, and once with a tone on the input (`benches/cal_tone.sp`):

1. The bench's own search (`benches/tune.inc`) centres the filter in normal mode and trims it.
2. One transient in calibration with `vdac` driving V_ctr through the selector `vsel` (manual
   low): calen rises at 20 ns; the DAC holds code a, about 20 mV under the found V_ctr on its
   transfer, until 0.76 us and code b, 40 mV (50 LSB at 1.2 V) above it, after. Five periods of
   each clock from 0.68 us and from 1.10 us give each oscillator's frequency in each window, and
   each window's frequency is paired with that window's mean V_ctr; so a line for each.
3. The SAR runs on those lines as the logic does, in normal mode with manual high, so that the
   pin holds the filter at the found V_ctr and the DAC's output is unloaded: for each trial code,
   its calibration V_ctr is the DAC's unloaded output less the drop measured in the first window
   (code a unloaded less window a's mean V_ctr); each line gives its clock's frequency there,
   each count is floor(2 f 10 us), and the bit is kept while the sum is below the target.
4. An AC run in normal mode with the DAC driving V_ctr at the selected code gives the calibrated
   centre, the midpoint of its -3 dB edges.

Every AC run of the search and every operating point of the SAR and of the final AC checks the
filter's working state (`benches/state.inc`: the worst node common mode from vcm); a search run
off it steers nothing, and a SAR or final run off it makes the calibrated centre read 1000 MHz.

The bench prints `cal_centre_mhz` (the calibrated centre less 80 MHz, in magnitude),
`osc_offset_mhz` (the lines' mean frequency at the selected code's calibration V_ctr, less the
normal-mode centre at the same code, less the target's offset), the smallest and largest
amplitude of the four nodes in the second window, the code and its V_ctr in normal mode, and
`cal_state_cm_mv`, `vctr_drop_cal_mv`, `vctr_drop_norm_mv`, `vctr_pin_ua` and
`vctr_settle_lsb` (below). The oscillators' start-up margin is a row of its own on
`benches/osc_margin.sp` (code 0, V_ctr 1.00 V).

## The DAC driving V_ctr

In the cal bench `vdac` drives V_ctr through `vsel` (src/vsel.sp), two CMOS transmission gates
that the manual pin switches: the pin's gate for the search and the SAR's operating points, the
DAC's for the calibration transient and the final AC. Both gates stay driven in both modes (the
pin by the bench's source behind 10 kOhm, the DAC's output by its ladder). Its on-resistance is
at most 4.7 kOhm, at ss, 1.08 V and 0 C with V_ctr at 0.55 V where neither device has much
drive, and 0.1 to 0.5 kOhm at tt and ff (a DC sweep of the gate alone, 0.36 to 1.03 V).

The second window starts 0.34 us after the code step: behind the DAC's 47 kOhm at ss_cold the
net's 1.3 pF and the selector's estimated 0.1 pF settle with about 66 ns, and 40 mV needs 4.8
of them for 0.5 LSB. `vctr_settle_lsb`, V_ctr's move from the window's start to the run's end,
shows what is left. Each window's frequency is paired with its mean V_ctr over both clocks'
five periods. The drop behind the DAC in calibration is code a's unloaded output (an operating
point in normal mode with the pin's gate on) less window a's mean V_ctr; no operating point can
be found with calen high, so each trial code's calibration V_ctr is its unloaded output less
that drop. A drop over 50 mV is taken as a failed reading, and the calibrated centre then reads
1000 MHz.

Runs (`signoff sim signoff/hacif.toml cal --corner C --samples 0`, gm_main extracted, the other
blocks schematic, the decks of commit 6c5871f; no transient operating point in any log, and
source stepping once, in the search at ff_hot; with `--corner` each corner also ran the
crossings' 0 and 80 C, and the corner's own temperature twice):

| corner | code a / b | window a, b mean V_ctr | settle | drop in cal / normal | pin current | code | cal_centre | osc_offset | state |
|---|---|---|---|---|---|---|---|---|---|
| tt | 309 / 359 | 0.5723, 0.6121 V | 0.13 LSB | 0.010 / 0.038 mV | 1.1 nA | 333 | 0.054 MHz | -0.007 MHz | 2.9 mV |
| tt, 80 C | 417 / 467 | 0.6583, 0.6981 V | 0.08 LSB | 0.050 / 0.088 mV | 2.8 nA | 441 | 0.046 MHz | +0.034 MHz | 2.4 mV |
| tt, 0 C | 274 / 324 | 0.5445, 0.5842 V | 0.33 LSB | 0.001 / 0.027 mV | 0.7 nA | 300 | 0.071 MHz | -0.061 MHz | 2.9 mV |
| ss_cold | 552 / 608 | 0.6893, 0.7292 V | 0.21 LSB | -0.021 / 0.026 mV | 0.5 nA | 578 | 0.111 MHz | +0.109 MHz | 7.5 mV |
| ss_cold, 80 C | 927 / 983 | 0.9580, 0.9979 V | 0.04 LSB | 0.062 / 0.198 mV | 5.3 nA | 945 | 0.203 MHz | +0.191 MHz | 10.5 mV |
| ff_hot | 134 / 180 | 0.4764, 0.5167 V | 0.12 LSB | 0.036 / 0.056 mV | 2.2 nA | 159 | 0.287 MHz | -0.362 MHz | 7.6 mV |
| ff_hot, 0 C | 78 / 124 | 0.4273, 0.4675 V | 0.18 LSB | -0.001 / 0.021 mV | 0.7 nA | 102 | 0.243 MHz | -0.354 MHz | 3.4 mV |

Code b is 40 mV over code a on the DAC's transfer: 50 LSB at 1.2 V, 56 at 1.08 V, 46 at 1.32 V.
At the review's commit d5cd308, with V_ctr from the pin at the unloaded DAC's value, the same
rows read cal_centre 0.051 (tt), 0.110 (ss_cold), 0.199 (ss_cold, 80 C), 0.291 (ff_hot) and
0.245 MHz (ff, 0 C), and osc_offset -0.012, +0.114, +0.189, -0.368 and -0.357 MHz: the DAC and
its selector move them by under 0.01 MHz, and osc_offset still misses at ff_hot and ff, 0 C
(the open item below). Every operating point of the search, the SAR and the final AC sat within
10.5 mV of vcm (`cal_state_cm`, at most 50 mV). A run took about 340 CPU seconds (the three runs
of a corner: 1010 s at tt, 972 s at ss_cold, 1038 s at ff_hot, with four to six other ngspice
runs on the machine's eight cores), against about 290 s before (the README's CPU table): the
transient is 0.23 us longer for the later second window. The ac bench's search at tt read
`state_ac` 2.0 mV (1.8 mV at 80 C, 2.0 mV at 0 C; 193 CPU seconds for the three runs). With
the 50 mVpp tone at 80.5 MHz on the input (`cal_tone`, tt, 341 CPU seconds) the code is 333 as
quiet and cal_centre 0.054 MHz (0.051 at d5cd308).

## Failure: the V_ctr net's 0.41 uA was the benches' rshunt

Review V4 of d5cd308 reads 0.41 uA into the V_ctr pin at ss_cold as the MOS models' gate
current, about 15 mV behind the DAC's resistance. In the cal bench, which has no `rshunt`, the
pin draws 0.5 to 5 nA and the drop behind the DAC is under 0.2 mV (table above). Cause: `.option
rshunt=1e8` in `benches/nodeset.inc` puts 100 MOhm from every node to ground, the PSP models'
internal nodes too, so every gate on V_ctr draws V_ctr / 100 MOhm for each internal gate node.
One `sg13_lv_nmos` (16 um, 0.5 um) with its gate at 0.6 V draws 48 pA alone and 12 nA with the
option. The ac deck's own operating point at tt and V_ctr 0.593 V gives 0.337 uA through the
pin's 10 kOhm with the option and 1.0 nA without it; at ss_cold (V_ctr 0.90 V) 0.51 uA and
2.0 nA, at ff_hot (0.60 V) 0.35 uA and 6.3 nA (scratch copies of the ac deck of e3d8195, one
`op` each, schematic blocks and extracted gm_main). Fix: the V_ctr pin's current, the drops
and the README's pin table come from the cal bench, and the short route still measures the drop
rather than assume it. The option stays in the benches that need it for the calibration blocks'
off nets (review V1) until those nets are driven; meanwhile it loads every gate net of those
benches by about V / 100 MOhm a device, bias nets included.

## Failures met

The first cut read the clocks from 0.55 us and from 1.1 us with the step at 0.75 us. At tt its
first window gave 78.9 MHz where the node's zero crossings gave 77.54 MHz, and the line's slope
came out at 70 MHz/V against 104 MHz/V of the normal-mode centre. Cause: the amplitude loop
rings after the start. The swing overshoots to 120 mV a side, is cut to 3 mV by 0.4 us and
settles near 25 mV by 0.7 us, and at 3 mV the limiter's output is not a clean clock. The node's
frequency itself moved by less than 0.1 MHz through that ringing (77.50 to 77.58 MHz at 0.1 us
intervals), and after the step it settled within 0.1 us at 103 MHz/V. Fix: the first window from
0.76 us, the step at 0.84 us, the second window from 0.95 us. The amplitude loop's ringing at
the start is left as it is: the logic waits 2 us before its first window.

The first cut also ran the transient at reltol 1e-4 over 1.3 us, 8.5 CPU minutes a run at tt.
At reltol 1e-3 for the transient alone the frequencies moved by 8 to 9 kHz (78.905 against
78.897 MHz and 78.834 against 78.843 MHz in the first window at tt), well within the count's
25 kHz.

## Failure: the transient stopped at ff_hot and 0 C

After the cut to the filter's own operating-point guesses, the cal transient at ff_hot and 0 C
(the fast and cold crossing) stopped at 0.501 us with "timestep too small", naming node ibias,
at reltol 1e-3 and a 100 ps step with ngspice's default sparse solver. gmin 1e-11 did not
change it, and a 1 GOhm rshunt on every node stopped it earlier. Three runs of that case
(`signoff sim signoff/hacif.toml cal --corner ff_hot --at temp=0`, schematic blocks and gm_main
extracted, one ngspice thread each, sharing the machine with four other runs) went through:

| change for the transient | CPU time | cal_centre | osc_offset | code |
|---|---|---|---|---|
| reltol 1e-4 | 663 s | 0.245 MHz | -0.343 MHz | 102 |
| 50 ps step | 578 s | 0.245 MHz | -0.308 MHz | 102 |
| KLU for the whole deck, 100 ps step, reltol 1e-3 | 330 s | 0.245 MHz | -0.357 MHz | 102 |

Fix: the cal transient alone runs with the KLU solver (`option klu` before it and `option
sparse` after it in `benches/cal.inc`); its step and reltol stay. With KLU for the whole deck,
ff, 0 C went through, but over the mismatch samples the search's operating points failed Newton
and source stepping and fell back to a transient operating point, which found another DC state
of the filter: at tt sample 7 each AC run of the search after such a fallback read a centre near
89 MHz, far from the runs before and after it, and the AC at the selected code read 77.8
MHz, a calibrated centre 2.18 MHz off (clean-clone CI run
of commit 6ab6a0a, which also used KLU in every filter bench: there gm_im3 at tt sample 2 and
osc_margin at two corners lost their operating point, and noise and the model's block benches
stopped, since ngspice has no noise analysis with KLU). With KLU for the transient only, ff,
0 C took 300 CPU seconds and gave the same figures as the whole deck on KLU (code 102,
cal_centre 0.245 MHz, osc_offset -0.357 MHz), with no transient operating point. At
tt the whole deck on KLU gave code 333 where the sparse solver gave 334 (cal_centre 0.051
against 0.034 MHz, osc_offset -0.012 against -0.020 MHz), so the target's count stays the
nearest. The step
itself moves the oscillators' frequencies: at tt with KLU a 50 ps step moved osc_offset from
-0.012 to +0.031 MHz. The target is set with the bench's own step, so what reaches the rows is
the change of that error between corners, not the error itself.

## Failure: the SAR read code a's DAC output at fast process, 1.08 V and 80 C

`signoff sim signoff/hacif.toml cal --corner ff_hot --samples 0 --at vdd=1.08` (row
`cal_centre_fast_low_supply`, at most 0.3 MHz; gm_main extracted, the other blocks schematic,
commit f96c2eb) read cal_centre 22.79 MHz. The search centred the filter (V_ctr 0.5471 V, 0.038
MHz off), and the transient gave good lines (window a 77.65 MHz at 0.5273 V, window b 81.3 MHz
at 0.5674 V, drop in calibration 0.08 mV), but the SAR ended at code 1019, and the final AC
with the DAC driving sat at V_ctr 1.021 V with `vctr_drop_norm_mv` -494.

Cause: the bench. The bit sources carry the transient's code step as their waveform (code a,
326, until 0.84 us, then code b), and the SAR set each trial only as their dc value. An `op`
uses the dc value, but ngspice's transient operating point, which it falls back to when Newton
and source stepping fail, takes each source's waveform at time 0 (a source `dc 1 pwl(0 0.3 1
0.3)` on a resistor reads 1 V from a plain `op` and 0.3 V after `optran 0 0 0 100n 10u 0`). Here
11 of the SAR's 12 operating points fell back, so the DAC held code a in each: at trial codes
326, 512, 768 and 1019 alike the bit sources and the DAC's bit pins were code a's (bits 8, 6, 2
and 1), its ladder nodes did not move (n0 0.3264 V, n8 0.6075 V, the MSB leg l9 at 0 V), and
dacout read 0.5274 V, code a's output (0.5272 V on the transfer); manual was at 1.08 V, the
selector's inverse at 0 V, and V_ctr 0.5471 V from the pin (a scratch copy of the run's deck with
the search and the transient left out, one `op` a trial). Each trial's V_ctr was thus window a's,
each count window a's 77.65 MHz against the target's 79.6 MHz, and every bit was kept but bit 2,
whose operating point converged by source stepping. The final AC's operating point converged
too, at code 1019; the drop of -494 mV is code a's output from the SAR's last, fallen-back
operating point less the V_ctr of code 1019. At 0 C and 1.08 V, and at 1.32 V, the SAR's
operating points converge, and the same deck gave cal_centre 0.121 MHz at 0 C.

Why they fall back there: the node guess (`benches/nodeset_filter.inc`) follows the supply
alone, fitted through ss_cold at 1.08 V, tt at 1.2 V and ff_hot at 1.32 V, so at 1.08 V it
guesses the slow corner's state: vcm 0.640 V, vbp 0.421 V, vbn 0.474 V and the CMFB controls
0.346 V, where fast process at 80 C and 1.08 V sits at 0.496, 0.536, 0.361 and 0.515 to 0.541 V
(the transient's operating point at code a), 0.11 to 0.19 V off on every guessed net. Newton
from there did not converge within itl1's 2000 iterations, and source stepping failed. The
search's AC runs fell back in 12 of 15 as well, harmlessly, since in the search every source's
waveform equals its dc value. The guess is left
as it is (`doc/notes/operating_point.md`); each fallback costs time, not accuracy, once the
sources agree.

Fix: `benches/cal_bits.inc` sets each bit source's waveform to the trial bit as well as its dc
value (`benches/cal_step.inc` lays its step over that for the transient), and `benches/cal.inc`
sets calen's waveform back to low before the SAR, so that an operating point found either way
holds the trial code in normal mode. The SAR's toy case (`tests/test_cal_sar.py`) now runs once
with the step left on the bit sources and every `op` sent straight to the transient operating
point: code 284 as the brute force gives, and 1023 with the old `cal_bits.inc`.

Runs after the fix (`signoff sim signoff/hacif.toml cal --corner C --samples 0 [--at vdd=1.08]
--out /work/runs/A/NAME`, gm_main extracted, the other blocks schematic, the uncommitted tree on
f96c2eb; transient fallbacks counted in the whole log):

| run (NAME), case | code a / code | drop in cal / normal | fallbacks: search, after it | cal_centre | osc_offset | state |
|---|---|---|---|---|---|---|
| cal_ff_lv, ff_hot, 1.08 V (80 C) | 326 / 356 | 0.077 / 0.100 mV | 12 of 15, 12 | 0.115 MHz | -0.106 MHz | 2.6 mV |
| cal_ff_lv, ff_hot, 1.08 V, 0 C | 224 / 253 | 0.028 / 0.036 mV | 0, 0 | 0.121 MHz | -0.234 MHz | 3.2 mV |
| cal_tt, tt | 309 / 334 | 0.031 / 0.039 mV | 0, 0 | 0.032 MHz | -0.019 MHz | 2.9 mV |
| cal_tt, tt, 80 C; 0 C | 441; 300 | | 0, 0 | 0.046; 0.073 MHz | +0.052; -0.064 MHz | 2.4; 2.9 mV |
| cal_tt, tt, 1.08 V; 1.32 V | 465; 239 | | 0, 0 | 0.005; 0.066 MHz | +0.007; -0.074 MHz | 5.7; 0.5 mV |

The failing case now selects code 356 (V_ctr 0.5488 V in normal mode); the command's second
run at 80 C gave the same figures. At 0 C and 1.08 V the figures are those of the run before the fix, whose operating
points did not fall back either (cal_centre 0.121 MHz, osc_offset -0.234 MHz: the open item
below). No tt run stepped or fell back, so every operating point there took the dc values as
before and the fix cannot move a tt figure; tt reads 0.032 MHz at code 334, against 0.054 MHz at
code 333 in the table above (commit 6c5871f), a change from the 14 commits between, not from
this fix.

The guess is the cause of the fallback: the scratch copy with vcm, vbp and vbn guessed at 0.496,
0.536 and 0.361 V and the CMFB controls at 0.53 V converged by Newton alone at all four trial
codes (no stepping, no fallback), where the supply's fit fell back at each. A guess that follows
process and temperature as well as the supply would spare the fast, low-supply case its 24
fallbacks (12.5 and 13.1 minutes of wall time for its two runs, against 5.7 minutes at 0 C and 5.3
to 6.4 minutes for each tt run, on the shared machine); it is left for the node guess's own note.

## Parts of the offset

The oscillation's offset from the normal-mode centre, split at the review's point (V_ctr 0.70 V
from the pin, trim code 3) at tt, ss_cold and ff_hot, in MHz. `benches/offset_parts.sp` holds the
two resonators with gm_in, g12 and g21 and the calibration blocks as in the filter (the far sides
of the couplings at vcm) and gives each resonator's own frequency (the peak of its node's
response to a small current) with the cut cells on, then cut, and the two oscillators' mean
frequency in calibration (20 periods from 1.1 us) with its amplitude; `benches/offset_mid.sp`
gives the whole filter's coupled response in normal mode at the same point, whose -3 dB
midpoint is the normal-mode centre. The columns:

- own frequency: the mean of the two resonators' own frequencies, cells on;
- cut cells: that mean with gm_in, g12 and g21 cut, less the same with them on (oscillators off);
- pull: the oscillators' mean frequency less the resonators' own with the cells cut;
- midpoint: the own frequency, cells on, less the coupled response's -3 dB midpoint;
- V_ctr drop: the change of the DAC's drop between the modes, from the `cal` runs (under 0.05 mV
  at every corner, `doc/notes/calibration.md` above), times the slope: under 0.01 MHz, so it has
  no column;
- offset: oscillation less midpoint, the sum of the three parts;
- amplitude: peak a side of the larger oscillator.

Runs: `make offset-parts` (`signoff sim studies/offset_parts.toml offset_parts offset_mid --corner
C --at vctr_set=0.70 --at code=3`), schematic with gm_main extracted. "d5cd308": that commit with
the two benches added; "rails at vcm": commit f96c2eb (cut cells' rails and inner nets at vcm,
calibration blocks' nets driven, no shunt); "gm_cpl kff 1": the same with gm_cpl's replica at
kff 1 (`src/gm_cpl.sp`), the design as it stands.

| corner | design | own frequency | cut cells | pull | midpoint | offset | amplitude |
|---|---|---|---|---|---|---|---|
| tt | d5cd308 | 89.208 | -0.135 | -0.125 | -0.168 | -0.428 | 24.8 mV |
| tt | rails at vcm | 89.210 | -0.134 | -0.128 | -0.149 | -0.411 | 24.8 mV |
| tt | gm_cpl kff 1 | 89.151 | -0.119 | -0.127 | -0.152 | -0.398 | 24.8 mV |
| ss_cold | d5cd308 | 79.351 | -0.043 | -0.117 | -0.199 | -0.359 | 21.0 mV |
| ss_cold | rails at vcm | 79.353 | -0.042 | -0.119 | -0.116 | -0.278 | 21.0 mV |
| ss_cold | gm_cpl kff 1 | 79.376 | -0.098 | -0.119 | -0.123 | -0.341 | 21.0 mV |
| ff_hot | d5cd308 | 98.873 | -0.583 | -0.168 | -0.102 | -0.854 | 30.7 mV |
| ff_hot | rails at vcm | 98.867 | -0.388 | -0.164 | -0.270 | -0.823 | 30.7 mV |
| ff_hot | gm_cpl kff 1 | 98.556 | -0.129 | -0.164 | -0.207 | -0.500 | 30.7 mV |

The target absorbs the offset at tt (-0.40 MHz); osc_offset is what is left. At d5cd308 the cut
cells were the largest part and most of its spread: -0.58 MHz at ff_hot against -0.14 at tt. The
review read it as the leakage-set rails. Holding the rails and the inner nets at vcm
(`doc/notes/cut_cells.md`) took 0.19 MHz of it at ff_hot and nothing at tt; the midpoint moved
too, since the same change removed the benches' 100 MOhm shunt from every node
(`doc/notes/defined_states.md`), so the offset at ff_hot hardly changed. The rest of the cut
came from g12 and g21 alone (`benches/res_cut.sp` with one kind of cell cut at a time, ff_hot:
cutting g21 moved resonator 1 by -0.46 MHz, g12 resonator 2 by -0.53 MHz, gm_in resonator 1 by
-0.01 MHz; a coupling cell's input side moved the other way, +0.11 MHz). Their feed-forward
replica at the default kff 0.25 is drawn at the kit's minimum width (0.15 um for 0.03 um) and
carries more than its share, so each cell pushed 14 uA of common-mode current into the nodes
(ff_hot, V_ctr 0.70 V); the resonator's CMFB took it back from gm_main, and the cut moved that
operating point and the resonance with it. Attempt 3, gm_cpl's replica at kff 1 with its diode
at 4 x (7.8 uA pushed, 14 uA more supply a cell), brought the cut part to -0.10 to -0.13 MHz at
all three corners and the offset's spread from 0.50 to 0.16 MHz. What is left at ff_hot is the
midpoint (-0.21 MHz, the coupled response against its resonators at a higher kQ) and the pull
(-0.16 MHz, the oscillators' pairs at a larger amplitude). The calibrated rows at every corner
and crossing are in the README's results, from the CI run.

At one corner the offset changes little with V_ctr. With the bench's V_ctr forced and the mean
of the four clock readings taken against the centre of an AC run at the same V_ctr (tt, sparse
solver, scratch copies of the benches of commit 4e0a91b):

| V_ctr | centre | oscillation less centre |
|---|---|---|
| 0.50 V | 68.53 MHz | -0.443 MHz (-0.65 %) |
| 0.59 V | 80.00 MHz | -0.42 MHz (-0.52 %) |
| 0.75 V | 92.30 MHz | -0.372 MHz (-0.40 %) |
| 0.97 V | 101.53 MHz | -0.353 MHz (-0.35 %) |

So the spread over the corners comes from process and temperature, not from where V_ctr sits.

Attempts on osc_offset at fast process:

Attempt 1 (the a and b cells of each resonator sharing the integrator output h, so that the two
tails follow one drive): ff_hot -0.289 MHz (from -0.366), tt +0.032 MHz, the same codes, with
amplitudes 29.7 to 32.4 mV at ff_hot and 23.9 to 25.9 mV at tt. It was not kept: each cell's
integrator input c still needs its own current balance, and the cells sharing c as well failed
over the mismatch samples (`doc/notes/calosc.md`).

Attempt 2 (the cut cells' rails and inner nets at vcm): osc_offset -0.272 MHz at ff_hot and
-0.360 at ff and 0 C (`signoff sim signoff/hacif.toml cal --corner ff_hot --samples 0` on commit
f96c2eb).

Attempt 3 (gm_cpl's replica at kff 1, kept): osc_offset -0.029 MHz at ff_hot, -0.196 at ff and
0 C, +0.001 at ff_hot and 1.08 V, +0.008 at tt, +0.079 at tt and 80 C, +0.114 at ss_cold and
+0.058 at ss_cold and 80 C (the same command at each corner, the uncommitted tree after
f96c2eb with the change).

In the clean-clone CI run of commit 0e339dc (whose only change here was the operating-point
guide) the SAR at ff and 0 C selected code 103 where the run of fc565d4 selected 102. The
operating point before the calibration transient fell back to the transient one in that run, and
the transient's readings differ from the earlier run's in their fifth digit (the four nodes'
peak-to-peak amplitudes by up to 3 uV); the SAR's last comparison went the other way. Not traced
further. osc_offset read -0.210 MHz there (cal_centre 0.228 MHz), against -0.196 at code 102:
the row sat at its limit, and the last bit decided it. In the clean-clone CI run of commit
5c7e6bf, with the calibration transient on the trapezoidal rule and the target count at 3186
(`doc/notes/time_step.md`, and "Target" above), the SAR at ff and 0 C selected code 102 and
osc_offset read -0.159 MHz (cal_centre 0.051 MHz): the row is met, 41 kHz inside its limit. The
remaining parts at fast process (the midpoint at a higher kQ, -0.21 MHz at ff_hot, and the pull
at a larger amplitude, -0.16 MHz) are where further margin would come from.

## Failure: three block benches lost their rows

When gm_in and gm_cpl gained their calen port (commit 61a1adc), res_match, gm_im3_closed and
cmfb_loop still placed them with the old port list. ngspice stopped on "too few parameters for
subcircuit type gm_in", so rows res_match, res_match_mismatch, cell_im3_closed,
cell_im3_closed_corners and cmfb_alone_pm and _cm gave no value, and the planted fault with the
CMFB inputs swapped could catch nothing (clean-clone CI run of 6ab6a0a, which failed on them).
Fix: calen tied low in each of them, as in every manual-mode bench; in the run of 839fd2b they
gave res_match 0.035 MHz at tt, cell_im3_closed -79.43 dBc and cmfb_alone_pm 62.5 deg at tt, and
the fault is caught.
