# The V_ctr DAC (block vdac)

`src/vdac.sp` turns the SAR's ten bits into V_ctr; `benches/vdac.sp` judges it alone, into the
V_ctr net's capacitance. All figures here are from the schematic, `signoff sim` at tt, ss_cold and
ff_hot and at the four corners of `crossings/hacif_crossings.toml`, on the working tree over
commit c749e10 (with the calibration changes in progress), 2026-12-24.

```
.subckt vdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 out vdd vss      d0 the LSB, bits at 0 / vdd; no bias port
```

## The V_ctr net's capacitance
hacif from `src/hacif.sp` at tt, wired as in `benches/ac.sp` (calen low, the pins of
`benches/pins.inc`), with the 10 kOhm pin resistor replaced by a 1 MH inductor from the 0.70 V
source (the DC point stays at 0.70 V; at 1 MHz the inductor is 6 TOhm) and an AC current of 1 A
into vctr. C = Im(1/v(vctr))/omega:

| netlist | 1 MHz | 10 MHz |
|---|---|---|
| schematic, calen low | 1.3553 pF | 1.3555 pF |
| schematic, calen high (gm_in and gm_cpl rails cut) | 1.2983 pF | 1.2986 pF |
| gm_main extracted (`build/gds/gm_main.gds`, parasitics c), calen low | 1.3365 pF | 1.3371 pF |

The bench loads the DAC with 1.77 pF, the largest (1.355 pF) plus 30 %. The scratch deck, in
the same folder as a bench and run with the filter's cells:

```
lctl vctls vctr 1e6              ; in place of rctl 10k, vctl at 0.70 V
iinj 0 vctr dc 0 ac 1
rr1 r1clk 0 1g                   ; the clock inputs had no DC path inside the filter yet
rr2 r2clk 0 1g
ac dec 10 1meg 10meg
let cap = imag(1/v(vctr))/(2*pi*frequency)
```

A first try with a 1 GOhm pin resistor put the net at 0.37 V, not 0.70 V: the net draws gate
current, 2.48 nA at 0.70 V (tt, schematic). Behind the DAC's 35 kOhm that is 87 uV, 0.11 LSB,
nearly the same at neighbouring codes; the bench has no such load.

## Range: a resistor to each rail at the ladder's output
The ladder gives code/1024 x vdd behind R. A resistor of a R to vdd and b R to vss at its output
give v = vdd (o + k code/1024) with k = 1/(1 + 1/a + 1/b) and o = k/a. Code 0 must stay under
0.40 V at 1.32 V (o < 0.303) and code 1023 over 1.00 V at 1.08 V (o + k 1023/1024 > 0.926).
a = 2.5 and b = 14 give o = 0.2718 and k = 0.6796: code 0 is 0.359 V at 1.32 V (41 mV inside)
and code 1023 is 1.027 V at 1.08 V (27 mV inside), and the LSB is 0.72 to 0.88 mV. Both are
made of the ladder's own unit (2.5 units: two in series and two in parallel; 14 in series), so
the mapping follows vdd alone: the resistor corner and temperature move the output resistance,
not the levels. The output resistance is R/(1 + 1/a + 1/b) = 0.68 R.

The unit is rhigh 1 um x 35 um: 51.9 kOhm at tt, 69.0 kOhm at ss_cold (wcs, 0 C) and 34.4 kOhm at
ff_hot (bcs, 80 C); 49 units in all. The kit's rhigh (r3_cmc with dp and ecrit at 1000) has no
voltage coefficient to speak of: a unit moves 3.8 ppm from 0.05 V to 1.32 V across it and 4.0 ppm
with both ends near 1.3 V, the same at all three corners. Self-heating is off in the kit's
subcircuit (sw_et = 0).

## Switches: binary-weighted, so their resistance does not bend the ladder
Each bit is two inverters: a small one makes the inverse, and the second drives the 2R leg, to
vdd when the bit is high. Its on-resistance r_k is in series with the leg. Equal switches put an
equal r in every leg and break the ladder's ratio at every node. A linear model of the ladder
(nodal solution of all 1024 codes, R = 50 kOhm, a = 2.5, b = 14) gave:

| switch resistance | worst DNL |
|---|---|
| equal in every leg, 10 / 20 / 50 / 100 Ohm | 0.034 / 0.068 / 0.17 / 0.34 LSB |
| r_k = r_9 2^(9-k), end leg r_0 | 0.000 |
| the same with PMOS 30 % over NMOS, r_9 = 50 Ohm | 0.04 LSB |
| the same with PMOS 100 % over NMOS, r_9 = 50 Ohm | 0.14 LSB |
| r_9 = 62 Ohm, halving down to 1 kOhm and held there | 0.20 LSB |

With r_k halving per bit the ladder is exactly binary whatever r_9 is: at node k, bit k's leg
(2R + r_k) in parallel with the ladder below (also 2R + r_k), plus the series R, is 2R + r_k/2,
the leg of bit k+1. What is left is the part that does not follow the weighting: PMOS against
NMOS, which differ in their corner moves, and any bit whose switch is off its weight.

On-resistance at |vds| 10 mV and vgs = vdd (sg13_lv, scratch bench):

| device | tt | ss_cold | ff_hot |
|---|---|---|---|
| NMOS 1 um x 0.13 um | 705 Ohm | 887 Ohm | 690 Ohm |
| PMOS 1 um x 0.13 um | 1925 Ohm | 2557 Ohm | 1462 Ohm |
| PMOS over NMOS | 2.73 | 2.88 | 2.12 |

Sizes (`src/vdac.sp`): the MSB switch is NMOS 16 um and PMOS 40 um at L 0.13 um (44 and 48 Ohm
at tt), halving per bit in whole fingers (NMOS 1 um, PMOS 2.5 um) down to bit 5; bits 4 to 0 use
NMOS 0.5 um and PMOS 1 to 1.25 um lengthened to twice the resistance of the bit above at tt
(NMOS L 0.13, 0.4, 0.9, 1.85 and 3.8 um; PMOS L 0.13, 0.2, 0.45, 0.95 and 1.95 um; bit 0 about
22.6 and 24.5 kOhm). The ladder's end leg goes to vss through bit 0's NMOS, held on. The long
devices move differently from the short ones over the corners (NMOS L 0.13 um +26 % at ss_cold,
L 4 um +16 % at ff_hot), but a bit's weight scales what its error does: the whole switch error
leaves 0.01 to 0.035 LSB. First inverters: NMOS 1 um / PMOS 2 um for bits 9 and 8, 0.5 / 1 um
for the others.

## Bench
`benches/vdac.sp`: bits from 0/1 sources scaled to vdd behind 1 kOhm with 100 ps edges, the
DAC into 1.77 pF. 1024 operating points (the ten bit sources altered, op each time), then one
transient of 25.2 us: code 0, then 1023 at 0.2 us, 0 at 5.2 us, 511 at 10.2 us, 512 at 15.2 us
and 511 at 20.2 us, at most 2 ns a step. A step's final value is the mean of the 0.1 us before
the next edge, and settle_us is the worst of the four named steps from the bits' edge to the
last time outside 0.5 LSB of it. It also writes `vdac_codes.txt` (every code's output and supply
current) and echoes each step's settling time. Tolerances are the configuration's: reltol 1e-8
with a 0.5 ns step gave the same figures at tt, ss_cold and ff_hot (DNL to five digits,
settle_us within 2 ns). No operating point stepped or fell back to a transient. About 17 s of
CPU a corner.

## Results

| corner | vdac_lo_v | vdac_hi_v | lsb_mv | dnl_lsb | step_min_lsb | settle_us | idd_ma |
|---|---|---|---|---|---|---|---|
| tt | 0.3263 | 1.1409 | 0.7963 | 0.0225 | 0.9775 | 0.488 | 0.0145 |
| ss_cold | 0.2937 | 1.0268 | 0.7167 | 0.0282 | 0.9718 | 0.648 | 0.0100 |
| ff_hot | 0.3590 | 1.2550 | 0.8759 | 0.0287 | 0.9714 | 0.324 | 0.0231 |
| ss, 1.32 V, 0 C, wcs | 0.3589 | 1.2550 | 0.8760 | 0.0118 | 0.9882 | 0.649 | 0.0123 |
| ff, 1.08 V, 80 C, bcs | 0.2938 | 1.0269 | 0.7166 | 0.0349 | 0.9651 | 0.323 | 0.0185 |
| ss, 1.2 V, 27 C, bcs | 0.3263 | 1.1409 | 0.7963 | 0.0339 | 0.9661 | 0.365 | 0.0187 |
| ff, 1.2 V, 27 C, wcs | 0.3263 | 1.1409 | 0.7963 | 0.0187 | 0.9839 | 0.610 | 0.0119 |

Limits: code 0 at most 0.40 V, code 1023 at least 1.00 V, DNL at most 0.5 LSB, monotonic,
settling at most 2 us, at most 0.1 mA. All met with margin; `signoff sim signoff/hacif.toml vdac
--corner tt` reports every vdac row met.

- Settling: full scale both ways takes 0.49 us at tt and 0.65 us at ss_cold (0.68 R x 1.77 pF is
  62 and 83 ns; 0.5 LSB of a full-scale step is 7.6 time constants). The mid-scale carry takes
  0.12 to 0.16 us: its glitch reaches 2.6 mV (3 LSB) past the final value at tt and 2.3 mV at
  ss_cold, and is gone well inside that time.
- Supply current: over all 1024 codes the most is at code 341 (0101010101): 30.0, 20.5 and
  48.8 uA at tt, ss_cold and ff_hot, and at most 39.4 uA at the crossings. idd_ma takes codes
  0, 511, 512 and 1023 only (at most 23.1 uA), so it understates the worst code by half; the
  0.1 mA limit holds at every code either way. The least is 4.6 uA (ss_cold, code 0).
- INL (end points): at most 0.08 LSB at tt, ss_cold and ff_hot, 0.13 LSB at the crossings.

## Mismatch (not a requirement of this block)
The rows hold at the corners. Under the kit's mismatch (`--samples 8`, tt) the ladder's units do
not match to 10 bits: the DNL is 0.51 to 5.9 LSB and four of the eight samples are not monotonic
(smallest step -4.9 LSB), as expected of a 10-bit R-2R of 35 um2 units. What the SAR then makes of
it, taken from each sample's code table with an ideal comparator: the selected code's output lies
up to 1.4 to 3.7 LSB (1.1 to 3.0 mV) from the target, where a perfect DAC gives 1 LSB. By an
estimate from gm_main's Gm (x0.55 at 0.40 V and x1.0 at 0.70 V at tt, `src/gmcell.sp`), the centre
moves of order 0.1 MHz per mV of V_ctr near the centring value, so 3 mV is of the order of the
centre row's 0.4 MHz: the calibration's own rows with mismatch samples will tell. Units of four
times the area (2 um x 70 um) halve it (DNL 0.24 to 3.0 LSB, three samples non-monotonic, SAR error
up to 2.2 LSB); meeting 0.5 LSB of DNL at three sigma by area alone would need of order 100 to 200
times the area. Segmenting the upper bits into equal legs (thermometer-decoded) is the usual remedy
if it is needed.
