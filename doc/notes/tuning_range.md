# Tuning range at the temperature crossings

Rows `centre_slow_hot` (ss_cold at 80 C) and `centre_fast_cold` (ff_hot at 0 C) run the ac
bench at the specification's crossings of process and temperature. All figures here are from the
schematic, `signoff sim signoff/hacif.toml BENCH --corner C [--at temp=T]`, 2026-12-23.

## Failure: the slow and hot crossing could not be centred
With the first cut (left wing M1 4 units, M3 8 units, M8 4 units; node capacitors 42.3 um
square; negres sh 0.039):

| crossing | V_ctr found | centre error | gain at 80 MHz | code |
|---|---|---|---|---|
| ss, 1.08 V, 80 C, wcs | 1.00 V (the end) | 8.5 MHz | -15.4 dB | 7 |
| ff, 1.32 V, 0 C, bcs | 0.47 V | 0.001 MHz | 2.2 dB | 2 |

Cause: gm_main's Gm at the slow and hot crossing was 0.98, 1.38 and 1.67 mS at V_ctr 0.40,
0.70 and 1.00 V (gm_dc), against about 1.85 mS that the node needs there (ss_cold at 0 C centred
at 0.94 V). From 0 to 80 C the cell loses 13 % of its Gm at a held V_ctr, and the fast and cold
crossing leaves little room at the bottom: Gm(ss, 80 C, 1.00 V) / Gm(ff, 0 C, 0.40 V) was 1.26,
where the two crossings need about 1.27 and margin on both sides.

## Failure: kQ above its row at ff_hot
The first CI run with the row `kq` (2026-12-23, first-cut design) gave kQ 1.21 at ff_hot (row
0.85 to 1.2); its cause was not isolated. After the changes below, which move the trim to code 6
at ff_hot, the same row gave 0.90 to 1.11 (CI run on commit 3861244).

## Attempts
Each attempt changed the left wing (units of M1 and M3, the V_ctr device beside it) and M8 (the
null), and was judged by gm_dc at tt and at both crossings and by gm_im3 at tt (cell IM3 at the
node swing, V_ctr 0.70 V). "Span" is Gm(ss, 80 C, 1.00 V) / Gm(ff, 0 C, 0.40 V).

| attempt | M1, M3, M8 | Gm at tt, 0.70 V | span | cell IM3 at tt | outcome |
|---|---|---|---|---|---|
| first cut | 4, 8, 4 | 1.64 mS | 1.26 | -93.2 dBc | slow and hot off by 8.5 MHz |
| 1 | 4, 12, 4 | 1.76 mS | 1.34 | -85.6 dBc | span short of 1.40 |
| 2 | 4, 16, 4 | 1.84 mS | 1.36 | -86.0 dBc | span short |
| 3 | 3, 16, 4 | 1.83 mS | 1.44 | -80.8 dBc | null moved |
| 3a | 3, 16, 5 | 1.85 mS | 1.38 | -94.1 dBc | M8 re-nulled, span lost |
| 4 | 3, 20, 5 | 1.92 mS | 1.36 | -85.8 dBc | |
| 5 | 2, 16, 5 | 1.84 mS | 1.47 | -88.1 dBc | kept |

Attempt 5 left two further faults, each fixed beside it:
- The common-mode over differential transconductance reached 0.154 at ss_cold and V_ctr 1.00 V
  (row `cm_dm_hi`, at most 0.15). The feed-forward mirror at 2.4 x its diode gave 0.117 there
  but 0.169 at ff_hot and 0.40 V; 2.34 x (11.7 um outputs) gives 0.139 and 0.140.
- With the node capacitors unchanged, the trim ran out at the hot corners: code 7 with kQ 0.80
  at the slow and hot crossing and 0.95 at ff_hot, where the row `trim_reach_hi` asks 1.05. The
  losses rise with temperature and the negative conductance falls with it. negres at sh 0.047
  (-167 uS at code 7, tt, 0.70 V) centres the trim: code 4 at tt, 2 at ss_cold, 6 at ff_hot.

The node capacitors then went from 42.3 to 41.4 um square, so that the two crossings sit at about
the same Gm margin from the V_ctr ends (about 6 % each).

## Result
ac with the kept design (`signoff sim signoff/hacif.toml ac --corner tt,ss_cold,ff_hot`, on the
tree of commit 3d84798):

| condition | V_ctr found | centre error | gain at 80 MHz | code | kQ |
|---|---|---|---|---|---|
| tt | 0.577 V | 0.003 MHz | 2.43 dB | 4 | 1.06 |
| ss_cold | 0.715 V | 0.004 MHz | 1.42 dB | 2 | 0.90 |
| ff_hot | 0.462 V | 0.022 MHz | 2.28 dB | 6 | 1.11 |
| ss, 1.08 V, 80 C, wcs | 0.894 V | 0.029 MHz | 2.36 dB | 6 | 0.99 |
| ff, 1.32 V, 0 C, bcs | 0.435 V | 0.005 MHz | 1.64 dB | 2 | 1.03 |
| tt, 80 C | 0.633 V | 0.003 MHz | 2.05 dB | 6 | 1.02 |
| tt, 0 C | 0.559 V | 0.009 MHz | 2.55 dB | 3 | 1.08 |

The fast and cold crossing is the closer to its end: 0.035 V above 0.40 V, about 6 % of Gm.
The plan's bias temperature compensation was not built; the cell's loss of Gm with temperature
is taken by the wider range.

## Failure: the extracted gm_main's wiring
With gm_main extracted in every instance the slow and hot crossing centred at V_ctr 0.991 V
(0.918 V on the schematic); the node capacitors went from 41.4 to 40.8 um square, which puts
the crossings at 0.923 and 0.439 V extracted (doc/notes/layout.md).

## Supply and passives crossings
`make crossings` (`doc/crossings.md`) runs ac at the crossings of the supply with process and
temperature and of the passives with the transistors. The search found, with gm_main extracted
in every instance (the run of commit 6d80b01):

| condition | V_ctr found | code | kQ |
|---|---|---|---|
| ss, 1.32 V, 0 C, wcs | 0.626 V | 2 | 1.00 |
| ff, 1.08 V, 80 C, bcs | 0.529 V | 7 | 0.97 |
| ss, 1.2 V, 27 C, bcs | 0.572 V | 6 | 1.02 |
| ff, 1.2 V, 27 C, wcs | 0.567 V | 3 | 1.04 |

On the first-cut schematic (commit 1f30d2d) the same run gave 0.649, 0.502, 0.588 and 0.547 V
with codes 1, 7, 4 and 3.

Fast process at low supply and 80 C takes the highest trim code, so the trim has no code to spare
there.
