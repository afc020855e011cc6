# Forced-latch benches

`benches/startup_latch.sp`, `startup_latch_vlo.sp` and `startup_latch_vhi.sp` power the filter up
from a dead supply at the searched code (and at the searched V_ctr, or V_ctr held at 0.40 or
1.00 V), force the output node's common mode high and then low with current into and out of
outp and outn, and check every node's common mode and the gain 1 us after each release
(`benches/startup.inc`, `benches/check.inc`). Figures here are from the schematic,
`signoff sim signoff/hacif.toml BENCH --corner C`, 2026-12-23, with the first-cut transconductor.

## Failure: the low force did not reach the latch
With 0.3 mA out of each side, the output node's common mode came only 132 mV below vcm at tt
(row `latch_forced`, at least 300 mV), while 0.3 mA into each side took it 628 mV above. The
node's PMOS sources (the halves' feed-forward and CMFB parts, negres returns) give about 0.3 mA,
so the sink only just cancelled them. Fix: 1 mA out of each side; the low force then reaches
388 mV at tt and 553 mV at ss_cold.

## Failure: the 80 MHz gain at the V_ctr ends was not measurable
With V_ctr held at 0.40 V the response's centre is far below 80 MHz and the 80 MHz gain is
-36 dB, so the check tone gave under 1 mV peak-to-peak at the output. The transient's gain then
differed from the small-signal gain by 1.95 to 3.62 dB (row `latch_gain_vlo`, at most 1 dB;
CI run of 2026-12-23): at reltol 1e-4 on nodes near 0.6 V, the solver's tolerance is a few tens
of microvolts, a tenth of that output. Fix: with V_ctr held, the bench finds the response's
centre there (midpoint of the -3 dB edges of an AC sweep), moves the check tone to it, and
compares with the small-signal gain at that frequency: 0.036 dB at ff_hot.

## Time step
The start-up benches take a 200 ps largest step (the IM3 benches keep 100 ps): their figures are
node common modes and the gain of one tone, and the forced-latch decks, 4.1 us long, took about
9 CPU minutes each at 100 ps and 5 at 200 ps at tt; the tuned deck's gain moved by 0.05 dB.

## The gain check with V_ctr held at its ends (first cut, replaced below)
Moving the check tone to the held V_ctr's own centre needed an AC sweep there, and at V_ctr
1.00 V (tt) and 0.40 V (ss_cold, ff_hot) the operating point found by source stepping was the
common-mode latch (response peaking below 15 MHz; CI run of 2026-12-23); a transient operating
point (`optran`) from the benches' supply gave a dead filter (-176 dB). The decks now keep the
80 MHz tone at 100 mV peak and compare the gain after each release with the same transient's
gain before the forcing (1.1 to 1.5 us). At V_ctr 1.00 V that agrees within 0.87 dB at tt; at
0.40 V it differs by 6.9 dB at tt and 9.8 dB at ss_cold, with 2 to 5 mV peak-to-peak at the
output, 30 to 40 dB below the passband, where the peak-to-peak measure also takes in the slow
differential settling after power-up and after each force. A projection on the tone is still to
be built; the common-mode rows at both ends are met.

## Fix: the check tone's gain by projection on the tone
With V_ctr held, the decks now write the source and output records (linearised at the 200 ps
step), and `measure/latch_gain.py` projects each on 80 MHz (a Hann-windowed projection, the IM3
extractor's `tone_amplitude`) over 1.1 to 1.5 us, before the first forcing, and over the 0.4 us
before each check (2.4 to 2.8 us and 3.7 to 4.1 us); `gain_err_db` is the larger difference from
the reference. The differential settling and the ring at the held V_ctr's own centre (far from
80 MHz at 0.40 V) fall outside the projection. Row `latch_gain_vlo`, schematic,
`signoff sim signoff/hacif.toml startup_latch_vlo --corner C`, 2026-12-23:

| corner | reference gain | lower check gain | gain_err_db (at most 1 dB) | peak-to-peak, before |
|---|---|---|---|---|
| tt | -39.28 dB | -39.22 dB | 0.06 | 6.92 |
| ss_cold | -49.49 dB | -48.80 dB | 0.69 | 9.84 |
| ff_hot | -18.82 dB | -18.81 dB | 0.006 | 0.84 |

The same projection serves `latch_gain_vhi` (V_ctr held at 1.00 V): 0.027 dB at tt (reference
-31.69 dB; 0.87 dB with the peak-to-peak measure). At ss_cold the output tone is about 0.34 mV
peak, a few times the solver's tolerance on nodes near 0.6 V, and the 0.69 dB there leaves 0.31 dB
to the row; latch_gain_vhi was not rerun at ss_cold or ff_hot.
