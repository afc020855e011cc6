# calosc: the calibration oscillator

During a calibration, a `calosc` on each side pair of a resonator node turns the resonator into an
oscillator at its own frequency. You place one on every resonator node (four in the filter) and
drive all of them from `calen`. The cell is `src/calosc.sp`, its testbench `benches/osc.sp`.

## Ports

| port | function |
|---|---|
| p, n | the two sides of a resonator node, DC at vcm, held there by the node's CMFB |
| calen | CMOS level, high = on; the inverse is made inside |
| vdd, vss | supply |

## Design

A cross-coupled NMOS pair (8 um at L 0.25 um a side) supplies the negative conductance. Its tail
is a wide control device on top of a current limit of six bias units, so the tail is at its
largest (about 27 uA at tt) until the amplitude loop cuts it back. PMOS returns fed from a
quarter-size replica of the tail give each side half the tail current back, so the node's
CMFB only carries the replica error.

The amplitude loop compares two currents that share one sink (about 4.5 uA at tt):

- a peak detector, 12 weak-inversion fingers with the gate on p and 12 with the gate on n,
  sources on a common node s with 150 fF;
- a reference device of 27 fingers with its gate on the node's common-mode tap.

With no swing the reference carries 27/24 of the detector's current. The detector's mean current
grows with the swing, by I0(A / n UT) in weak inversion, and the two currents are equal at about
25 mV peak a side. The amplitude then follows n UT, so it rises with temperature, and it does not
depend on the resonator's loss. The detector current is mirrored into node c and the reference
current out of it. An NMOS stage with a Miller capacitor of 71 fF and 0.65 MOhm in series
integrates the difference (the zero damps the loop), and its output h drives the tail through a
source follower. Because the integrator holds c at one gate voltage, the mirrors' drain voltages
do not move with the tail current. This is what makes the amplitude independent of the loss.

The bias current comes from a rhigh resistor of about 0.2 MOhm from vdd into an NMOS diode, so it
follows vdd and the resistor corner (26 uA supply per cell at ss_cold, 65 uA at ff_hot).

### Start-up

When calen rises, the following happens inside the cell:

1. calb falls and drives 14 fF into p. This gives a start kick of about 5 mV on that side only.
   The same capacitance goes from n to vss, so the node stays balanced in both states.
2. h was held at vdd while the cell was off, so the tail is at its largest as soon as the bias
   current flows.
3. c is held at vss for about 25 ns (0.5 MOhm with 48 fF from calb), until the detector and
   the reference have settled.

The oscillation overshoots once, to two to four times its final amplitude. The time until it is
within 10 % of its final amplitude and stays there is given below, from a 0.9 us copy of the
testbench. The smallest swing is taken from 0.1 us after the edge on, per 10 ns.

| corner | settled, code 3 / code 0 (us) | smallest swing (mV) | final (mV) |
|---|---|---|---|
| tt | 0.20 / 0.20 | 24.6 / 24.1 | 24.8 / 24.5 |
| ss_cold | 0.29 / 0.33 | 20.7 / 20.2 | 20.8 / 20.2 |
| ff_hot | 0.25 / 0.14 | 12.5 / 21.9 | 30.7 / 30.5 |
| ss, 80 C | 0.28 / 0.32 | 26.5 / 21.7 | 26.6 / 26.0 |
| ff, 0 C | 0.54 / 0.25 | 1.2 / 6.6 | 24.0 / 23.9 |

At ff, 0 C the swing still grows to about 120 mV before the loop acts, and the integrator then
holds the tail off until the swing has fallen to a few mV. Sizes alone did not cure this.

### Off state

With calen low, the bias switch opens the supply u of the detector mirrors, nb, c and e are
held at vss, h, ct, dq, mq and s are held at vdd, and dd, r and m (with cs through the tail
device) are tied to the common-mode tap x, so that the pair's gates, drains and source sit at one
voltage. Only leakage flows, and no net is left to it (`doc/notes/defined_states.md`). The PMOS pull-up on s matters for
the frequency. If s floats, the detector channels stay inverted when the cell is off. That adds
about 17 fF of differential capacitance that is not there when the cell is on.

## Testbench

`benches/osc.sp` builds resonator 1 as `benches/res_match.sp` does, with one calosc on a1 and
one on b1. gm_in, g21 and g12 take the same calen, so they are cut as in the filter (the figures
below were taken with them on, before the cells had their enable). calen comes from a bench source
through 1 kOhm with a 100 ps edge at 20 ns. The bench prints the following figures:

| figure | meaning |
|---|---|
| f_osc_mhz | frequency from 20 rising zero crossings of v(a1p) - v(a1n) from 1.1 us on, code 3, V_ctr 0.70 V |
| amp_mv | peak a side over the last 0.4 us, code 3, V_ctr 0.70 V |
| amp_lo_mv, amp_hi_mv | smallest and largest amplitude of the two transients (code 3 at 0.70 V, code 0 at 1.00 V) |
| t_start_us | time from calen's edge to the first 90 % crossing after the last swing above 110 %, slower transient |
| margin | 2 G_cell / (2 G_cell + Re Y_res) at the zero of Im Y_res, code 0, V_ctr 1.00 V, start state |
| idd_on_ua, idd_off_ua | supply of the cell on a1, settled on and before the edge |

For the margin, Y_res is the differential admittance at a1 with both cells on and no swing, and
G_cell comes from a third cell on a bench node at the node's common mode. A run takes about 3 CPU
minutes at tt. Run it as follows:

    signoff sim crossings/hacif_crossings.toml osc --corner ss_cold_hv

## Results

Schematic, from `benches/osc.sp` (the crossings use `--at temp=80` with ss_cold and
`--at temp=0` with ff_hot):

| figure | tt | ss_cold | ff_hot | ss, 80 C | ff, 0 C |
|---|---|---|---|---|---|
| f_osc_mhz | 91.955 | 81.671 | 102.15 | 71.017 | 115.47 |
| amp_mv | 24.7 | 20.8 | 30.7 | 26.3 | 24.0 |
| amp_lo_mv | 23.8 | 19.9 | 30.4 | 25.7 | 23.9 |
| amp_hi_mv | 24.7 | 20.8 | 30.7 | 26.3 | 24.0 |
| t_start_us | 0.28 | 0.45 | 0.30 | 0.46 | 0.48 |
| margin | 2.70 | 2.12 | 2.98 | 1.67 | 4.68 |
| idd_on_ua | 38.4 | 26.1 | 64.9 | 34.9 | 43.9 |
| idd_off_ua | 0.007 | 0.0005 | 0.21 | 0.015 | 0.008 |

The lowest margin is at ss, 80 C, not at ff_hot. There the bias current is low and the
resonator's loss at code 0 and V_ctr 1.00 V is high for the cell's G.

### Frequency shift

The shift is the oscillation frequency (code 3, V_ctr 0.70 V) less the frequency at which
Im Y_res is zero with every calosc off, in the same bench (a scratch AC deck):

| | tt | ss_cold | ff_hot | ss, 80 C | ff, 0 C |
|---|---|---|---|---|---|
| off, AC (MHz) | 92.054 | 81.747 | 102.22 | 71.002 | 115.64 |
| on, at amplitude (MHz) | 91.955 | 81.671 | 102.15 | 71.017 | 115.47 |
| shift (MHz) | -0.10 | -0.08 | -0.07 | +0.02 | -0.17 |

One cell alone has 24.0 fF of differential capacitance off and 26.8 fF on, at tt and at the
node's common mode, most of the difference from the pair's gates. At zero amplitude with the tail
at its largest the frequency is 0.1 to 1.0 MHz below the off value. Most of that comes back
as the tail drops to its working value. At amplitude the shift lies between -0.17 and +0.02 MHz
over the five conditions, a spread of 0.19 MHz, which is nearly the whole calibration budget of
0.2 MHz. The largest part is at ff, 0 C.

## Sizes

| device | size | reason |
|---|---|---|
| pair xm1, xm2 | 8 um, L 0.25 um, 4 fingers | moderate inversion at the largest tail, small gates |
| tail limit xml | six bias units | margin above 1.5 at every corner, code 0, V_ctr 1.00 V |
| detector xdp, xdn | 12 fingers of 0.5 um, L 0.25 um | weak inversion at about 0.1 uA a finger, small gates |
| reference xdr | 27 fingers | 27/24 sets 25 mV at tt; with 20 detector fingers, 22 and 23 gave 22 and 27 mV on an ideal tank |
| mirrors and integrator | 2 um at L 2 um | low drain conductance, equal devices |
| Miller cap and zero | 71 fF, 0.65 MOhm | 0.33 and 1.3 MOhm rang, 48 fF dipped below 2 mV at tt, 144 fF settled slowly |
| start charge xcn | 14 fF from calb into c | c starts near its working voltage, so the loop acts early |
| hold xrd, xcd | 0.5 MOhm, 48 fF | about 25 ns, the shortest tried; 0.1 pF let the swing reach 150 mV at ff_hot |
| kick | 14 fF on p, 14 fF on n to vss | about 5 mV on p at the edge |
| tap | 2 x 0.26 MOhm | 1.9 uS of differential load, on and off |

The cell has 43 devices.

## Design failures and fixes

| failure | cause | fix |
|---|---|---|
| 53 uA off | c was held at vss and the detector conducted backwards from s into it, fed by the reference's PMOS diode | the detector mirrors take their supply from the switched node u |
| no regulation, 90 mV | c could not fall below the detector's source, which still left the tail at 15 uA | source follower between the integrator and the tail |
| amplitude from 25 mV at tt to 59 mV at ff_hot | the integrating node c had about 1 MOhm of mirror drain conductance, so its voltage, which follows the tail current, shifted the current balance | Miller integrator that holds c at one voltage; the comparison mirrors at L 2 um |
| a trip before the oscillation grew, slow start | the detector's and the reference's start transient charged c | c held at vss after the edge, with a charge from calb into c |
| start only from numerical noise at ss_cold, code 0, V_ctr 1.00 V | h rose through the Miller cap about 0.1 us late, after the start kick had died away | h held at vdd while off |
| on-to-off shift of +0.6 to +1.4 MHz, spread 0.8 MHz over corners | inverted detector channels on a floating s when off (17 fF) | s pulled to vdd when off, detector fingers 0.5 um by 0.25 um |
| 0.6 uA off at tt | the integrator load passed current from the held h through u into the bias resistor | its source on vdd |
| swing 80 to 150 mV after the edge, then down to 2 mV at ff_hot, within 10 % only 0.35 to 0.45 us after the edge | c started well below the integrator's input (55 fF from calb, 50 ns hold), so the tail stayed at its largest until the swing was far above its target, and h then wound down to vss | 14 fF from calb, a 25 ns hold and 71 fF in place of 96 fF in the integrator. At ff, 0 C the swing still dips to about 1 mV. |

## Limitations

- The detector works on a difference of about 12 % between two currents. Its threshold depends
  on the finger ratio and on the mirrors' matching, which this schematic simulation does not
  include. Mismatch of 1 % in a mirror moves the amplitude by several percent.
- The amplitude follows n UT and the bias current: it spans 20 to 31 mV over the corners.
- The tap adds 1.9 uS of differential load to the node in normal operation, and the cell adds
  about 50 fF a side (pair, detector, returns, kick capacitor). The filter's search takes up both
  (the centring V_ctr and the trim code move), and the filter's rows are measured with them.
- The bench runs outside CI, in `make crossings`. The filter's own rows on the oscillators are on
  `benches/cal.inc` (amplitude, frequency against the centre) and `benches/osc_margin.sp`
  (margin, with the resonator's loss taken with its cells off and one cell on a bench node, so
  that no operating point has to hold an oscillator at its unstable equilibrium).

## Open: amplitude over the mismatch samples

The cal bench over the eight fixed-seed samples at tt (clean-clone CI run of commit 839fd2b;
samples 1 to 6 gave the same figures in `signoff sim signoff/hacif.toml cal --corner tt
--samples 8` on commit 4e0a91b) gave these peak amplitudes a side in the second window, in mV:

| sample | a1 | b1 | a2 | b2 |
|---|---|---|---|---|
| nominal | 24.9 | 27.0 | 24.9 | 27.0 |
| 1 | 28.3 | 30.7 | 41.8 | 44.8 |
| 3 | 26.0 | 28.2 | 33.6 | 36.5 |
| 5 | 22.8 | 24.8 | 17.8 | 19.6 |
| 6 | 37.5 | 40.1 | 28.0 | 30.1 |
| 8 | 44.7 | 48.7 | 33.0 | 35.6 |

Four samples pass 35 mV (row `osc_amplitude_hi_mismatch`, 48.7 mV at worst). Within a
resonator b stays 8 % above a in every sample; between resonators the amplitude moves by up to
60 %. Cause: the
detector balances the reference at I0(A / n UT) = 1.125, that is A / n UT = 0.74, where the
log of the detector's current grows only 0.37 per unit of A / n UT. An offset of 1 mV between
detector and reference (or 3 % between the mirrors) moves the amplitude by about 10 %, and the
detector fingers (0.5 um by 0.25 um, 1.5 um2 a side) have offsets of a few mV.

Attempts, each on resonator 1 alone (`benches/osc.sp`, one transient at code 3 and V_ctr
0.70 V, amplitude of a1 from 1.1 to 1.5 us, tt, the eight samples; scratch copies of the cell):

| attempt | nominal | samples | what it showed |
|---|---|---|---|
| the two cells of a resonator share c and h (one loop sets both tails from both detectors), detector, reference and mirrors at four times the area (L 0.5 um and L 4 um) | 28.7 to 30.7 mV from 1.1 to 1.4 us, after swings from 2 to 65 mV | not run | the larger mirror gates put a pole at the detector's drain near the loop's crossover: the loop rang until about 1 us (in the filter at tt the second window read 5.5 to 9 mV, at ff, 0 C 56 to 62 mV) |
| shared c and h, sizes as drawn here | 23.9 mV, settled by 0.3 us (the cell's own loops took 0.7 us) | 8.3 to 33.6 mV; sample 5 did not oscillate | one loop on a ratio of 1.125 stops the oscillator once the offset passes 12 %; with a loop in each cell the other cell kept the resonator going |
| shared c and h, detector and reference at four times the area, mirrors as drawn | not run | 12.3 to 29.0 mV; sample 5 took 1.48 us to start | better matched, still 50 % low in one sample |

The same run showed why the two cells of a resonator pull against each other with a loop each:
with a loop in each cell and the larger detector and mirrors, the b cell's tail drive fell to vss while the
a cell's regulated. The cell stays as it is until a detector with more gain at 25 mV (a
preamplifier before the detector, or the detector's reference taken at a larger ratio from an
amplified swing) holds the amplitude; the row stands in `signoff/pending` with its figure.

## Failure: resonator 2 does not oscillate in mismatch sample 5

In the clean-clone CI runs of fc565d4, b960753 and 5c7e6bf, resonator 2 in sample 5 at tt read
0.009 to 0.022 mV a side in the second window, against 32.2 mV on resonator 1. This left the three
calibration rows over the samples without a value. The CI run's deck for that sample (5c7e6bf) was
run again by hand, unchanged except that it also saved each calosc cell's inner nets and stopped after
the calibration transient (ngspice, one thread, 2026-12-25). It shows the following:

| time | resonator 2, differential peak-to-peak | h of xoa2, xob2 | dd - r of xoa2, xob2 |
|---|---|---|---|
| 0.10 us | 347 mV | 0.16, 0.07 V | -88, -102 mV |
| 0.30 us | 73 mV | 0.03, 0.02 V | -4.6, -12.6 mV |
| 0.60 us | 2.8 mV | 0.06, 0.03 V | -1.2, -8.2 mV |
| 1.18 us | 0.04 mV | 0.09, 0.04 V | -1.3, -8.2 mV |

Cause: every cell's start overshoot, about 350 mV peak to peak by 0.1 us, pulls its integrator
output h to near 0 V. That cuts the tail (ct at 0 V). In both cells of resonator 2, the detector's
PMOS diode then still sits below the reference's (dd below r) as the swing dies: with this
sample's draws, the detector, reference and mirror offsets exceed the 12.5 % margin that the
1.125 ratio leaves at zero swing. The integrator input c stays at 0.35 to 0.45 V, and h never
rises again. This is a stable state with the tails off. In resonator 1 the same happened to xoa1
(h 0.02 V at the end), and xob1 alone kept the oscillation (h 0.64 V).

Fix, not built yet: a wider margin at zero swing than the ratio's 12.5 %, through a detector with
more gain at 25 mV, as above, so that the balance sits at a larger current ratio. A start-up
that does not drive the integrators to their rail would also help. A larger detector alone was tried
(table above): sample 5 then took 1.48 us to start. The logic's count checks, not built yet, are
to flag such a calibration (err, old code kept).
