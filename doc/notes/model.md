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
| gm_main, gm_in, gm_cpl | y11, y12, y21, y22 from 40 to 120 MHz, input driven or output driven; DC sweep of the differential input; output noise current | transadmittance (gm with its phase), output and input admittance, cubic fit, noise |
| negres, cmfb | admittance of the node pair; negres also its DC curve; noise current | node admittance, cubic fit (negres), noise |
| cap_cmim, cparasitic, the dummy NMOS, rhigh | admittance of each terminal on a node side; rhigh's noise | node and coupling admittance, noise |

The operating point of every block (bias nets, node common modes, each node's CMFB control
voltage) is printed by the filter bench itself after its search, at the found V_ctr and at
V_ctr 0.40 to 1.00 V in 0.1 V steps, so the blocks are measured at the filter's own state and
at no assumed one. The bench conditions of the specification (a balanced 1 kOhm source and 0.5 pF
on each output side) are the only typed-in values.

## Agreement with the transistors

`signoff sim signoff/hacif.toml model --corner tt` on the extracted gm_main, at the bench's own
centring point (V_ctr 0.576 V, code 4):

| figure | model | transistors, same run | difference |
|---|---|---|---|
| gain at 80 MHz | 1.491 dB | 1.490 dB | 0.001 dB |
| centre (midpoint of the -3 dB edges) | 79.997 MHz | 79.997 MHz | 0.0002 MHz |
| rejection at 60 / 100 MHz | 32.78 / 28.51 dB | 32.78 / 28.51 dB | below 0.01 dB |
| noise at 80 MHz, referred to the source | 104.8 nV/rtHz | 104.7 nV/rtHz (noise bench, CI run of 6d80b01) | 0.1 % |
| IM3, worse sideband, 25 mV peak a tone | -54.03 dBc | -51.82 dBc | 2.21 dB (row at most 3 dB) |

The linear network is the transistors' to within the printing of ngspice, so the whole IM3
difference lies in the products. The cubic fit over each cell's two-tone peak gives the same
products as an exact two-tone through the same DC curves to within 0.06 dB, so it is not the
fit either. The model gives -54.7 and -54.0 dBc at the lower and upper sidebands; the
transistors give -51.8 and -55.2 dBc. A static nonlinearity gives equal sidebands; unequal ones
come from a product that depends on the tone spacing. That is the common-mode beat of the
cells' square term at 2 MHz (and 160 MHz), which the common-mode loops turn into a common-mode
voltage that moves each cell's gm. The model is differential only and leaves it out, so it
reads about 2 dB low on the lower sideband at tt.

The four main cells give -64.9 to -69.0 dBc each at the output and -54.8 dBc together, 10 dB
over the largest one (four equal cells in phase would add 12 dB; the two resonators' cells see
different swings and reach the output through different paths). The four negres give -72.6 to
-79.5 dBc each and -63.8 dBc together.

## Failure: the first second circuit fault did not move the model
The plan's example fault, M9 of the right wing gated by the same input as M7, was tried as a
patch to `src/gmcell.sp`. gm_main is drawn, so every gm_main instance is the extracted layout
and does not take the patch; only gm_in, gm_cpl, negres and the bias replica do. The model's IM3
at tt went from -54.03 to -54.52 dBc (gm_in's and the couplings' products fell, negres's barely
moved), far from the -40 dBc of the row, so it was the wrong fault. The planted fault is now a
digit dropped from gm_in's scale (0.68 for 0.168), which moves every node's swing.
