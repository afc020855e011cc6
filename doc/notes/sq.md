# sq: calibration clock limiter

`sq` turns one resonator node (15 to 35 mV peak a side, 60 to 130 MHz, common mode 0.50 to
0.64 V) into a CMOS clock for the edge counter. It is placed on a1 and a2. Its input stage
(`src/sq_front.sp`: reference, followers, trim capacitors) is placed alone on b1 and b2, with
stage 1's gates behind it (`src/sq_load.sp`), so that every node carries the same load in both
modes without the gain chain's devices. File `src/sq.sp`, testbench `benches/sq.sp`.

| port | direction | function |
|---|---|---|
| inp, inn | in | the node's two sides; gates only, no DC path |
| out | out | CMOS clock, in phase with inp - inn |
| calen | in | high: on; low: off, no supply current, out low |
| vdd, vss | supply | 1.08 to 1.32 V |

## Design

The node sees only two NMOS source followers (8 um x 0.5 um). A follower bootstraps its own
gate-source capacitance, so the load is small and nearly independent of the stages behind it,
and it keeps their edges away from the node. The followers shift the signal down to about
0.2 V, which suits PMOS pairs, so the gain chain is all PMOS:

1. two resistor-loaded PMOS pairs (20 uA each, rppd loads of about 27 kOhm, gain about 3 each at
   130 MHz);
2. two mirror-loaded PMOS pairs with swapped inputs, giving d3a (rising with the tone) and d3b
   (falling with it);
3. an inverter on each, into a set-reset latch of NAND gates, and an output inverter.

The latch is set by d3a's upward crossing and reset by d3b's. Both edges of out therefore come
from the same kind of transition in two matched paths, and the duty stays at 50 % whatever the
converters' rise and fall times. The inverters' threshold lies above the converters' balance
point, so the set and reset pulses never overlap.

All tails are PMOS units mirrored from a diode fed through 61 kOhm of rppd, the loads' own type,
so a load drop follows vdd - VSG and stays between 0.19 V (ss_cold) and 0.33 V (ff_hot). The
reference gives 10 uA at tt, 7 uA at ss_cold and 13 uA at ff_hot.

When calen is low, the reference switch opens, vbp goes to vdd and vbn to vss, the follower
sources are pulled to vdd, d3a and d3b are pulled low, and the latch's reset gate holds out low.
Small switches (0.3 um by 0.13 um) hold the nets that the off devices would leave to leakage:
t1 at vdd, t2, t3a, t3b, mirrora, mirrorb and the reset stack's by at vss, and the stacks'
middle nets bx and qx at vdd while q or qb is low, in both modes. No current flows
(`doc/notes/defined_states.md`). An off follower loads the node 2.6 fF more than an
on one, because its gate then sees the depleted channel and two unbootstrapped overlaps. Two
NMOS capacitors (1.8 um x 0.22 um) with source and drain on the inverse of calen cancel this.
They are inverted when on and depleted when off.

## Results

Schematic, testbench `benches/sq.sp`. The tone comes from a differential sine behind 1 kOhm a side
into 3.6 pF a side at the bias block's vcm, and out is loaded with 20 fF. The duty is taken at
15 mV peak a side and 130 MHz over 26 periods, edges_err over 26 or 20 periods in each of the three
cases, cin at 100 MHz, and idd_on as the mean over the duty window, switching included.

| figure | tt | ss_cold | ff_hot | ss, 80 C | ff, 0 C |
|---|---|---|---|---|---|
| duty_pct | 49.8 | 49.7 | 50.0 | 49.7 | 49.9 |
| edges_err | 0 | 0 | 0 | 0 | 0 |
| idd_on_ma | 0.126 | 0.087 | 0.188 | 0.091 | 0.176 |
| idd_off_ua | 0.002 | 0.0001 | 0.075 | 0.004 | 0.004 |
| cin_ff | 14.2 | 14.0 | 14.6 | 14.0 | 14.5 |
| cin_delta_ff | +0.11 | -0.01 | +0.34 | +0.03 | +0.30 |

With the kit's mismatch (8 fixed-seed samples at each corner), edges_err is 0 in every sample,
and the duty spreads over 45.5 to 57.2 % (tt), 42.6 to 59.5 % (ss_cold) and 46.4 to 55.1 %
(ff_hot). The input-referred offset is about 3 mV rms, a tenth of the smallest differential peak.

Further figures from scratch decks:

| item | value |
|---|---|
| gain, node differential to d3a, 130 MHz | 58 (tt), 47 (ss_cold), 61 (ff_hot); 92 at 60 MHz, tt |
| smallest and largest tone tried, 130 MHz | 5 mV and 100 mV peak a side: clean at ss_cold and ff_hot |
| input conductance per side, 130 MHz | -1.3 uS on, below +0.04 uS off |
| kick-back on the node, 15 mV at 130 MHz | below 15 uV differential, about 1 uV common mode |
| supply current, on without a tone | 120 uA (tt), 82 uA (ss_cold), 169 uA (ff_hot) |
| first clock edge after calen rises | 7 to 15 ns |

The negative input conductance is that of a follower with a capacitive load. At 130 MHz it is
about 1/2000 of the susceptance of 3.6 pF.

One bench run at tt takes about 23 s of CPU. The block has 55 devices.

## Running the testbench

The bench is `sq` in `signoff/hacif.toml` (rows `sq_duty`, `sq_edges`, `sq_off`). Run from the
project root:

```
signoff sim signoff/hacif.toml sq --corner tt
signoff sim signoff/hacif.toml sq --corner ss_cold --at temp=80
signoff sim -j 2 signoff/hacif.toml sq --corner tt --samples 8
```

Give `-j` with `--samples`, because otherwise every sample runs at once. The deck declares its
figures before the first analysis, because a vector made after an analysis belongs to that
analysis's plot and is gone after the next one. The deck also uses vector sums in place of `meas`,
because `meas` prints its own `name = value` lines, which signoff would take as figures.

## Problems met

| problem | cause | fix |
|---|---|---|
| first gain stages gave 1.0 and 1.4 | rhigh at 0.5 um width is about 1.5 kOhm a square, not 3.2, so the loads had half their intended value | loads and reference resized from simulated values |
| duty 44.4 % at tt with one converter and two inverters | d3's top is capped near 0.9 V by the tail, and its rise recovered more slowly than its fall | second converter with swapped inputs and a set-reset latch: 49.7 to 50.0 % |
| duty spread of 7.6 % rms over mismatch | the 27 kOhm rhigh loads mismatch by 2 % each; the followers were small (1 um2) | rppd loads (0.35 %), followers 8 um x 0.5 um, stage 1 pair at L 0.5 um: 3.2 to 5.5 % rms |
| cin 2.6 fF larger off than on | an off follower loses its bootstrap and its channel depletes | NMOS trim capacitors switched by the inverse of calen: within 0.35 fF |
| 323 uA at ff_hot when on without a tone | with no tone, d3a and d3b rest at the mirror balance (0.35 V), where 0.13 um inverter NMOS conduct | inverter NMOS at L 0.3 um: 169 uA |

## Not covered

The crossings were run without mismatch. The kick-back, gain, conductance and wake-up figures come
from scratch decks, not from the testbench. No layout exists yet, so wire capacitance on the
inputs and on o1 and o2 is not included.
