# Two-tone time step

The plan capped every transient at a 100 ps step, to be checked once against 50 ps within 0.5 dB
of IM3. The two-tone run is the largest CPU item of CI (the im3 bench runs at three corners and
eight mismatch samples), so the check was widened to 200 ps. Each pair below is one `signoff sim`
run of the im3 or im3_big bench on the schematic, `--samples 0`, with only the `tran` line's step
and maximum step changed (commit d82a8cc, 2026-12-23).

| bench | corner | 50 ps | 100 ps | 200 ps | largest difference | CPU at 50 / 200 ps |
|---|---|---|---|---|---|---|
| im3 | tt | -49.64 dBc | -49.66 dBc | -49.82 dBc | 0.18 dB | 242 / 81 s |
| im3 | ss_cold | -44.96 dBc | | -45.05 dBc | 0.09 dB | 258 / 80 s |
| im3 | ff_hot | -47.34 dBc | | -47.43 dBc | 0.09 dB | 273 / 123 s |
| im3_big | ss_cold | -33.48 dBc | | -33.53 dBc | 0.05 dB | 254 / 70 s |

The 200 ps step stays within 0.2 dB of the 50 ps record at every corner and at both tone levels,
so the two-tone benches run at 200 ps (62 points in an 80 MHz period). The 100 ps run at tt took
129 s. The other transients keep their own steps: kick 100 ps, the start-up benches 200 ps.

The tran bench (rows function and function_tt) moved from 100 ps to 200 ps after the calibration
blocks joined the filter: at tt its gain read 1.765 dB at 100 ps and 1.715 dB at 200 ps (0.05 dB,
against a window of 0 to 6 dB), and the run took 333 against 182 CPU seconds (one `signoff sim`
run each of the tran bench at tt with the KLU solver, extracted gm_main, other blocks schematic, only the `tran`
line changed, 2026-12-24). kick stays at 100 ps: its rows measure a ring-down, which the
integration's own damping at a longer step would make look faster.

The start-up benches were also run at 400 ps to save CPU, and stay at 200 ps: at tt
startup_latch took 241 CPU seconds against 347 s at 200 ps, but its 80 MHz gain after the
release (row latch_release_gain) fell from 1.71 to 1.15 dB, the integration's own damping at 31
points a period; startup_vctr_late took 177 s and read 1.94 mV (one `signoff sim` run each at
tt, sparse solver, 2026-12-24).
