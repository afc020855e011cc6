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
(gm_in, gm_cpl, cmfb, negres, bias) as schematics; the model row compares the Python model with
the transistors at the same point. Every corner's figure is in the datasheet.

| row (specification) | limit | worst over tt, ss_cold, ff_hot | at | netlist | status |
|---|---|---|---|---|---|
| 80 MHz tone through the filter, transient, tt | 0 to 6 dB | 1.47 dB | tt | extracted gm_main | met |
| the same at every corner | 0 to 6 dB | 1.47 dB (up to 1.93) | tt | extracted gm_main | met |
| centre error after the V_ctr search | at most 0.4 MHz | 0.010 MHz | ss_cold | extracted gm_main | met |
| gain at 80 MHz | 0 to 6 dB | 1.49 dB (up to 1.94) | tt | extracted gm_main | met |
| ripple over 78 to 82 MHz | at most 1 dB | 0.72 dB | ss_cold | extracted gm_main | met |
| rejection at 60 MHz | at least 24 dB | 32.7 dB | ff_hot | extracted gm_main | met |
| rejection at 100 MHz | at least 24 dB | 28.5 dB | ff_hot | extracted gm_main | met |
| IM3, 50 mVpp per tone at 79 and 81 MHz | at most -40 dBc | -45.0 dBc | ss_cold | extracted gm_main | met |
| IM3 over 8 fixed-seed mismatch samples | at most -40 dBc | -46.8 dBc | tt sample 3 | extracted gm_main | met |
| noise at 80 MHz referred to the source | at most 180 nV/rtHz | 115.85 nV/rtHz | ff_hot | extracted gm_main | met |
| supply current, idle after power-up | at most 4.2 mA | 2.90 mA | tt | extracted gm_main | met |
| node common mode 1 us after the supply ramp | at most 60 mV | 7.4 mV | ss_cold | extracted gm_main | met |
| common-mode loop phase margin | at least 50 deg | 67.1 deg | ss_cold | extracted gm_main | met |
| ring-down after a kick, V_ctr 0.40 V | at most -20 dB | -29.4 dB | ss_cold | extracted gm_main | met |
| ring-down after a kick, V_ctr 1.00 V | at most -20 dB | -76.9 dB | ss_cold | extracted gm_main | met |
| model IM3 against the transistors, typical two-tone point | at most 3 dB | 0.55 dB (model -51.26, transistors -51.82 dBc) | tt | model | met |
| stretch: IM3 at 100 mVpp per tone | at most -40 dBc | -33.7 dBc (-39.9 at best) | ss_cold | extracted gm_main | missed |
| stretch: noise at tt | at most 120 nV/rtHz | 104.7 nV/rtHz | tt | extracted gm_main | met |

The model (`model/`, `doc/notes/model.md`) is the filter's node equations with every admittance,
DC curve and noise density taken from block benches at the filter's own operating point, cubic
fits over each cell's two-tone peak, and the common-mode beat of the cells' square terms through
the CMFB loops. Its gain and centre agree with the transistors' within 0.002 dB and 0.0003 MHz at
every corner (rows `model_gain` and `model_centre`), its noise with the noise bench within 0.1 %,
and its IM3 within 0.55, 2.77 and 1.97 dB at tt, ss_cold and ff_hot (only tt is a row).

Of the project's own rows (`signoff/hacif.toml`), two are open and listed in `signoff/pending`.
gm_main's own IM3 between two resonator nodes over the eight mismatch samples reaches -68.49 dBc
at worst against the plan's -75 dBc (four samples miss it), while the same cell gives -82.36,
-75.96 and -75.89 dBc at tt, ss_cold and ff_hot; the spread follows the bench's open
low-frequency path at node b rather than the cell's null, and three recorded mends of the cell
missed it (`doc/notes/cell_im3.md`). In the filter's closed resonator, referred to one cell,
gm_main gives -79.43, -74.69 and -76.22 dBc at tt, ss_cold and ff_hot, and ss_cold misses -75
dBc by 0.3 dB (`doc/notes/cm_beat.md`). The filter's own IM3 rows are met at every corner and
sample. The others are met, among them the closed-loop common-mode step overshoot (8.0 % at
worst against 18 %, the second-order figure at the margin row's 50 degrees), the model's own IM3
at tt (-51.26 dBc against -40, the row of the second planted circuit fault), the search error of
every filter bench from two measured -3 dB edges (at most 0.010 MHz), the IM3 bench's tone gains
against its small-signal gain (0.28 dB at worst) and the 80 MHz gain after a forced latch with
V_ctr held at 0.40 V (0.68 dB at ss_cold, limit 1 dB). The three planted circuit faults (CMFB
inputs swapped, CMFB zero resistor too long, gm_in's scale with its decimal point one place off)
and the layout fault are each caught.

All figures are from the sign-off run `signoff run signoff/hacif.toml` in `.ci/run` on a clean
clone of commit 4935666 with an empty HOME, 2026-12-23, whose own table is
`build/signoff/hacif/spec/table.md`; `make datasheet` turns that run into `doc/datasheet.md`.
signoff's table labels every row "on the schematic", the model's rows too; its notes and the
netlists of that run show gm_main extracted in every instance (58 devices a cell) and list the
other blocks as simulated from their SPICE, and the datasheet marks each figure from the run's
own netlists. Each block's shortest bench and the filter's AC bench were also run once at the
crossings of supply with process and temperature and of passives with transistors
(`doc/crossings.md`, `make crossings`, on commit 6d80b01).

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
| `make sim` | installs the Python packages if any is missing, runs the filter's AC bench at typical, prints its figures and plots `build/ac_tt.png` |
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

A calibration turns the two resonators into oscillators and sets V_ctr so that their mean
frequency meets a target count against the reference clock; the code is then held in normal
operation. The analog blocks are built: `calosc` at every resonator node (a cross-coupled pair
whose tail a peak detector regulates to 25 mV peak a side, with a one-sided kick at calen's
edge), `sq` on a1 and a2 (a limiting amplifier to a CMOS clock), the cut of gm_in, g12 and g21
(both supply rails switched, the devices left on the nodes) and `vdac` (an R-2R ladder on rhigh
with binary-weighted switches, 0.27 vdd to 0.95 vdd). The tuning logic counts both edges of each
clock over 200 cycles of a 20 MHz reference and keeps a SAR bit while the sum of the counts is
below the target, 3184 counts (`benches/cal_target.inc`), which absorbs the oscillation's offset
from the normal-mode centre measured at tt. CI takes a short route (`benches/cal.inc`,
`doc/notes/calibration.md`): the bench's own search, one calibration transient with a V_ctr step
halfway, the SAR on the two oscillators' lines through the DAC's own transfer, and an AC run in
normal mode at the selected code.

## Logic

The tuning logic (`tune_ctrl`, SystemVerilog), its bench, reset test, OpenROAD flow and planted
fault are not built yet; they stand in `signoff/pending`. Until then the IP runs in manual mode:
V_ctr comes from the vctr pin, calen is tied low, and the trim code is three static pins.

## Pins

| pin | function |
|---|---|
| inp, inn | differential input, any common mode, AC-coupled inside (2 pF and 50 kOhm to vcm) |
| outp, outn | differential output at node a2, common mode vcm, for 0.5 pF on each side |
| vctr | tuning voltage, 0.40 to 1.00 V, driven through 10 kOhm |
| ibias | 50 uA into the pin |
| q0, q1, q2 | static Q-trim code, 0 or vdd; code = 4 q2 + 2 q1 + q0 |
| calen | calibration: high cuts gm_in, g12 and g21 and starts the oscillators and clocks; low (manual mode) for every filter figure |
| r1clk, r2clk | resonator clocks in calibration (CMOS, for 20 fF of logic input), low otherwise |
| vdd, vss | 1.08 to 1.32 V supply, 0 to 80 C |

## Sources

| path | contents |
|---|---|
| `src/` | one block a file, hand-written SPICE: `gmcell` (body), `gm_main`, `gm_in`, `gm_cpl`, `cmfb`, `negres`, `bias`, `calosc`, `sq` (with its input stage `sq_front` and the b nodes' copy `sq_load`), `vdac`, and the levels `resonator` and `hacif` |
| `layout/` | `gm_main.py`, the gdstk script that draws gm_main |
| `benches/` | plain ngspice decks, one a bench; `tune.inc` is the centring and trim search, `cal.inc` and `cal_sar.inc` the calibration's short route, `cal_target.inc` the target count |
| `model/` | the filter model: `hacif_model.py` (the node equations, cubic fits, common-mode beat and noise), `blocks.py` (the block benches), `netlist.py` (the filter's topology read from `src/`), `bench.py` and `filter.sp` (the `model` bench) |
| `measure/` | the two-tone IM3 extractor that the im3 and gm_im3 benches call, the closed resonator's IM3, and the check-tone gain of the held-V_ctr latch benches |
| `signoff/` | `hacif.limits.toml` (the locked rows, an exact copy), `hacif.toml` (cells, benches, project rows, faults), `gm_main.toml` (the drawn cell), `pending` |
| `crossings/` | the configuration of the crossings run, outside CI |
| `tests/` | pytest cases, `cases/` (inputs written here), `faults/` (planted faults) |
| `tools/` | gm/ID tables, plotting, the crossings table and the datasheet (`datasheet.py`) |
| `doc/` | `design_review.rst`, `crossings.md`, design notes in `notes/`, plots |

## CPU budget

Minutes of each bench's runs inside the CI run above (eight runs at a time on 8 cores, one
ngspice thread each, so about one CPU each; each run's time from its deck to its last output),
beside the plan's budget a run.

| bench | runs in CI | minutes at tt, one run | all its runs | plan's budget (minutes a run) |
|---|---|---|---|---|
| gm_dc, bias_dc, negres_dc, cmfb_loop | 3 each | under 0.2 | 0.6 | 1.5 (gm_dc) |
| gm_im3 | 3 and 8 mismatch samples | 2.1 | 24.7 | (within gm_dc's group) |
| gm_im3_closed | 3 | 0.8 | 2.4 | |
| ac | 3, and 2 at the temperature crossings | 0.4 | 1.5 | 1.5 |
| trim | 3 | 0.7 | 1.1 | |
| res_match | 3 | 0.2 | 0.6 | |
| im3 | 3 and 8 mismatch samples | 1.6 | 17.5 | 4 |
| im3_big | 3 | 1.5 | 4.0 | 4 |
| noise | 3 | 0.4 | 0.6 | 1.5 |
| tran | 3 | 4.1 | 11.9 | 4 |
| startup | 3 | 1.7 | 4.6 | 3 |
| startup_ibias_late, startup_vctr_late | 3 each | 2.4, 2.6 | 14.1 | 3 |
| startup_latch, startup_latch_vlo, startup_latch_vhi | 3 each | 4.2 | 36.2 | 3 |
| kick | 3 | 1.9 | 5.2 | 4 |
| cmfb | 3 | 0.7 | 1.5 | 1.5 |
| model | 3, and 1 under its planted fault | 4.3 | 11.7, and 5.8 minutes of wall time for the three faults | 5 |

The whole `.ci/run` took 25.6 minutes of wall time and 145.8 CPU minutes (user plus system) on
a clean clone of commit 4935666 (the final run); earlier clean-clone runs took 23.8 minutes and
137.3 CPU minutes on commit 83016af, and 32.7 minutes and 170.5 CPU minutes on commit ddf0ff5
while two other simulations shared the machine. The budget is 200 CPU minutes and 35 minutes of
wall time with the extracted cell: no run is over 5 minutes, and tran and the forced-latch
benches are over their budgets a run. The two-tone benches run at a 200 ps step, checked against 50 ps
(`doc/notes/time_step.md`), and operating points converge without ngspice's transient fallback
in every run but ac at ff_hot and 0 C (`doc/notes/operating_point.md`).
