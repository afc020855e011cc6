# Filter operating point

## Failure: the search ran on the latched state
At ss_cold the tran bench's search found V_ctr 0.82 V and code 1 where the ac bench found
0.94 V and code 4, and the powered-up tone then gave -8.6 dB. Both decks share the filter and
the search; only their supply sources differ (the tran deck's also carries the ramp). The
operating point needed source stepping in both, and the stepping settled in different states:
the gyrators' common-mode latch is a valid DC solution, and the AC runs of the search were
linearised about whichever state the solver reached. Fix: every filter bench sets .nodeset on
the eight node voltages at 0.6 V (benches/nodeset.inc), so the solver starts on the working
state. The transient benches that power up from zero (startup, tran) do not depend on it.

## Slow convergence at fast process and 0 C
At ff_hot and 0 C (the centre_fast_cold row) the operating point of most AC runs of the search
fell back to ngspice's transient operating point, which made the ac run take about 12 minutes.
The option itl1=500 in `signoff/hacif.toml` cleared the stepping failures at ss_cold; at ff
and 0 C it does not, and a better start (a nodeset on the bias nets) is still to be tried.

## Failure: every typical run stepped its operating point
After the tuning-range change (doc/notes/tuning_range.md) every operating point at tt failed
Newton from the 0.6 V node guess and then gmin stepping, and was found by source stepping: 28
to 41 failures in the 14 operating points of a V_ctr and code sweep at tt and at each of the
eight mismatch samples, 231 s for the sweep at tt, and the whole CI run took 44 minutes (CI run
of 2026-12-23). A node guess of 0.575 V cleared tt but gave 15 failures at ss_cold: the basin
of the working state is narrow and moves with the corner. Fix: `itl1=100 gminsteps=0`, so a
failed Newton goes straight to source stepping, which ramps the sources from zero like a
power-up; the sweep at tt took 57 s, at ff_hot and 0 C 88 s (283 s before). res_match gave the same
resonances to 0.002 MHz.

## Failure: the transient fallback at ff_hot
After the change above, source stepping itself failed at ff_hot, and ngspice fell back to its
transient operating point in 14 of the 15 AC runs of the ac bench's search (likewise at its
0 C and 80 C runs), so the search was linearised about a point found by a transient from the
supplies, and the ac bench at ff_hot took 203 CPU seconds (its three runs); at tt every AC run
went to source stepping (61 CPU seconds). Cause: from the node guess alone the bias nets and the
four CMFB control nets start at 0 V, and Newton did not converge within 100 iterations; at
ff_hot the CMFB control nets sit at 0.88 to 0.94 V and vcm at 0.50 V, far from a fixed guess.
A fresh `op` at ff_hot, code 0, converged directly at V_ctr 0.40 and 0.466 V and failed at
0.42 to 0.45 V, so the basin is narrow. Fix: benches/nodeset.inc also guesses vcm, vbp, vbn
and the CMFB control nets, each a fit in the supply through the centred operating points of
ss_cold, tt and ff_hot (vcm 0.634, 0.575, 0.504 V; CMFB control 0.35, 0.59, 0.94 V), and
`itl1=500` lets Newton run on from there; `gminsteps=0` stays, so a Newton failure still goes
straight to source stepping. At ff_hot and V_ctr 0.437 V a fresh operating point then converged
without stepping (at itl1=100 it still fell back). The guess follows the supply only: the
crossings of process and temperature and the mismatch samples are off the fit by up to 0.09 V
on the CMFB control nets, which Newton absorbed in the runs below.

Runs (`signoff sim signoff/hacif.toml BENCH --corner C`, schematic), transient fallbacks and
source steppings over the whole run:

| bench, corner | before: fallbacks, steppings | after | CPU seconds before, after |
|---|---|---|---|
| ac, tt (and tt at 0 and 80 C) | 0, 45 | 0, 1 | 61, 27 |
| ac, ss_cold (and at 0 and 80 C) | 0, 2 | 0, 0 | 19, 14 |
| ac, ff_hot (and at 0 and 80 C) | 43, 46 | 0, 2 | 203, 22 |
| im3, tt (single run) | not counted | 0, 0 | 174, 148 |
| im3, tt, eight mismatch samples | not run | 0, 4 in all | 1485 for the nine runs |
| kick, ss_cold; ff_hot | not run | 0, 0; 0, 0 | 98; 82 after |
| im3, ss_cold; ff_hot (single runs) | not run | 0, 0; 0, 0 | 132; 117 after |
| startup_latch, startup_latch_vhi, tt | not run | 0, 1; 0, 1 | 159; 162 after |
| cmfb, tt | 8, 38 with its own fixed 0.6 V guess | 0, 0 | 113, 22 |
| startup_latch_vlo, tt; ss_cold; ff_hot | not run | 0, 1; 0, 0; 0, 0 | 247; 210; 233 after |

The cmfb bench has its own guess (its filter is hacif_core, with the CMFB controls at the top as
cmc1 to cmc4): with the node guess alone it fell back 8 times at tt; it now takes the same supply
fits on its own nets, with the same pm_deg (70.9 deg).

The "before" runs are the commit before this change (d82a8cc, the im3 run from a copy of it);
the ac runs after it are before the change to the centring search, which adds a wider sweep
where an edge is missing (ac at tt then 39 CPU seconds, at ff_hot 30, with the machine shared).
The benches not listed here (trim, noise, tran, the other start-up decks and im3_big, and kick at
tt, where the counts were not kept) were not rerun for this note: none is known to need the fallback, and
none is known not to.

## Failure: the extracted gm_main at tt
With gm_main extracted in every instance, the whole sign-off run (`signoff run
signoff/hacif.toml` on commit 718038e, 2026-12-23, whose cmfb bench still had its fixed 0.6 V guess) fell back to the transient operating
point in 14 of its 78 runs: twice in most filter benches at tt (ac, noise, tran, trim, startup
and the latch decks), once in kick at tt and in two im3 samples, and twice in ac at ff_hot and
0 C. A fresh `op` at the same V_ctr and code converged, and a guess refitted to the extracted
cell's operating points did not help: Newton from the guess was still converging when it
reached 500 iterations. Fix: `itl1=2000`. Single-bench runs on the extracted cell then gave no
fallback and no stepping in ac at tt (33 CPU seconds against about 40), cmfb at tt and ff_hot
(29 and 13 CPU seconds), trim and noise at tt and startup at ss_cold. ac at ff_hot and 0 C still
falls back twice in its search (its guess follows the supply, and that run is 80 C off the
ff_hot fit); it is the one run known to need the fallback.

## Failure: the calibration blocks' inner nets
With `calosc` at every node and `sq` on a1 and a2 (all off, calen low), Newton from the guess
failed in every operating point of the startup bench at tt, source stepping took over each time
and three times fell back to the transient operating point: the bench took 8.9 CPU minutes
against 1.7 before (`signoff sim signoff/hacif.toml startup --corner tt`). While off, several
inner nets of the two blocks (the limiter's tail and converter nodes, the oscillator's pair
source and tail) connect only to devices that are off, so only leakage sets their voltage and
the Jacobian is close to singular there. A first fix, `rshunt=1e12` (1 TOhm from every node to
ground) in `[spice] options`, brought startup at tt to 2.6 CPU minutes with one source stepping,
but at ss_cold every operating point still fell back to the transient one (the whole run's ac,
cmfb, kick, noise, tran and startup decks there), and it also made gm_im3, which holds none of
these blocks, step 12 to 19 times a run. `.option rshunt=1e9` in the filter benches alone
cleared ss_cold but not tt, where every operating point stepped again. Fix: node guesses for the
blocks' inner nets in manual mode (`benches/nodeset_cal.inc`, written by `tools/nodeset_cal.py`
from the cal bench's operating point at tt, each near-rail net following the supply) together
with `.option rshunt=1e8` (100 MOhm from every node to ground), both in `benches/nodeset.inc`
and the cmfb bench. ac then ran without stepping at tt, ss_cold and ff_hot and at most twice at
the crossings, and ac over the eight mismatch samples at tt stepped at most once a run (one
transient fallback in eight). A resonator node sees 10 nS against about 60 uS of its own loss,
and the 100 MOhm adds 0.1 nV/rtHz at a node of 8 kOhm, against about 100 nV/rtHz at the input.
Later fix: every inner net of the blocks is now driven in both modes, and the guesses, their
generator and the 100 MOhm are gone (`doc/notes/defined_states.md`).

The cal-mode operating point with the oscillators on cannot be found by either stepping: it is
the oscillator's unstable equilibrium, with each amplitude loop's integrator at its rail.
`benches/osc_margin.sp` therefore takes the resonator's loss with its cells off and the cells'
conductance from a cell on a bench node, whose operating point the transient fallback finds
(the node held by sources cannot oscillate). The calibration transient itself starts from the
normal-mode operating point and raises calen inside the run.

## Failure: the calibration transient with those guesses
With the guesses and 100 MOhm above in the cal bench too, the oscillators did not start at
ss_cold (0.004 mV a side at 1 us) and the clocks missed edges between 0.76 and 0.89 us at tt,
while the same bench had started and settled at tt before them. The cause was not traced: the
cal bench with the filter's own guesses alone (`benches/nodeset_filter.inc`) started and settled
at tt, ss_cold and both temperatures of each. Fix: the cal and cal_tone benches include only
the filter's guesses; the other filter benches keep the calibration blocks' guesses and the
100 MOhm (`benches/nodeset.inc`).

## Transient fallbacks with the calibration blocks in the filter

With calosc, sq and sq_load in the netlist, the clean-clone CI run of commit 839fd2b (sparse
solver) fell back to ngspice's transient operating point in 15 runs: ac at ff_hot and 0 C and at
mismatch samples 5, 7 and 8, im3 at samples 2, 5 and 7, cal at sample 4, res_match at samples
2, 4, 6, 7 and 8, and osc_margin at ss_cold and ff_hot. The searches of the ac, im3 and cal runs
among them ended within 0.024 MHz of 80 MHz. With KLU in every filter bench (CI run of 6ab6a0a)
the fallbacks found another DC state in the cal bench at sample 7 (`doc/notes/calibration.md`);
with the sparse solver no such jump was seen in that run. The node guesses of
`benches/nodeset.inc` do not yet cover the mismatch samples' spread; better guesses for the
samples, and for the oscillator cells' operating point in osc_margin, are still to be tried.

## Failure: the guide off at the crossings of process and supply
The guide followed the supply only, fitted through ss_cold (1.08 V), tt (1.2 V) and ff_hot
(1.32 V). At the slow process and 1.32 V it guessed vcm 0.51 V and the CMFB controls 0.94 V
against 0.64 and 0.63 V, and at the fast process and 1.08 V it was off by as much the other way:
there every operating point of the ac bench's search stepped or fell back (ac at ss and 1.32 V:
13 steppings, one fallback, 248 CPU seconds; cal there 26 steppings, one fallback, 1084 s).
With the calibration controls' guesses (`doc/notes/defined_states.md`) and the solution's own
values as guesses, a scratch `op` there converged by Newton (3.9 s against 21.6 s); the own
values of vcm and nodes alone, or of the CMFB controls alone, did not. Fix: the guide is fitted
to the filter's operating points at tt, ss and ff, 1.08, 1.20 and 1.32 V and 0, 27 and 80 C
(`tools/nodeset_fit.py`, which writes `benches/nodeset_fit.inc`), in the kit's MOS corner
parameter (`sg13g2_lv_nmos_dphibo`, which each corner library sets) and the supply. ngspice's
expressions cannot read the deck's temperature, so the fit leaves it out: its worst residual over
the 27 points is 19 mV on vcm and the nodes and 46 mV on the CMFB controls (at 80 C). The ac
bench then ran at tt, ss_cold and ff_hot, their temperature crossings and both supply crossings
of each (`signoff sim signoff/hacif.toml ac --corner ss_cold,tt,ff_hot --samples 0`) without a
fallback; ss at 1.32 V took 23 CPU seconds with no stepping; ff at 0 C still stepped twice (103
s). Every figure of the run matched the run before the change to 0.001 dB and 0.0002 MHz.

## Every node guessed
The guide above names 40 nets; every other node started Newton from the devices' own values, about
220 iterations an operating point at tt. `tools/nodeset_fit.py` now also fits every other node
of the filter to the same 27 operating points (`benches/nodeset_nodes.inc`, 341 nodes, worst
residual 50 mV, the fit having no temperature term), without gm_main's inner nodes (extracted in
the benches, with other names) and the Q-trim cells' bit nets (they follow the trim code; fitted
at code 3 they sent the operating point at ss_cold and code 0 to the transient fallback). Over
the ac bench's 15 runs the source steppings went from 4 to 0 and the transient fallbacks from 1
to 0, in 209 against 470 CPU seconds, with the same figures (`doc/notes/time_step.md`).
