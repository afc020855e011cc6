# HACIF

HACIF is an 80 MHz IF band-pass filter IP for the IF strip of a heterodyne transceiver in IHP
SG13G2 (sg13_lv devices, 1.2 V). It replaces an off-chip SAW filter and its 50-ohm driver. It is
a fourth-order Gm-C filter: two identical gyrator-C resonators on cap_cmim, coupled by a negative
transconductance, with V_ctr tuning and a 3-bit Q trim. Every transconductor is one cell whose two
pseudo-differential wings have G''m of opposite sign, so that their third-order terms cancel at
the output; the cell's Gm and G''m against differential input are in
[doc/plots/gm_gpp.png](doc/plots/gm_gpp.png). The main transconductor gm_main is drawn, with both
halves' wings interleaved common-centroid, and its extracted netlist stands in every gm_main
instance of every filter bench. A Python model of the filter, built from block simulations at
the filter's own operating point, gives IM3 against tone amplitude, the tuning curve and the
noise density, and agrees with the transistors at the typical two-tone point. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

The filter carries the analog half of its self-tuning against a reference clock: with `calen`
high, the input and coupling cells are cut, an oscillator cell at every resonator node turns
each resonator into an oscillator at its own frequency, and a limiting amplifier on each
resonator gives a clock (r1clk, r2clk) for the tuning logic to count. A 10-bit DAC (`vdac`) sets
V_ctr from the logic's code. The tuning logic itself (`tune_ctrl`) and the top level that holds
it are not built yet (`signoff/pending`).

```
          AC coupling                resonator 1                   resonator 2
 inp ──┤├──┬──► gm_in ──────► a1 ◄── gA (main) ── b1     a2 ◄── gA (main) ── b2
 inn ──┤├──┘  R to vcm          │  └── gB (main) ─►┘       │  └── gB (main) ─►┘
                                ├──── gm_cpl (g12) ───────►│──────────────────► outp, outn (0.5 pF each)
                    0.5 pF dummy│◄─── gm_cpl (g21, crossed)┤
                          negres + cmfb at a1, b1    negres + cmfb at a2, b2
                          calosc at a1, b1           calosc at a2, b2
          r1clk ◄── sq ◄── a1   (sq input stage on b1)   r2clk ◄── sq ◄── a2   (on b2)
 vctr ──► every gm cell    ibias ──► bias ──► vbp, vbn, vcm    q0 q1 q2 ──► every negres
 calen ──► gm_in, g12, g21 cut; calosc and sq on        code[9:0] ──► vdac ──► V_ctr (beside)
```

## Results

Each row is taken after the bench's own V_ctr centring and Q-trim search, on the whole filter
in transistors, with gm_main extracted from its layout in all four instances and the other blocks
(gm_in, gm_cpl, cmfb, negres, bias, calosc, sq, sq_load, vdac, vsel) as schematics; the model row
compares the Python model with the transistors at the same point. Every corner's figure is in the
datasheet.

| row (specification) | limit | worst over tt, ss_cold, ff_hot | at | netlist | status |
|---|---|---|---|---|---|
| 80 MHz tone through the filter, transient, tt | 0 to 6 dB | 2.20 dB | tt | extracted gm_main | met |
| the same at every corner | 0 to 6 dB | 2.20 dB (up to 2.61) | tt | extracted gm_main | met |
| centre error after the V_ctr search | at most 0.4 MHz | 0.010 MHz | ff_hot | extracted gm_main | met |
| the same at fast process, 1.08 V, 80 C; slow process, 1.32 V, 0 C | at most 0.4 MHz | 0.040 MHz; 0.023 MHz | ff_hot at 1.08 V; ss_cold at 1.32 V | extracted gm_main | met |
| gain at 80 MHz | 0 to 6 dB | 2.18 dB (up to 2.62) | tt | extracted gm_main | met |
| ripple over 78 to 82 MHz | at most 1 dB | 0.64 dB | ss_cold | extracted gm_main | met |
| the same at the two supply crossings | at most 1 dB | 0.68 dB; 0.79 dB | ff_hot at 1.08 V; ss_cold at 1.32 V | extracted gm_main | met |
| rejection at 60 MHz | at least 24 dB | 33.6 dB | ff_hot | extracted gm_main | met |
| rejection at 100 MHz | at least 24 dB | 29.3 dB | ff_hot | extracted gm_main | met |
| IM3, 50 mVpp per tone at 79 and 81 MHz | at most -40 dBc | -42.8 dBc | ss_cold | extracted gm_main | met |
| IM3 over 8 fixed-seed mismatch samples | at most -40 dBc | -43.0 dBc | tt sample 4 | extracted gm_main | met |
| noise at 80 MHz referred to the source | at most 180 nV/rtHz | 113.4 nV/rtHz | ff_hot | extracted gm_main | met |
| supply current, idle after power-up | at most 4.2 mA | 2.96 mA | tt | extracted gm_main | met |
| node common mode 1 us after the supply ramp | at most 60 mV | 7.5 mV | ss_cold | extracted gm_main | met |
| common-mode loop phase margin | at least 50 deg | 67.3 deg | ss_cold | extracted gm_main | met |
| ring-down after a kick, V_ctr 0.40 V | at most -20 dB | -27.4 dB | ss_cold | extracted gm_main | met |
| ring-down after a kick, V_ctr 1.00 V | at most -20 dB | -70.6 dB | ss_cold | extracted gm_main | met |
| model IM3 against the transistors, typical two-tone point | at most 3 dB | 0.16 dB (model -48.83, transistors -48.67 dBc) | tt | model | met |
| stretch: IM3 at 100 mVpp per tone | at most -40 dBc | -31.5 dBc (-36.7 at best) | ss_cold | extracted gm_main | missed |
| stretch: noise at tt | at most 120 nV/rtHz | 101.1 nV/rtHz | tt | extracted gm_main | met |
| worst node common mode at the search's operating points (`state_ac`) | at most 50 mV | 7.5 mV | ss_cold | extracted gm_main | met |

Calibration rows of the project (`signoff/hacif.toml`), by the short route described under
Calibration below; the calibrated centre is taken in normal mode, on the same netlists:

| row | limit | worst | at | status |
|---|---|---|---|---|
| calibrated centre, tt, ss_cold, ff_hot (`cal_centre`) | at most 0.3 MHz | 0.032 MHz (0.027 at ss_cold, 0.003 at ff_hot) | tt | met |
| the same, slow process at 80 C (`cal_centre_slow_hot`) | at most 0.3 MHz | 0.057 MHz | ss_cold, 80 C | met |
| the same, fast process at 0 C (`cal_centre_fast_cold`) | at most 0.3 MHz | 0.051 MHz (code 102) | ff_hot, 0 C | met |
| the same, fast process at 1.08 V; slow process at 1.32 V (`_fast_low_supply`, `_slow_high_supply`) | at most 0.3 MHz | 0.036 MHz; 0.070 MHz | ff_hot at 1.08 V; ss_cold at 1.32 V | met |
| the same over the eight mismatch samples (`cal_centre_mismatch`) | at most 0.3 MHz | not measured in sample 5 (no oscillation on resonator 2); 0.014 to 0.049 MHz in the other seven | tt sample 5 | open (pending) |
| the same with a 50 mVpp tone at 80.5 MHz on the input (`cal_centre_tone`) | at most 0.3 MHz | 0.032 MHz | tt | met |
| oscillation amplitude, peak a side, corners and crossings | 15 to 35 mV | 21.1 to 33.8 mV | ss_cold, ff_hot | met |
| the same over the mismatch samples (`osc_amplitude_lo/hi_mismatch`) | 15 to 35 mV | 0.022 mV (sample 5, resonator 2); 21.1 to 40.8 mV in the others | tt samples 5 and 2 | open (pending) |
| oscillation less normal-mode centre, less the target's offset (`osc_offset`) | -0.2 to 0.2 MHz | +0.043 MHz (+0.009 at tt, -0.029 at ff_hot) | ss_cold | met |
| the same at the crossings (`_slow_hot`, `_fast_cold`) | -0.2 to 0.2 MHz | +0.061 MHz; -0.159 MHz (code 102) | ss_cold 80 C; ff_hot 0 C | met |
| the same at the supply crossings (`_fast_low_supply`, `_slow_high_supply`) | -0.2 to 0.2 MHz | -0.009 MHz; +0.003 MHz | ff_hot at 1.08 V; ss_cold at 1.32 V | met |
| the same over the mismatch samples (`osc_offset_mismatch`) | -0.2 to 0.2 MHz | not measured in sample 5; -0.112 to +0.024 MHz in the other seven | tt | open (pending) |
| worst node common mode at the cal bench's operating points (`cal_state_cm`) | at most 50 mV | 7.5 mV | ss_cold | met |
| start-up margin at code 0, V_ctr 1.00 V (`osc_margin`) | at least 1.5 | 2.16 | ss_cold | met |
| gm_cpl's transconductance cut against on, 80 MHz (`cpl_cut`) | at most 1 % | 0.79 % | ss_cold | met |
| vdac at code 0 and code 1023 | at most 0.40 V; at least 1.00 V | 0.359 V; 1.027 V | ff_hot; ss_cold | met |
| vdac DNL, monotonic step, settling, supply | 0.5 LSB; 0.01 LSB; 2 us; 0.1 mA | 0.029 LSB; 0.971 LSB; 0.648 us; 0.049 mA | corners | met |
| sq duty from 15 mV at 130 MHz, edges, off current | 40 to 60 %; +-0.5; 1 uA | 49.5 %; 0; 0.081 uA | corners | met |
| ripple after the search over the mismatch samples (`ripple_mismatch`) | at most 1 dB | 2.22 dB (two of eight above) | tt sample 6 | missed (pending) |
| resonator match over the mismatch samples (`res_match_mismatch`) | at most 0.6 MHz | 3.28 MHz (six of eight above) | tt sample 1 | missed (pending) |

The model (`model/`, `doc/notes/model.md`) is the filter's node equations with every admittance,
DC curve and noise density taken from block benches at the filter's own operating point, cubic
fits over each cell's two-tone peak, and the common-mode beat of the cells' square terms through
the CMFB loops. With the calibration blocks in the netlist its gain and centre agree with the
transistors' within 0.0011 dB and 0.0003 MHz at every corner (rows `model_gain` and
`model_centre`, limits 0.2 dB and 0.1 MHz; 0.18 dB and 0.016 MHz while the benches carried 100
MOhm on every node), and its IM3 within 0.16 dB at tt (only tt is a row).

Of the project's own rows (`signoff/hacif.toml`), eight are open and listed in
`signoff/pending`. gm_main's own IM3 between two resonator nodes over the eight mismatch samples
reaches -68.49 dBc at worst against the plan's -75 dBc (four samples miss it), while the same cell
gives -82.36, -75.96 and -75.89 dBc at tt, ss_cold and ff_hot; the spread follows the bench's
open low-frequency path at node b rather than the cell's null, and three recorded mends of the
cell missed it (`doc/notes/cell_im3.md`). In the filter's closed resonator, referred to one cell,
gm_main gives -79.39, -74.7 and -76.61 dBc at tt, ss_cold and ff_hot, and ss_cold misses -75 dBc
by 0.3 dB (`doc/notes/cm_beat.md`). The oscillation's offset at fast process and 0 C reads
-0.159 MHz at code 102, against -0.210 MHz at code 103 in the run of 0e339dc, before the
calibration transient moved to the trapezoidal rule and the target count with it
(`doc/notes/calibration.md`, `doc/notes/time_step.md`). The slow, high-supply crossing (ss_cold
at 1.32 V) is measured since the operating-point guide follows the kit's corner
(`doc/notes/operating_point.md`), and its four rows are met. In mismatch sample 5 resonator
2's oscillator did not start, so the three calibration rows over the samples have no value there;
in the other samples the oscillators' amplitude passes 35 mV in six (`doc/notes/calosc.md`), and
ripple and resonator match over the mismatch samples wait for the drawn blocks' matching. The
oscillation's offset from the normal-mode centre is within 0.2 MHz at every corner and crossing
(`doc/notes/calibration.md`, "Parts of the offset"). The filter's own rows of
the specification are met at tt, ss_cold and ff_hot, and IM3 over the eight mismatch samples at
tt. The others are met, among them the closed-loop common-mode step overshoot (7.0 % at worst
against 18 %), the model's own IM3 at tt
(-48.83 dBc against -40, the row of the second planted circuit fault), the search error of every
filter bench from two measured -3 dB edges (at most 0.0095 MHz), the IM3 bench's tone gains
against its small-signal gain (0.31 dB at worst) and the 80 MHz gain after a forced latch with
V_ctr held at 0.40 V (0.32 dB at ss_cold, limit 1 dB). Of the five planted circuit faults (CMFB
inputs swapped, CMFB zero resistor too long, gm_in's scale with its decimal point one place off,
the coupling cells' enable tied low so that they stay on in calibration, and a cut coupling cell
that still conducts, `tests/faults/cpl_inner_to_vss.patch`: its inner nets tied to vss in place
of vcm, `doc/notes/cut_cells.md`) and the layout fault, the run below caught all six.

All figures are from the sign-off run `signoff run signoff/hacif.toml` in `.ci/run` on a clean
clone of commit 5c7e6bf with an empty HOME on 2 cores, 2026-12-25, whose own table is
`build/signoff/hacif/spec/table.md`. That run ended SIGNOFF OPEN: every row it failed is listed
in `signoff/pending`. signoff's table labels every row "on the schematic", the model's rows too; its notes and the
netlists of that run show gm_main extracted in every instance (58 devices a cell) and list the
other blocks as simulated from their SPICE. The datasheet (`make datasheet`) is generated from
that run; its cells of the calibration rows over the mismatch samples read "no figure" in every
sample, since the run gave those rows no value (sample 5 stopped them), though the other seven
samples printed theirs (above). The clean-clone CI run of 37f3d9b (documents changed alone)
ended SIGNOFF OPEN with the same failing rows, and the datasheet written from it has every figure
of the committed one. Each block's shortest bench and the filter's AC bench were also run once at
the crossings of supply with process and temperature and of passives with transistors
(`doc/crossings.md`, `make crossings`, on commit 6d80b01, before the calibration blocks; those
blocks are not in that table yet).

Rows still open, and parts of the specification not built yet, are listed in `signoff/pending`,
which CI prints.

## Layout

![gm_main layout](doc/plots/gm_main_layout.png)

`layout/gm_main.py` draws gm_main (31.7 x 90.1 um) in six rows: the left wing's M1 and M3 and
its M2 outermost, the right wing's M7 and M9 and its M8 inside them, and the PMOS loads on top.
Every main device has its two halves' fingers in ABBA order about one centre line, with the
V_ctr fingers and the feed-forward diode on that line, dummies at each row's end, and the
replicas inside the dummies (`doc/notes/layout.md`). `signoff run signoff/gm_main.toml` gives
DRC zero, an LVS match and the cell's capacitance extraction (SIGNOFF PASS in the run above);
its planted fault, one M9 finger gated by the wrong input, is caught by LVS.

## Set-up

The machine needs ngspice 45 with the SG13G2 models under `$PDK_ROOT`, and the `signoff` command.
`signoff` is the project's sign-off tool; the project needs it and does not contain it. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list.

| command | what it does |
|---|---|
| `make sim` | installs the Python packages if any is missing, runs the filter's AC bench once at typical (tt, 1.2 V, 27 C; not its crossings or mismatch samples), prints its figures, plots `build/ac_tt.png`, and exits 0 once both are done (a missed row is printed, not an error); about a minute |
| `make test` | what CI runs: the same set-up, the pytest cases, the layout, `signoff run` whole on every configuration in `signoff/`, then `signoff/pending` |

Both commands start with `make setup`, which installs `requirements.txt` with the Python that
runs them (a virtual environment's too) when one of the packages is missing. `.ci/run` checks
the tools and runs `make test`. Other targets:
`make layout` writes `build/gds/gm_main.gds`, `make crossings` runs the crossings and writes
`doc/crossings.md`, `make gmid` writes gm/ID tables of the kit's devices to `build/gmid/`,
`make plots` renews the committed plots of this page (`doc/plots/gm_gpp.png`, `ac_tt.png`,
`gm_main_layout.png`) from fresh typical runs, and `make datasheet` writes `doc/datasheet.md` and its plots from
the finished run in `build/signoff/hacif` (`tools/datasheet.py`; `COMMIT=` names the run's commit).

## Calibration

The filter's own mismatch moves its centre by about 1.9 MHz (one sigma) at a fixed V_ctr, so a
replica oscillator or a fixed V_ctr cannot hold the 0.4 MHz of the specification: HACIF measures
the filter itself. At slow process, 1.08 V and 80 C the V_ctr range fails to centre some
mismatch samples until the coarse step is built (`signoff/pending`, cal_coarse). A calibration
runs in four steps:

1. calen high moves both supply rails of gm_in, g12 and g21 and every net behind them to vcm, so
   that none of their devices has a drain-source voltage: no current and no transconductance
   (doc/notes/cut_cells.md). gm_cpl's feed-forward replica is sized so that the cell carries
   little common-mode current, and cutting it leaves the resonators' operating point in place.
   Their devices stay on the nodes, so the node capacitance changes little. A `calosc` at each of
   the four resonator nodes sustains each resonator's oscillation at its own frequency. Its cross-coupled pair's tail is
   regulated by a peak detector against a reference device to 25 mV peak a side, and a one-sided
   kick from calen's own edge starts it.
2. `sq` on a1 and on a2 limits the oscillation to a CMOS clock (r1clk, r2clk); b1 and b2 carry a
   copy of its input stage, so the four nodes carry one load in both modes.
3. The tuning logic (not built yet) counts both edges of each clock over 200 cycles of the 20 MHz
   reference (10 us; the sum of the two counts is 40 a MHz of the resonators' mean frequency) and
   sets the ten bits of `vdac` from the top: a bit is kept while the sum is below the target,
   3186 counts (`benches/cal_target.inc`, a mean of 79.650 MHz), which absorbs the oscillation's
   offset from the normal-mode centre measured at tt.
4. calen low returns the filter to normal mode at the code's V_ctr.

`vdac` is an R-2R ladder on rhigh with binary-weighted switches, 0.27 vdd to 0.95 vdd; the
selector `vsel` (two CMOS transmission gates) gives V_ctr from the vctr pin with manual high and
from the DAC with manual low. Every net of every block is driven in both modes
(doc/notes/defined_states.md). CI takes a short route (`benches/cal.inc`,
`doc/notes/calibration.md`), since a whole calibration would take an estimated three hours of
ngspice: the bench's own search, one calibration transient with the DAC driving V_ctr and a code
step halfway (each clock read over five periods in each window, after V_ctr has settled, paired
with the window's mean V_ctr, gives each oscillator's line), the SAR on the two lines through the
DAC's own unloaded transfer less the drop measured in calibration, and an AC run in normal mode
with the DAC driving V_ctr at the selected code. Every operating point and AC run of the search
and of the SAR checks that the filter sits in its working state. The results are in the second
table under Results; the oscillation's offset from the normal-mode centre is split into its parts
in doc/notes/calibration.md ("Parts of the offset").

## Logic

The tuning logic (`tune_ctrl`, SystemVerilog), its bench, reset test, OpenROAD flow and planted
fault are not built yet; they stand in `signoff/pending`. Until then the IP runs in manual mode:
V_ctr comes from the vctr pin, calen is tied low, and the trim code is three static pins.

## Pins

| pin | function |
|---|---|
| inp, inn | differential input, any common mode, AC-coupled inside (2 pF and 50 kOhm to vcm) |
| outp, outn | differential output at node a2, common mode vcm, for 0.5 pF on each side |
| vctr | tuning voltage, 0.40 to 1.00 V, driven through 10 kOhm; draws 0.5 to 5.3 nA at the centring V_ctr (tt, ss_cold, ff_hot and their 80 C crossings, `cal` bench) |
| ibias | 50 uA into the pin |
| q0, q1, q2 | static Q-trim code, 0 or vdd; code = 4 q2 + 2 q1 + q0 |
| calen | calibration: high cuts gm_in, g12 and g21 and starts the oscillators and clocks; low (manual mode) for every filter figure |
| r1clk, r2clk | resonator clocks in calibration (CMOS, for 20 fF of logic input), low otherwise |
| vdd, vss | 1.08 to 1.32 V supply, 0 to 80 C |

## Sources

| path | contents |
|---|---|
| `src/` | one block a file, hand-written SPICE: `gmcell` (body), `gm_main`, `gm_in`, `gm_cpl`, `cmfb`, `negres`, `bias`, `calosc`, `sq` (with its input stage `sq_front` and the b nodes' copy `sq_load`), `vdac`, the V_ctr selector `vsel`, and the levels `resonator` and `hacif` |
| `layout/` | `gm_main.py`, the gdstk script that draws gm_main |
| `benches/` | plain ngspice decks, one a bench; `tune.inc` is the centring and trim search, `cal.inc` and `cal_sar.inc` the calibration's short route, `cal_target.inc` the target count |
| `model/` | the filter model: `hacif_model.py` (the node equations, cubic fits, common-mode beat and noise), `blocks.py` (the block benches), `netlist.py` (the filter's topology read from `src/`), `bench.py` and `filter.sp` (the `model` bench) |
| `measure/` | the two-tone IM3 extractor that the im3 and gm_im3 benches call, the closed resonator's IM3, and the check-tone gain of the held-V_ctr latch benches |
| `signoff/` | `hacif.limits.toml` (the locked rows, an exact copy), `hacif.toml` (cells, benches, project rows, faults), `gm_main.toml` (the drawn cell), `pending` |
| `crossings/` | the configuration of the crossings run, outside CI |
| `tests/` | pytest cases, `cases/` (inputs written here), `faults/` (planted faults) |
| `tools/` | gm/ID tables, plotting, the crossings table, the datasheet (`datasheet.py`) and the operating-point guide's fit (`nodeset_fit.py`) |
| `doc/` | `design_review.rst`, `crossings.md`, design notes in `notes/`, plots |

## CPU budget

The whole `.ci/run` took 346.7 CPU minutes (user 345.0, system 1.6) and 177.4 minutes of wall
time on a clean clone of commit 5c7e6bf with an empty HOME, run on two of the machine's cores
(`taskset -c 0,1`) with nothing else running, 2026-12-25, and ended SIGNOFF OPEN (every row it
failed is listed in `signoff/pending`). That is over the budget of 200 CPU minutes, and on two
cores over CI's 120 minutes, so the budget stays open in `signoff/pending` (`ci_cpu`). The
machine's speed moves this figure: a clean-clone run of the same commit on the same two cores,
cut off by a restart of the machine about 38 minutes in, logged each im3 run at 2.3 minutes at
most against 3.8 here, and the eight-core runs of 9d9f991 (360.2 CPU minutes, 55.2 of wall
time), b960753 (330.8) and 0e339dc (336.2), with eight runs at a time and before the levers of
`doc/notes/time_step.md`, read the im3 bench at tt in 2.9 minutes. The last whole run, on a
clean clone of commit 37f3d9b (documents changed alone since 5c7e6bf) with an empty HOME on all
eight of the machine's cores with nothing else running, 2026-12-26, took 202.3 CPU minutes (user
200.9, system 1.4) and 31.1 minutes of wall time and ended SIGNOFF OPEN: still over the 200, and
not a two-core measurement.

Minutes of each bench's runs inside the run above (two runs at a time, one ngspice thread each,
so about one CPU each; each run's time from its deck to its last output; the model's and the
faults' from the span of their folders), grouped as the architecture's CPU budget splits the
200 minutes:

| part (budget, CPU minutes) | bench | runs in CI | minutes at tt, one run | all its runs |
|---|---|---|---|---|
| filter benches in normal mode with their faults (95): 122.2 | im3 | 3 and 8 mismatch samples | 3.8 | 41.2 |
| | im3_big | 3 | 3.8 | 11.4 |
| | startup, startup_ibias_late, startup_vctr_late | 3 each | 0.7, 0.9, 0.9 | 7.8 |
| | startup_latch, startup_latch_vlo, startup_latch_vhi | 3 each | 2.5 to 2.7 | 23.1 |
| | kick | 3 | 2.4 | 7.6 |
| | cmfb, and its fault (CMFB zero resistor too long) | 3 and 3 | 3.2 | 6.6 and 10.9 |
| | tran | 3 | 1.7 | 5.0 |
| | ac | 3, 2 at the temperature crossings, 2 at the supply crossings and 8 mismatch samples | 0.3 | 4.8 |
| | trim, noise, res_match | 3, 3, 3 and 8 mismatch samples | 0.7, 0.3, 0.1 | 3.8 |
| block benches with their samples (20): 40.5 | gm_im3 | 3 and 8 mismatch samples | 2.5 | 29.4 |
| | gm_im3_closed | 3 | 1.7 | 4.6 |
| | osc_margin, sq, vdac | 3 each | 0.5, 0.6, 0.4 | 5.2 |
| | gm_dc, bias_dc, negres_dc, cmfb_loop, gm_cpl_cut and two faults | 3 each | under 0.3 | 1.3 |
| model (15): 36.4 | model, and its fault (gm_in's scale) | 3 and 1 | 9.5 | 26.6 and 9.8 |
| short route with its fault (40): 151.2 | cal | 3, 2 at the temperature crossings, 2 at the supply crossings and 8 mismatch samples | 8.3 | 131.5 |
| | cal_tone, and its fault (coupling cells' enable tied low) | 1 and 1 | 9.2 | 9.2 and 10.5 |

The rest (pytest, the layout, gm_main's DRC, LVS and extraction) took under 2 minutes. The
transients set these figures: device evaluation is most of a transient's time, and the filter
in normal mode carries the calibration blocks (calosc, sq and sq_load: 314 of its 1007 MOSFETs).
The short route's 1.19 us calibration transient at 100 ps (12091 time points at tt) is set by
the amplitude loop's settling (0.56 us at tt) and the DAC's settling after the code step (0.34
us), so its share of the budget needs those blocks' design, not the bench's settings. Runs over
the architecture's 6 minutes: every cal run (6.7 to 10.9), cal_tone, and each corner of the
model bench (8.2 to 9.5, of which 3.6 to 3.9 is its transistor two-tone run, which it repeats at
ss_cold and ff_hot where no row reads it).

Kept since the run of 9d9f991 (`doc/notes/time_step.md`): the trapezoidal rule at longer
steps in the transients (the power-up benches 1.6 ns, the latch benches and tran 800 ps, kick
200 ps, the calibration transient 100 ps with KLU), the Q trim from a guess and a short walk,
every filter node guessed in the AC benches, and the model's block benches started from their
netlist's operating point; every row keeps its corners and samples. Tried and not kept: a
looser reltol (the fixed maximum step sets the count of time points), KLU for every filter bench
(no noise analysis, and operating points lost over the mismatch samples), KLU for the start-up
transients (no saving), the two-tone benches with the trapezoidal rule at 400 ps (0.66 dB off
at tt) or with 0.3 us of settling (0.31 dB off), the calibration transient at 200 ps (clocks up
to 0.8 MHz off) and every node guessed in the cal bench (no saving, and the operating point at
fast process and 0 C lost).
