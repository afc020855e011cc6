# negres: switched negative conductance (first cut)

File `src/negres.sp`, subckt `negres p n q0 q1 q2 vctr vdd vss`; bench `benches/negres_dc.sp`
(run with `signoff sim build/dev/negres.toml negres_dc --corner C`).

## Topology

- **Core: two crossed `gmhalf` halves.** The half on n sinks from p, and the half on p sinks from n,
  so G = -Gm of the pair. The negative conductance is then as linear as the cells
  (the same wing null) and follows V_ctr and the input common mode the way they do, with no
  separate bias loop. Each crossed half is two `gmhalf` instances of s = 0.039, so that the
  replica (one instance) is an exact half. (One instance of 0.085 against a replica of 0.041 is not
  a 2:1 pair: narrow-width effects left +1 uA at tt and -4.6 uA at ff_hot per side.)
- **Code: a cascode splitter after each half.** Each half's output goes into 40 NMOS fingers
  (1 um, L 1 um) whose gates sit on the node's common-mode tap x. 33 fingers always go to the own
  side (crossed, negative); groups of 1, 2 and 4 fingers go to the own side when their bit is 1 and
  to the other side (straight, positive) when it is 0. The split follows finger count because all
  on-fingers share gate and source. G(code) = -(1 - 2 (7 - code)/40) Gm, linear in code and
  monotonic by construction. Each side always receives one whole half current, whatever the code,
  so the DC return never switches.
- **Return: a replica half at the tap** (in = inx = x), with its own 20-finger cascode (same current
  density as the splitter, so its drain sits at the same voltage), into a PMOS diode of 2 fingers;
  4-finger PMOS returns feed each side one half current.
- **Common-mode tap:** two rhigh of 0.24 MOhm from p and n to x. It drives the replica, the
  splitter gates and the supply of the splitter gate drivers. It adds +4 uS of differential load.
- **Logic:** q to qb by minimum CMOS inverters on vdd; each splitter gate is driven by an inverter
  supplied from x (PMOS source and well on x), so a gate is at x (on) or at vss (off). All static.

Why not a plain or degenerated pair: the node swing (two tones of 31.5 mV, 63 mV peak
differential) is about one 2nUt. A weak-inversion pair gives about -26 dBc and a 1:4 multi-tanh
doublet -40 to -50 dBc. A resistor-degenerated pair reaches -60 dBc only with a degeneration factor of
about 4, and then G follows the bias current only to the power 1/4, so it cannot follow V_ctr.
Steps made of small `gmhalf` copies are not possible: below s = 0.0375 the 0.15 um width floor
breaks the ratios (Gm stays at about 45 uS from s = 0.004 to 0.017).

## Sizes

| item | size | reason |
|---|---|---|
| gmhalf s | 2 x 0.039 per half, 1 x replica | sets -119..-126 uS at code 7, tt; 0.039 is just above the 0.0375 floor |
| splitter | 40 fingers of 1 um / 1 um, nf = 33 | L 1 um: with L 0.3 um the fingers' gds put a conductance between p and n through y (about +10 uS at code 0) and IM3 was -58 dBc at code 0; 33 of 40 gives G0/G7 = 0.57 |
| replica cascode | 20 fingers | same current density as the splitter |
| PMOS diode / returns | 2 / 4 fingers of 1 um, L 1 um | 1:2 = replica to one half; L 1 um keeps their gds (positive) small |
| tap | rhigh 0.5 x 80 um, twice | 0.24 MOhm each: 4 uS differential load; the tap pole is about 5-10 MHz (CM only) |
| logic | 0.3/0.13 NMOS, 0.6/0.13 PMOS | static, no current |

## Results (schematic)

From `negres_dc` (signoff sim, V_ctr 0.70 V, node CM 0.60 / 0.58 / 0.62 V):

| corner | G code 0 | G code 3 | G code 7 | Gu | min step | IM3 code 3 | worst IM3 (8 codes) | net DC per side | supply |
|---|---|---|---|---|---|---|---|---|---|
| tt | -71.6 uS | -94.6 uS | -126.2 uS | 7.79 uS | 7.57 uS | -73.9 dBc | -72.2 dBc | +0.05 uA | 38.0 uA |
| ss_cold | -33.0 | -43.0 | -56.7 | 3.39 | 3.32 | -69.9 | -63.6 | +0.02 | 9.8 |
| ff_hot | -103.7 | -139.5 | -189.2 | 12.22 | 11.80 | -67.9 | -67.6 | +0.19 | 96.6 |

Targets at tt: G0 68 uS (+5 %), Gu 7.3 uS (+7 %), G(3) -90 uS (+5 %): within +-15 %.

V_ctr (same deck with V_ctr changed, /tmp scratch runs; IM3 from the same cubic):

| corner | V_ctr | G code 0 / 3 / 7 (uS) | worst IM3 (8 codes) | supply |
|---|---|---|---|---|
| tt | 0.40 | -53.5 / -71.4 / -96.1 | -81.1 dBc | 30.1 uA |
| tt | 1.00 | -82.6 / -108.4 / -144.0 | -71.4 | 41.8 |
| ss_cold | 0.40 | -21.5 / -28.5 / -38.0 | -56.7 | 7.1 |
| ss_cold | 1.00 | -38.5 / -50.0 / -65.6 | -61.0 | 10.8 |
| ff_hot | 0.40 | -84.1 / -114.3 / -156.3 | -69.4 | 82.3 |
| ff_hot | 1.00 | -116.8 / -156.2 / -210.9 | -67.1 | 104.7 |

Tracking against gm_main's Gm, same conditions (outputs held at the CM): G(3)/Gm = 0.056 at tt
0.70, 0.061 at 0.40, 0.054 at 1.00, 0.060 at ff_hot, 0.044 at ss_cold (0.70 and 1.00 V).
Over V_ctr G follows the cells within -4 / +8 %. At ss_cold it is about 20 % low relative to them.
Cause: the splitter's gate-source voltage (about 0.32 V cold, slow) leaves the halves' output at
0.26 V, against 0.30 V at tt and 0.58 V in the cells, and a half's current and Gm fall with its
output voltage.

Two-tone check (tt, code 3, 79 + 81 MHz at 31.5 mV each, 1 us transient, 20 ps step, scratch
deck): IM3 -73.5 dBc, agreeing with the cubic (-73.9 dBc); |Y| at 79 MHz 101 uS.

Small-signal at tt, code 3, 80 MHz: G = -90.4 uS (-94.6 uS at DC), differential capacitance
86 fF per side. Common mode per side: +3.7 uS at DC (the replica cancels the halves' CM
transconductance), rising to about +150 uS above 10 MHz, where the tap no longer follows the CM.
It is positive, so it damps the CM loop.

## Failures met

1. Cubic fit error: the first scratch scripts divided by 4A^3 instead of 6A^3, so they reported
   IM3 3.5 dB worse than it was. The bench uses 6A^3.
2. The split was not 7/33 at code 0 with L 0.3 um fingers: their gds gave a code-dependent
   positive conductance. Fixed by L 1 um, then nf 26 -> 33 to restore G0/G7.
3. DC imbalance at ff_hot (-4.6 uA per side) with an s = 0.085 half against an s = 0.041 replica.
   Fixed by building each half from two replica-size instances.

## Open

- ss_cold: G relative to Gm is 20 % low, and IM3 reaches -57..-61 dBc at V_ctr 0.40-1.00 at
  high codes. A splitter of lower Vgs (wider fingers, at the cost of capacitance) or splitter gates
  a little above the node CM would give the halves back some headroom.
- The CM tap pole (5-10 MHz) makes the CM conductance frequency dependent near the CMFB
  crossover. It stays positive; check it in the cmfb loop bench.
- Capacitance 86 fF per side is close to the 100 fF budget (mostly splitter drains).
- No mismatch run yet. The net DC per side rests on a replica ratio and a PMOS 1:2 mirror.

## Strength raised for the hot corners
After the transconductor's tuning-range change (doc/notes/tuning_range.md) the trim search ended
at code 7 at ff_hot (kQ 0.95) and at the slow and hot crossing (kQ 0.80): the node losses rise
with temperature while this block's conductance falls with the cells' mobility. sh went from
0.039 to 0.047. negres_dc then gives -96.7, -126.5 and -167.4 uS at codes 0, 3 and 7 (tt,
V_ctr 0.70 V), IM3 at most -64.0 dBc over the codes and corners (row negres_im3, at most
-60 dBc), and the filter's trim lands on code 4 at tt, 2 at ss_cold and 6 at ff_hot.

## Failure: the bench's common mode was not the filter's
`negres_dc` held the node common mode at 0.6 + (vdd - 1.2)/6, which is 0.620 V at ff_hot where
the bias block gives 0.504 V (0.575 V at tt, 0.634 V at ss_cold). At ff_hot and V_ctr 0.70 V the
bench read -137.9 uS at code 0 and -65.5 dBc at worst; at the filter's common mode the block gives
-86.0 uS and -66.7 dBc. Fix: the bench takes vcm from the bias block, as gm_dc does, and runs every
code at V_ctr 0.40 to 1.00 V in 0.1 V steps, so that the worst over that range holds each
corner's centring value (0.46 to 0.72 V in ac, 0.44 and 0.89 V at the temperature crossings)
without a search in the bench. `signoff sim signoff/hacif.toml negres_dc --corner
tt,ss_cold,ff_hot` (schematic):

| corner | G code 0 / 3 / 7 at 0.70 V (uS) | worst IM3 over codes and V_ctr | smallest step |
|---|---|---|---|
| tt | -83.3 / -108.8 / -143.8 | -67.7 dBc | 5.62 uS |
| ss_cold | -76.0 / -98.7 / -129.7 | -64.8 dBc (code 0, 0.60 V) | 4.27 uS |
| ff_hot | -86.0 / -113.5 / -151.5 | -66.7 dBc | 6.91 uS |

The figures in the sections above were taken at the old common mode.
