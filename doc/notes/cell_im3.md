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
| a (the cell's input) | a second gm_main (gA), two ideal tones at its inputs | 40.8 um node capacitors (41.4 um in the runs below), CMFB, negres at the code, 30 fF of wire, the 0.5 pF dummy of a1 |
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
-75.8, -75.1, -65.5, -69.7 and -73.6 dBc: samples 6, 7 and 8 miss -75 dBc. The null rests on the
two wings' G''m cancelling, and a sample's offset moves each wing along its curve. The filter's
own row over the same samples (`im3_mismatch`) is met at -46.2 dBc at worst, because four cells
with independent draws do not all sit at their worst. No mend was tried; the row stays in
`signoff/pending`.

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
