# Cell IM3 on its real load

The row `cell_im3` holds gm_main to -78 dBc at the typical null, and `cell_im3_corners` and
`cell_im3_mismatch` hold it to -75 dBc at every corner and over the eight mismatch samples. With
the filter's IM3 at about the cell's plus 29.5 dB (four cells in phase through the gyrators), -75
dBc per cell leaves the filter about 5 dB from its -40 dBc.

## The bench
`benches/gm_im3.sp` places the cell under test as gB of a resonator, between two nodes loaded as
in the filter:

| node | what drives it | its load |
|---|---|---|
| a (the cell's input) | a second gm_main (gA), two tones at its inputs behind 500 Ohm a side | 40.8 um node capacitors (41.4 um in the runs below), CMFB, negres at the code, 30 fF of wire, the 0.5 pF dummy of a1 |
| b (the cell's output) | the cell under test | 40.8 um node capacitors (41.4 um in the runs below), CMFB, negres at the code, 30 fF of wire, the next gm_main's input |

The loop from the driving cell's input to node b is the resonator's loop gain L. The bench sets
V_ctr where |L(80 MHz)| = 1, takes the code whose phase lead of L (about 1/Q in radians) is
nearest 2.5 degrees, and centres again. The loop is closed at DC alone, through a 1 s low-pass
from node b to the driving cell's input, so that a sample's offset does not drive node a to a
rail. The tones are then set to 31.5 mV peak per tone at node a.

Both nodes' records and the cell's AC transfer at 77, 79, 81 and 83 MHz go to
`measure/im3.py --source --transfer`, which removes the driving cell's products carried through
the cell (as complex amplitudes) and prints the cell's own IM3 (`im3_dbc`), node a's
(`im3_dbc_source`) and node b's (`im3_dbc_output`).

The search agrees with the filter's own (ac bench):

| corner | V_ctr, gm_im3 | V_ctr, ac | code, gm_im3 | code, ac |
|---|---|---|---|---|
| tt | 0.575 V | 0.577 V | 4 | 4 |
| ss_cold | 0.698 V | 0.715 V | 3 | 2 |
| ff_hot | 0.471 V | 0.462 V | 6 | 6 |

A run costs about 60 CPU seconds (one ngspice thread), 1.5 us of transient included.

## Failure: the figure came from a lighter load at one V_ctr
The first bench drove the cell from ideal sources into 45 um capacitors and one CMFB, at V_ctr
0.60 V at every corner: -81.6 dBc at tt. On the real load at each corner's own V_ctr and code the
cell gives:

| condition | cell alone | node a (driving cell) | node b (both cells) |
|---|---|---|---|
| tt | -81.4 dBc | -81.4 dBc | -77.8 dBc |
| ss_cold | -75.7 dBc | -79.0 dBc | -72.5 dBc |
| ff_hot | -76.9 dBc | -77.2 dBc | -71.0 dBc |

The corners meet -75 dBc, ss_cold by 0.7 dB.

## Open: the mismatch samples
Over the eight fixed-seed samples at tt (`--samples 8`) the cell alone gave -76.3, -76.4, -80.9,
-75.8, -75.1, -65.5, -69.7 and -73.6 dBc: samples 6, 7 and 8 miss -75 dBc. The filter's own row
over the same samples (`im3_mismatch`) is met at -46.2 dBc at worst. The cause is not the cell's
own null (below), and three mends did not meet the row; it stays in `signoff/pending`.

With gm_main extracted in every instance (node capacitors 40.8 um in the filter, 41.4 um in that
bench run), `signoff sim signoff/hacif.toml gm_im3 --corner tt` gave -82.3 dBc at tt and -79.8
to -68.2 dBc over the eight samples, three of them above -75 dBc.
In the CI run of commit 6d80b01 (node capacitors 40.8 um in this bench too) the samples ranged
from -80.6 to -67.9 dBc, and the corners gave -82.4, -76.0 and -76.1 dBc at tt, ss_cold and
ff_hot.

## The closed resonator
`gm_im3` closes the loop at DC alone. `benches/gm_im3_closed.sp` runs the cell in the filter's
closed resonator 1, where the common-mode beat circulates: referred to one cell it gives -79.44,
-74.70 and -76.23 dBc at tt, ss_cold and ff_hot, 3.1 and 1.3 dB worse than this bench at tt and
ss_cold (`doc/notes/cm_beat.md`).

## Failure: the samples' spread is node b's open low-frequency path, not the cell's null
Runs on commit da833c4, extracted gm_main, tt, `signoff sim signoff/hacif.toml gm_im3 --corner
tt --samples 8` (29.7 CPU minutes at `-j 1`): -82.38 dBc nominal and, samples 1 to 8, -75.94,
-67.93, -77.54, -72.69, -78.91, -80.56, -69.28 and -77.40 dBc (samples 2, 4 and 7 miss).

The cell's own offsets move its null little. A DC scan of the cell (scratch, schematic, tt,
V_ctr 0.575 V, outputs held at vcm) with each device's gate moved by its Pelgrom sigma (the kit's
A_VT: 3.9 mV um NMOS, 2.2 mV um PMOS) gives sigma(a3/a1) = 0.038 /V^2 over all devices (M9 0.021
and M8 0.017 each, every other device under 0.004), against 0.105 nominal and 0.24 at -75 dBc;
eight seeds of the kit's own mismatch model on the extracted cell and the bias block (V_ctr
0.56 V) give a3/a1 from -0.01 to -0.20 (DC, -101 to -76.4 dBc).

The bench's figure follows node b's low frequencies instead. From each sample's records (window
0.5 to 1.5 us, differential):

| sample | cell IM3 (dBc) | node a, 2 MHz line (mV) | node b, 2 MHz line (mV) | node b, mean (mV) |
|---|---|---|---|---|
| nominal | -82.38 | 0.030 | 4.8 | -26.5 |
| 6 | -80.56 | 0.050 | 3.3 | -11.4 |
| 5 | -78.91 | 0.455 | 14.5 | 22.3 |
| 3 | -77.54 | 0.218 | 6.6 | 4.1 |
| 8 | -77.40 | 0.234 | 7.5 | -27.8 |
| 1 | -75.94 | 0.356 | 13.8 | -51.5 |
| 4 | -72.69 | 0.548 | 19.2 | 41.3 |
| 7 | -69.28 | 0.556 | 20.1 | -81.5 |
| 2 | -67.93 | 0.868 | 28.5 | 66.5 |

Cause: mismatch leaves each cell a differential square term (sigma 21 uA/V^2 for gm_main in the DC
scan: M7 9.7, M2 9.4, M8 4.4, mop and mon 3.4 each, M3 3.1), and the negres has one too. The
tones' beat through it puts a 2 MHz line and a DC shift on node a; the cell under test carries
them to node b with a gain of about 30 at 2 MHz, because nothing returns node b's differential
low frequencies in this bench: the servo is frozen over the transient, the loop is open, and the
cell's 128 uS differential output conductance is mostly cancelled by the negres' -112 uS (DC
scan, tt, V_ctr 0.575 V, code 5). The tones' start also leaves node b settling into the window
(nominal: a 100 ns mean of -104 mV at 0.5 us, -4 mV at 1.4 us). Node b's own second- and
third-order terms then mix that line with the tones into the product bins. In the filter the
gyrator loop is that return (loop gain about (80/2)^2 at 2 MHz).

Checks on sample 2, same netlist with mismatch switched off (mm_ok=0) in a part (one run each,
scratch decks at tt): mismatch in the cell under test alone -80.5 dBc; everywhere but the cell
under test -66.1 dBc; negres nominal -82.7 dBc; driving cell nominal -77.5 dBc. With a damped
differential return at each node (10 kOhm in series with 100 uH, an ideal element of the scratch
deck only) sample 2 gives -82.0 dBc (node b: 2 MHz line 1.8 mV, mean -1.2 mV; V_ctr 0.536 V,
code 6). An undamped 100 uH alone rang at 12 MHz and is no test.

Fix not made: returning node b's low frequencies as the filter does (the closed resonator of the
pending item `cm_beat_resonator`) changes the bench and is left open; the mends below cut the
square terms instead.

## Mend attempts on the cell
Each on da833c4 with the change below, `signoff sim signoff/hacif.toml gm_im3` at tt (and at
ss_cold and ff_hot, `--samples 0`) and `--samples 8` at tt; extracted gm_main unless marked
schematic. CPU is the user time of the signoff command at `-j 1` (`-j 2` for A2's samples).
None was kept.

| attempt | change | gm_dc rows | gm_im3, tt nominal | 8 samples at tt | CPU min |
|---|---|---|---|---|---|
| A1 | M7 and M9 at L 0.26 um and twice W (2 x 8.5 um a half), four times the area; re-nulled in the DC scan: M1 2.4, M2 8, M8 4 um | met (Gm 1.60 to 1.63 mS, cm_dm at most 0.137) | -74.33 dBc (V_ctr 0.713 V, code 2) | -77.24 to -72.35 dBc, four miss (4 -73.51, 5 -73.34, 6 -74.51, 8 -72.35) | 2.5 + 23.8 |
| A2 | negres' gmhalf re-nulled: M8 at twice its width (w8 10 um at s = 1), sh 0.047 to 0.041 to keep G; its cubic at tt, V_ctr 0.575 V, from +44 to about -4 uA/V^3 (DC scan) | unchanged (gm_dc has no negres) | -83.42 dBc; ss_cold -77.48, ff_hot -73.79 (misses cell_im3_corners) | -81.37 to -69.43 dBc, four miss (1 -74.96, 2 -69.43, 4 -73.01, 7 -73.68) | 2.4 + 5.0 + 24.3 |
| A3 | A1 with M8 at 5 um (2 x 2.5 um a half), and A2 | met (Gm 1.75 to 1.79 mS, cm_dm at most 0.125) | -80.60 dBc (V_ctr 0.567 V, code 4); ss_cold -75.06, ff_hot -77.57; on the schematic M8 at 5 um gave -80.80 and at 3 um -71.88 dBc (V_ctr 0.923 V) | -79.76 to -73.17 dBc, one misses (2 -73.17; 3 -75.60, 1 -76.32) | 23.6 + 6.0 |

A3 comes nearest: the worst sample from -67.93 to -73.17 dBc, every other row of the cell met.
It cuts each gm_main's differential square term (sigma 13.7 against 21.2 uA/V^2 in the DC scan
for A1's sizes), the driving cell's included, which is what puts the 2 MHz line on node a. A1 and
A3 narrow the V_ctr span (gm_dc at tt: Gm(1.00 V)/Gm(0.40 V) 1.57 and 1.50, against 2.06 for the
committed sizes in the DC scan), so the filter's centring at the crossings would not hold; the
filter benches and the crossings were not run on them. DRC and LVS passed for both layouts
(`signoff run signoff/gm_main.toml`, 3023 and 3031 um^2). A3's M8 was set by two schematic runs
at tt (not timed, about 2.5 CPU minutes each).

negres_dc with A2 (its negres is A3's too): negres_im3 -62.9 dBc at ss_cold (at most -60),
negres_monotonic 4.95 uS. A2 moved the worst sample by 1.5 dB, so node b's cubic (negres +44,
the cell's output +14 uA/V^3) is not what sets the figure; the square terms and node b's
low-frequency gain are. Larger devices at L 0.13 um would need more current; at L 0.26 um the
right wing loses the expansion that sets the null (DC scan: M2, M7, M8 all at L 0.26 um gave
a3/a1 -0.4 to -0.6 at every size tried), and A1's null moved again at 80 MHz from where the DC
scan put it.

The tones reached the driving cell's gates from ideal sources until commit 4935666, which put
500 Ohm in series on each side and sets the amplitude from the source: at tt the cell's figure
moved from -82.38 to -82.36 dBc (`signoff sim signoff/hacif.toml gm_im3 --corner tt`), and
gm_im3_closed's from -79.44 to -79.43 dBc. In the CI run of that commit the eight samples gave
-74.97, -68.49, -77.90, -73.26, -79.38, -80.70, -68.69 and -77.12 dBc (four miss -75 dBc, sample
1 by 0.03 dB), and the corners -82.36, -75.96 and -75.89 dBc.
