# The filter model

`model/hacif_model.py` writes the filter as its node equations: six differential nodes (the
source side of the AC coupling, gm_in's input, and a1, b1, a2, b2), each with its
self-admittance and the cells' transadmittances between them. The model reads which cell sits
between which nodes, and which pairs of wires are crossed, from `src/hacif.sp` and
`src/resonator.sp` (`model/netlist.py`), so that a change of the netlist reaches the model
without an edit. Every admittance comes from the block benches of `model/blocks.py`, which place
each instance of the filter alone at the filter's own operating point:

| element | measured | used as |
|---|---|---|
| gm_main, gm_in, gm_cpl | y11, y12, y21, y22 from 40 to 120 MHz, input driven or output driven; DC sweep of the differential input and output; output noise current | transadmittance (gm with its phase), output and input admittance, cubic fit, noise |
| the same | common-mode admittances between input, output and CMFB control net; y21 and y22 with each of these 5 mV above and below; common-mode output current at twice an 80 MHz tone | common-mode beat |
| negres | admittance of the node pair, its DC curve, noise current; common-mode admittance, y at a shifted common mode, square term at 160 MHz | node admittance, cubic fit, noise, beat |
| cmfb | admittance of the node pair, noise current; common-mode admittance between the node and its output | node admittance, noise, the CMFB loops |
| cap_cmim, cparasitic, the dummy NMOS, rhigh | admittance of each terminal on a node side; rhigh's noise | node and coupling admittance (both modes), noise |

The operating point of every block (bias nets, node common modes, each node's CMFB control
voltage) is printed by the filter bench itself after its search, at the found V_ctr and at
V_ctr 0.40 to 1.00 V in 0.1 V steps, so the blocks are measured at the filter's own state and
at no assumed one. There are four block benches at the found point (differential with DC
curves and noise, common mode, single tone) and one differential bench at each V_ctr of the
sweep. The bench conditions of the specification (a balanced 1 kOhm source and 0.5 pF
on each output side) are the only typed-in values.

## The common-mode beat
Each pseudo-differential half has a square term, so each cell (and negres) leaves a
common-mode current at its output at the tone spacing (2 MHz) and at twice each tone. The model
solves a second set of node equations for the common mode of the six nodes and the four CMFB
control nets, with every block's common-mode admittances between its input, output and control
net (the CMFB loops included), measured at 2, 80, 158 and 162 MHz. The common-mode voltages
then move each cell's y21 and y22 by the amounts measured on copies whose input, output or
control net sits 5 mV above and below its operating point, and that mixing with the tones gives
further products at 2 f1 - f2 and 2 f2 - f1. The square term comes from the DC curves at 2 MHz,
and at 160 MHz from a short single-tone transient of each cell, because the replica and mirror
paths that cancel it at DC do not cancel it there.

These equations agree with the transistors within 0.2 %: a common-mode current of 0.5 A a side
(an AC magnitude) into the output nodes of the filter at V_ctr 0.576 V and code 4 gave
91.1 + 74.5j V at a2 and 1394 - 59j V at the a2 CMFB control net at 2 MHz (AC of the whole
filter, a scratch deck), where the model's common-mode equations give 91.2 + 74.4j and
1394 - 59j.

## Agreement with the transistors

`signoff sim signoff/hacif.toml model --corner tt` on the extracted gm_main, at the bench's own
centring point (V_ctr 0.576 V, code 4):

| figure | model | transistors, same run | difference |
|---|---|---|---|
| gain at 80 MHz | 1.491 dB | 1.490 dB | 0.001 dB |
| centre (midpoint of the -3 dB edges) | 79.997 MHz | 79.997 MHz | 0.0002 MHz |
| rejection at 60 / 100 MHz | 32.78 / 28.51 dB | 32.78 / 28.51 dB | below 0.01 dB |
| noise at 80 MHz, referred to the source | 104.8 nV/rtHz | 104.7 nV/rtHz (noise bench, CI run of 6d80b01) | 0.1 % |
| IM3, lower / upper sideband, 25 mV peak a tone | -51.26 / -55.59 dBc | -51.82 / -55.15 dBc | 0.55 dB on the worse (row at most 3 dB) |
| the same without the common-mode beat | -54.67 / -54.02 dBc | | 2.2 dB |
| IM3 at 50 mV peak a tone | -39.5 dBc | -39.9 dBc (im3_big, CI run of 6d80b01) | |

Without the beat the model has equal sidebands, as a static nonlinearity must, and reads 2.2 dB
low. The cubic fit is not the cause: over each cell's two-tone peak it gives the same products
as an exact two-tone through the same DC curves to within 0.06 dB. With the beat the model
gives the transistors' unequal sidebands. The larger part of the beat comes through the common
mode at twice the tones: with the square term at 160 MHz taken from the DC curves instead of the
single-tone bench, the model read -48.4 dBc, 3.5 dB high.

At the other corners (`signoff sim signoff/hacif.toml model --corner ss_cold`, and `ff_hot`):

| corner | V_ctr, code | transistors, lower / upper | model with the beat | model without | difference |
|---|---|---|---|---|---|
| tt | 0.576 V, 4 | -51.82 / -55.15 dBc | -51.26 / -55.59 dBc | -54.02 dBc | 0.55 dB |
| ss_cold | 0.689 V, 4 | -44.96 / -49.97 dBc | -47.72 / -55.60 dBc | -53.46 dBc | 2.77 dB |
| ff_hot | 0.482 V, 6 | -47.46 / -48.86 dBc | -45.49 / -46.50 dBc | -46.11 dBc | 1.97 dB |

At ss_cold the beat is the larger part of the filter's IM3, and the model carries most of it
but reads 2.8 dB low; at ff_hot it reads 2 dB high. The specification asks agreement only at the
typical point (row `model_im3`); the corners are printed, and the model's gain and centre are
held to the transistors' at every corner (rows `model_gain`, 0.2 dB, and `model_centre`, 0.1
MHz: 0.001 dB and 0.0003 MHz at worst).

The four main cells give -60.8 dBc at most each at the output and -52.9 dBc together, 8 dB over
the largest one (four equal cells in phase would add 12 dB; the two resonators' cells see
different swings and reach the output through different paths).

## Failure: the first faults for the model's row were too small
The planted fault for the row `model_im3_own` (the model's own IM3 at tt, held to the
specification's -40 dBc) must be a slip that crosses that limit. Each candidate was a patch
applied to a copy of the project and run with `signoff sim signoff/hacif.toml model --corner tt`:

| slip | model IM3 at tt | transistors, same run | caught |
|---|---|---|---|
| none | -51.26 dBc | -51.82 dBc | |
| M9 of the right wing gated by M7's input (`src/gmcell.sp`) | -54.52 dBc (model without the beat; -54.03 unpatched) | -53.24 dBc | no |
| gm_in scaled 0.68 for 0.168 (a digit dropped) | -41.40 dBc, code 0, gain 6.37 dB | -41.73 dBc | no |
| gm_main placed as gm_in (`src/hacif.sp`) | -38.59 dBc, code 0, gain 8.27 dB | -38.47 dBc | by 1.4 dB |
| gm_in scaled 1.68 for 0.168 (the decimal point one place off) | -35.16 dBc, code 0, gain 10.60 dB | -34.57 dBc | by 4.8 dB |

gm_main is drawn, so every gm_main instance is the extracted layout and does not take a patch to
`src/gmcell.sp`; the M9 slip reached only gm_in, gm_cpl, negres and the bias replica, whose
products fell. A larger input transconductance is partly undone by the trim search, which takes
the lowest code, so the node swings grow by less than the slip. The planted fault is the last
one (`tests/faults/gm_in_scale_decimal_point.patch`). The larger swings needed the DC sweep of
the fits to reach +-1.0 V, and the IM3 against amplitude now stops where a node's two-tone peak
would leave the DC curves; the figure at 25 mV a tone must always be inside them.
