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
| target | 3184 counts (a mean oscillation frequency of 79.600 MHz) |

The target comes from the short route at tt: the oscillators' line crossed the normal-mode
centre of the search (80.002 MHz at V_ctr 0.5919 V) at 79.589 MHz, 0.41 MHz below it, so the
target was set to 3184 counts, the nearest count. The row `osc_offset` holds the remainder at
every corner, crossing and sample to 0.2 MHz.

## The short route

A whole calibration is 10 bits of 12 us of the whole filter, about three hours of ngspice, so CI
takes a short route in `benches/cal.inc` at every corner, at both crossings, over the eight
mismatch samples, and once with a tone on the input (`benches/cal_tone.sp`):

1. The bench's own search (`benches/tune.inc`) centres the filter in normal mode and trims it.
2. One transient in calibration: calen rises at 20 ns, V_ctr sits 20 mV under the found value
   until 0.84 us and 20 mV over it after. Five periods of each clock from 0.76 us and from
   0.95 us give each oscillator's frequency at the two V_ctr, and so a line for each.
3. The SAR runs on those lines as the logic does: for each trial code the DAC's own operating
   point gives V_ctr, each line gives its clock's frequency there, each count is
   floor(2 f 10 us), and the bit is kept while the sum is below the target.
4. An AC run in normal mode at the selected code's V_ctr gives the calibrated centre, the
   midpoint of its -3 dB edges.

The bench prints `cal_centre_mhz` (the calibrated centre less 80 MHz, in magnitude),
`osc_offset_mhz` (the line's mean frequency at that V_ctr, less the centre there, less the
target's offset), the smallest and largest amplitude of the four nodes in the second window, the
code and its V_ctr. The oscillators' start-up margin is a row of its own on
`benches/osc_margin.sp` (code 0, V_ctr 1.00 V).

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

## Open: osc_offset at fast process

The oscillation's offset from the normal-mode centre is not one constant over the corners. At
80 MHz it is -0.40 MHz at tt (the offset the target absorbs), about -0.77 MHz at ff_hot and
about -0.21 MHz at ss_cold and 80 C, so `osc_offset` misses -0.2 MHz at ff_hot and at ff, 0 C
(figures in `signoff/pending` and the README's results). The calibrated centre still meets its
0.3 MHz there, only because the SAR keeps the largest code whose count is below the target,
which leaves the oscillation up to one code step (about 0.07 MHz at ff_hot) below it.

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
The oscillator cells' own pull on one resonator (on at amplitude against off) spans only -0.17
to +0.02 MHz over five conditions (`doc/notes/calosc.md`); the rest lies in what changes between
the modes: the cut cells gm_in, g12 and g21 (on in normal mode, off in calibration) and the
coupled response's centre against the mean of its resonators. The parts are not separated yet.

Attempt 1 (the a and b cells of each resonator sharing the integrator output h, so that the two
tails follow one drive): ff_hot -0.289 MHz (from -0.366), tt +0.032 MHz, the same codes, with
amplitudes 29.7 to 32.4 mV at ff_hot and 23.9 to 25.9 mV at tt. It was not kept: each cell's
integrator input c still needs its own current balance, and the cells sharing c as well failed
over the mismatch samples (`doc/notes/calosc.md`).

## Failure: three block benches lost their rows

When gm_in and gm_cpl gained their calen port (commit 61a1adc), res_match, gm_im3_closed and
cmfb_loop still placed them with the old port list. ngspice stopped on "too few parameters for
subcircuit type gm_in", so rows res_match, res_match_mismatch, cell_im3_closed,
cell_im3_closed_corners and cmfb_alone_pm and _cm gave no value, and the planted fault with the
CMFB inputs swapped could catch nothing (clean-clone CI run of 6ab6a0a, which failed on them).
Fix: calen tied low in each of them, as in every manual-mode bench; in the run of 839fd2b they
gave res_match 0.035 MHz at tt, cell_im3_closed -79.43 dBc and cmfb_alone_pm 62.5 deg at tt, and
the fault is caught.
