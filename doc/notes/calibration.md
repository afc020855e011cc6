# Calibration against a reference clock: the analog side

HACIF centres itself by measuring the filter, not a replica. When calen is high, gm_in, g12 and
g21 lose both supply rails (their devices stay on the nodes), a `calosc` at every resonator node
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
