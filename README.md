# HACIF

HACIF is an 80 MHz IF band-pass filter IP for the IF strip of a heterodyne transceiver in IHP
SG13G2 (sg13_lv devices, 1.2 V). It replaces an off-chip SAW filter and its 50-ohm driver. It is
a fourth-order Gm-C filter: two identical gyrator-C resonators on cap_cmim, coupled by a negative
transconductance, with V_ctr tuning and a 3-bit Q trim. Every transconductor is one cell whose two
pseudo-differential wings have G''m of opposite sign, so that their third-order terms cancel at
the output; the cell's Gm and G''m against differential input are in
[doc/plots/gm_gpp.png](doc/plots/gm_gpp.png).

```
          AC coupling                resonator 1                   resonator 2
 inp ──┤├──┬──► gm_in ──────► a1 ◄── gA (main) ── b1     a2 ◄── gA (main) ── b2
 inn ──┤├──┘  R to vcm          │  └── gB (main) ─►┘       │  └── gB (main) ─►┘
                                ├──── gm_cpl (g12) ───────►│──────────────────► outp, outn (0.5 pF each)
                    0.5 pF dummy│◄─── gm_cpl (g21, crossed)┤
                          negres + cmfb at a1, b1    negres + cmfb at a2, b2
 vctr ──► every gm cell    ibias ──► bias ──► vbp, vbn, vcm    q0 q1 q2 ──► every negres
```

## Results

Each row is taken after the bench's own V_ctr centring and Q-trim search, on the whole filter
in transistors.

| row (specification) | limit | worst over tt, ss_cold, ff_hot | at | status |
|---|---|---|---|---|
| 80 MHz tone through the filter, transient, tt | 0 to 6 dB | 2.42 dB | tt | met |
| the same at every corner | 0 to 6 dB | 1.39 dB (up to 2.42) | ss_cold | met |
| centre error after the V_ctr search | at most 0.4 MHz | 0.022 MHz | ff_hot | met |
| gain at 80 MHz | 0 to 6 dB | 1.42 dB (up to 2.44) | ss_cold | met |
| ripple over 78 to 82 MHz | at most 1 dB | 0.71 dB | ss_cold | met |
| rejection at 60 MHz | at least 24 dB | 32.5 dB | ss_cold | met |
| rejection at 100 MHz | at least 24 dB | 28.3 dB | ss_cold | met |
| IM3, 50 mVpp per tone at 79 and 81 MHz | at most -40 dBc | -45.0 dBc | ss_cold | met |
| IM3 over 8 fixed-seed mismatch samples | at most -40 dBc | -46.2 dBc | tt sample 1 | met |
| noise at 80 MHz referred to the source | at most 180 nV/rtHz | 116 nV/rtHz | ff_hot | met |
| supply current, idle after power-up | at most 4.2 mA | 2.40 mA | tt | met |
| node common mode 1 us after the supply ramp | at most 60 mV | 7.9 mV | ff_hot | met |
| common-mode loop phase margin | at least 50 deg | 67.7 deg | ss_cold | met |
| ring-down after a kick, V_ctr 0.40 V | at most -20 dB | -27.1 dB | ss_cold | met |
| ring-down after a kick, V_ctr 1.00 V | at most -20 dB | -88.7 dB | ss_cold | met |
| model IM3 against transistors | at most 3 dB | not built | | pending |
| stretch: IM3 at 100 mVpp per tone | at most -40 dBc | -33.5 dBc (-38.0 at best) | ss_cold | missed |
| stretch: noise at tt | at most 120 nV/rtHz | 97.9 nV/rtHz | tt | met |

Of the project's own rows, two are open: the 80 MHz gain check after a forced latch with V_ctr
held at 0.40 V (9.8 dB from the reference at ss_cold, against 1 dB), whose peak-to-peak measure
is too coarse 30 to 40 dB below the passband (`doc/notes/latch.md`), and the transconductor's own
IM3 over the eight mismatch samples (-65.5 dBc at worst against -75 dBc, `doc/notes/cell_im3.md`;
-81.4, -75.7 and -76.9 dBc at tt, ss_cold and ff_hot, from `signoff sim` runs after the CI run).
At the crossings of process and temperature, slow process at 1.08 V, 80 C and slow capacitors
centres at V_ctr 0.89 V, and fast process at 1.32 V, 0 C and fast capacitors at 0.44 V
(`doc/notes/tuning_range.md`). Each block's shortest bench and the filter's AC bench were run
once at the crossings of the supply with process and temperature and of the passives with the
transistors, where every row was met (`doc/crossings.md`, written by `make crossings`).

All figures are from the schematic (no layout is drawn yet), from the sign-off run
`signoff run signoff/hacif.toml` in `.ci/run` on a clean clone of commit 3861244, 2026-12-23, whose own
table is `build/signoff/hacif/spec/table.md`. The rows of the project's own (the transconductor,
the blocks alone, the resonators' match, kQ and the trim range, the late-start and forced-latch
start-ups, the crossings of process and temperature) are in `signoff/hacif.toml`.

Rows still open, and parts of the specification not built yet, are listed in `signoff/pending`,
which CI prints.

## Set-up

The machine needs ngspice 45 with the SG13G2 models under `$PDK_ROOT`, and the `signoff` command.
`signoff` is the project's sign-off tool; the project needs it and does not contain it. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list.

| command | what it does |
|---|---|
| `make sim` | runs the filter's AC bench at typical, prints its figures and plots `doc/plots/ac_tt.png` |
| `make test` | what CI runs: the pytest cases, `signoff run` whole on every configuration in `signoff/`, then `signoff/pending` |
| `make crossings` | runs `crossings/hacif_crossings.toml` (not in CI, about 10 CPU minutes) and writes `doc/crossings.md` |

`.ci/run` installs the Python packages (`requirements.txt`) and runs `make test`. Other targets:
`make gmid` writes gm/ID tables of the kit's devices to `build/gmid/`, `make plots` renews the
datasheet plots.

## Pins

| pin | function |
|---|---|
| inp, inn | differential input, any common mode, AC-coupled inside (2 pF and 50 kOhm to vcm) |
| outp, outn | differential output at node a2, common mode vcm, for 0.5 pF on each side |
| vctr | tuning voltage, 0.40 to 1.00 V, driven through 10 kOhm |
| ibias | 50 uA into the pin |
| q0, q1, q2 | static Q-trim code, 0 or vdd; code = 4 q2 + 2 q1 + q0 |
| vdd, vss | 1.08 to 1.32 V supply, 0 to 80 C |

## Sources

| path | contents |
|---|---|
| `src/` | one block a file, hand-written SPICE: `gmcell` (body), `gm_main`, `gm_in`, `gm_cpl`, `cmfb`, `negres`, `bias`, and the levels `resonator` and `hacif` |
| `benches/` | plain ngspice decks, one a bench; `tune.inc` is the centring and trim search |
| `measure/` | the two-tone IM3 extractor that the im3 benches call |
| `signoff/` | `hacif.limits.toml` (the locked rows, an exact copy), `hacif.toml` (cells, benches, project rows, faults), `pending` |
| `tests/` | pytest cases, `cases/` (inputs written here), `faults/` (planted faults) |
| `tools/` | gm/ID tables and plotting |
| `doc/` | `design_review.rst`, design notes in `notes/`, plots |

## CPU budget

Minutes of each bench's run at tt inside the CI run of 2026-12-23 (`.ci/run` on a clean clone
of commit 3861244, eight runs at a time on 8 cores, one ngspice thread each, so about one CPU
each), beside the plan's budget a run.

| bench | runs in CI | minutes at tt, one run | all its runs | plan's budget (minutes a run) |
|---|---|---|---|---|
| gm_dc, bias_dc, negres_dc, cmfb_loop | 3 each | under 0.1 | 0.3 | 1.5 (gm_dc) |
| gm_im3 | 3 and 8 mismatch samples (measured after the CI run) | 1.0 | about 12 | (within gm_dc's group) |
| ac | 3, and 2 at the temperature crossings | 0.6 | 5.3 | 1.5 |
| trim | 3 | 0.9 | 4.2 | |
| res_match | 3 | 0.2 | 0.6 | |
| im3 | 3 and 8 mismatch samples | 4.7 | 57.7 | 4 |
| im3_big | 3 | 4.8 | 14.3 | 4 |
| noise | 3 | 0.7 | 2.5 | 1.5 |
| tran | 3 | 6.3 | 19.8 | 4 |
| startup | 3 | 2.8 | 7.9 | 3 |
| startup_ibias_late, startup_vctr_late | 3 each | 3.3, 3.5 | 21.8 | 3 |
| startup_latch, startup_latch_vlo, startup_latch_vhi | 3 each | 5.3 to 5.5 | 49.4 | 3 |
| kick | 3 | 3.0 | 10.1 | 4 |
| cmfb | 3 | 2.3 | 6.8 | 1.5 |

The whole run took 27.5 minutes of wall time and 198 CPU minutes, against the plan's 115 CPU
minutes on schematics and no run over 6 minutes: tran at tt (6.3) is over, and im3, im3_big,
tran, the forced-latch benches and cmfb are over their budgets a run. Operating points at tt
still go to source stepping (`doc/notes/operating_point.md`), which costs each searching bench
minutes there.
