# gm_in and gm_cpl cut in calibration

In calibration (calen high) gm_in, g12 and g21 must neither load the resonators with a current
of their own nor couple them: the two resonators then oscillate apart, each at its own
frequency. Figures here are from the schematic (gm_main extracted where the bench holds it),
`signoff sim` of the uncommitted tree of helperB on top of d5cd308 ("new cells") and of a copy
of d5cd308 with the same benches ("old cells"), 2026-12-24.

## Failure: rails left to leakage
The first cut opened both rails of the cell in calibration: the foot switch to vss and the head
switch to vdd turned off, and nothing else touched vfoot, vhead or the nets behind them. Leakage
alone set them: at the operating point of `benches/res_cut.sp` with calen high the old cells'
vfoot sat 127 to 135 mV under vcm at tt and vhead 200 to 249 mV above it, 583 mV off vcm at
ff_hot. Such nets leave the Jacobian near singular (transient operating points in the filter
benches), and what they load onto a resonator node follows leakage, so it moves with process,
supply and temperature.

Pulling vfoot to vss instead is no cut: the NMOS halves, their gates on the resonator nodes at
vcm, then conduct from the nodes they face and keep nearly all their transconductance. With
the head cut as before and vfoot pulled to vss by a 1 um NMOS, gm_cpl's |y21| at 80 MHz with
calen high was 91.7 %, 92.4 % and 91.2 % of its value with calen low at tt, ss_cold and ff_hot
(`gm_cpl_cut`, a scratch copy): g12 and g21 stay on and lock the two resonators together.

## Fix: both rails held at vcm
In calibration a pair of 1 um switches (NMOS on calen, PMOS on calenb) holds each rail at vcm
(a new port vcm on both cells). The cell's inputs and outputs are resonator nodes at vcm, so no
device has a drain-source voltage: no channel current and no transconductance. In normal mode
the pairs are off. The rails then sit within 0.006 mV of vcm at tt, 0.004 mV at ss_cold and
0.14 mV at ff_hot (res_cut). A planted fault with vfoot to vss made row `cpl_cut` miss at first:
91.3 %, 92.0 % and 90.9 % at tt, ss_cold and ff_hot. Once the cell's inner nets were held at vcm
as well (below), that fault no longer made the cell conduct: the inner-net switches hold the cascodes' sources near vcm, and
the clean-clone CI run of commit fc565d4 read cpl_cut 0.52 to 0.79 % with it, so that fault no
longer planted a coupling. The planted fault is now `tests/faults/cpl_inner_to_vss.patch` (the
inner-net switches to vss instead of vcm): cpl_cut 62.1 % at tt (`signoff sim signoff/hacif.toml
gm_cpl_cut --corner tt` on a patched copy).

Row `cpl_cut` (`benches/gm_cpl_cut.sp`): worst over V_ctr 0.40, 0.70 and 1.00 V of |y21| cut
against on, inputs and outputs held at vcm.

| corner | new cells | old cells | cut |y21| |
|---|---|---|---|
| tt | 0.633 % | 0.633 % | 0.214 uS |
| ss_cold | 0.789 % | 0.789 % | 0.210 uS |
| ff_hot | 0.520 % | 0.532 % | 0.218 uS |

At the other crossings with the new cells: 0.780 % at ss_cold and 80 C, 0.500 % at ff_hot and
0 C, and in `crossings/hacif_crossings.toml` 0.735 % (ss_cold_hv), 0.541 % (ff_hot_lv), 0.763 %
(ss_bcs) and 0.515 % (ff_wcs).

The cut |y21| is the same at every V_ctr, with the old cells too: a capacitive feed-through of
about 0.42 fF, not a transconductance. The worst is at V_ctr 0.40 V, where the on value is
smallest (26.6 uS at ss_cold). The row does not tell the old cells from the new ones, since
the bench holds every port at vcm and a floating rail then carries no current either; it does
catch a cell that still conducts, as the fault shows.

## Each resonator's frequency, cells on against cut
`benches/res_cut.sp`: each resonator with gm_in, g12 and g21 as in the filter, its own
resonance with the cells on and cut, no oscillator cells. V_ctr 0.70 V and code 3 at every
corner (the review's point), and V_ctr 0.5928 V and code 5 (the centring at tt). Shift of the
resonance when the cells are cut, resonator 1 / resonator 2, MHz:

| corner | old cells, 0.70 V code 3 | new cells, 0.70 V code 3 | old, 0.5928 V code 5 | new, 0.5928 V code 5 |
|---|---|---|---|---|
| tt | -0.134 / -0.138 | -0.129 / -0.133 | -0.129 / -0.128 | -0.128 / -0.126 |
| ss_cold | -0.031 / -0.052 | -0.031 / -0.052 | -0.044 / -0.054 | -0.044 / -0.054 |
| ff_hot | -0.621 / -0.556 | -0.431 / -0.363 | -0.544 / -0.476 | -0.373 / -0.301 |

The resonances with the cells on are the same with both cells to 0.01 MHz (tt: 90.994 and
90.959 MHz at 0.70 V code 3). So the leaky rails cost about 0.19 MHz at ff_hot and almost
nothing at tt and ss_cold. The rest of the shift, -0.13 MHz at tt and -0.43 to -0.36 MHz at
ff_hot, is not leakage: most likely it is the difference between the cells' own admittance on
the nodes when on and when cut (their devices in inversion against off), not separated further
here, and it stays a part of the oscillation's offset from the normal-mode centre.

## Failure: the inner nets of a cut cell left to leakage
With the rails at vcm, the nets behind them (the feed-forward diode's net ff and the right
wings' inner nets n2; the left wings' n1 too where V_ctr is under vcm plus a threshold) were
touched only by devices with no gate drive, so subthreshold conduction and junction leakage set
them. At calibration's operating point in res_cut their worst distance from vcm was 57 mV at tt
(under 5 mV from a fresh operating point of the same circuit in a scratch run, so it depended on
the solver's start), 168 mV at ss_cold and 1.3 mV at ff_hot (old cells: 245, 187 and 582 mV).
No row saw them: the cut |y21| and the shifts above were the same as with the nets at vcm. A
low ff would also have turned the feed-forward PMOS loads on from vhead into the nodes.

Fix: the nine inner nets of a cell (n1 and n2 of each of the four halves, and ff) are ports of
wing_l, wing_r, gmhalf and gmcell, and gm_in and gm_cpl hold each at vcm in calibration with one
0.3 um NMOS on calen; it only has to beat leakage. gm_main, bias and negres leave them internal,
and gm_main's layout still passes DRC and LVS against the new schematic (`signoff run
signoff/gm_main.toml`, SIGNOFF PASS). The worst inner net then sits 0.07 uV from vcm at tt,
0.05 mV at ss_cold and 0.03 uV at ff_hot, the rails 0.006, 0.004 and 0.14 mV (res_cut at each
corner, `signoff sim signoff/hacif.toml res_cut --corner C`, commit after the fix). The shifts
stayed as before: -0.134 / -0.137 MHz at tt, -0.031 / -0.052 at ss_cold and -0.429 / -0.361 at
ff_hot (V_ctr 0.70 V, code 3), and cpl_cut read 0.789 % at ss_cold and 0.520 % at ff_hot.

## Normal mode
The pairs are off in normal mode. The ac bench at tt is unchanged: centre error 0.00146 MHz
(0.00143 before), gain 1.792 dB, ripple 0.573 dB, V_ctr 0.5928 V, code 5 (run ac_tt of the
uncommitted tree of helperB). The added devices change the order of the kit's mismatch draws,
so a mismatch sample of the same number is another chip than before: in the same ac run at tt
ripple_mismatch spans 0.227 to 0.764 dB over the eight samples, against 0.366 to 1.132 dB on
d5cd308 (a run of that tree at tt on the same day), and V_ctr of sample 1 moved from 0.5949 to
0.5789 V. That is a new draw, not a better design. res_match at tt gave 0.035 MHz, as on
839fd2b; res_match_mismatch 0.008 to 1.552 MHz, three samples above 0.6 MHz. osc_margin at
ss_cold 2.165 (2.166 with the old cells), cmfb_loop at tt 62.46 deg and -2.56 mV.
