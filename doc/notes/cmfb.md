# Common-mode feedback (cmfb)

## Design

The node common mode is sensed by two rhigh resistors of about 100 kOhm (0.5 x 31 um), each
bridged by the smallest cap_cmim (75 fF). The midpoint drives one gate of an NMOS pair whose other
gate is vcm. The pair carries four NMOS units from vbn and has a PMOS mirror load, so the output
vcmo rises when the node common mode rises. vcmo drives the CMFB PMOS units of every cell on the
node, which then source less current and pull the node down.

| port | function |
|---|---|
| outp, outn | the filter node, sensed and clamped |
| vcm | common-mode reference |
| vcmo | output to the vcmfb gates of every cell that drives the node |
| vbn | NMOS unit bias, 10 uA a unit |
| vdd, vss | supply |

The loop is dominated by the node capacitance (3.3 pF a side). A 10 kOhm rppd in series with
1.2 pF of cap_cmim from vcmo to vdd sets the amplifier's gain above about 13 MHz to gm x 10 kOhm,
so the crossover falls at 14 to 37 MHz, where the amplifier's own poles add little phase. Below
the zero the OTA's full DC gain (about 25 dB) holds the common mode. The capacitor goes to vdd
because the PMOS gates it steers are referred to vdd.

Sizes and their reasons:

| device | size | reason |
|---|---|---|
| tail | 4 NMOS units | 40 uA nominal; 36 uA at its 0.2 V drain at tt |
| input pair | 8 x 1 um, L 0.5 um | wide to lower Vgs, which leaves the tail 0.14 V at ss_cold |
| mirror | 2 PMOS units each | 20 uA in two units balances vcmo at vbp, where CMFB units carry 10 uA |
| Rz, Cz | 10 kOhm, 1.2 pF | high-frequency gain and the 13 MHz zero |
| clamp detector | PMOS 0.75 x mirror against 2 NMOS units | y rises once the sense side carries about 2/3 of the tail |
| clamp sinks | NMOS switch on y over 5 NMOS units, each side | the pull-down is limited to about 50 uA a side |

## Large-signal clamp

A latched gyrator (one node high, its neighbour low) is a valid DC state that the linear loop
cannot leave, because the CMFB units can only remove their own current from a high node. When
the sensed common mode is high, the detector node y rises and each side is pulled down by a
current limited to five NMOS units. A low node needs no extra device: vcmo falls to near ground
and the CMFB units source far more than the node's load.

## Failure: the CMFB part could not close the balance
With one CMFB unit and two fixed units on vbp a side, the current that the CMFB part must supply
ran from below zero to about 40 uA over V_ctr and the corners. At tt with V_ctr 0.40 V and at
every V_ctr at ff_hot the CMFB unit was driven off, and the node common mode sat 18 to 76 mV high
with no loop gain left (pm_deg = 0 from cmfb_loop). Fix, in gmcell: the fixed part feeds the
feed-forward diode (three units, which lowers both mirror outputs), and the CMFB part is four
units a side, so that at vcmo = vbp the units carry 10 uA each and over V_ctr and the corners
they run at about 4 to 22 uA each.

## Results

`benches/cmfb_loop.sp` loads the node as a1 is loaded (gm_main, gm_in and gm_cpl with their inputs
at vcm, all CMFB gates on the loop). The loop is opened at the vcmo net by Tian's method, and the
deck prints the worst margin and the worst DC common-mode error over V_ctr 0.40, 0.70 and 1.00 V.
With the cell as built now and the bias block feeding the bench, `signoff sim signoff/hacif.toml
cmfb_loop` (schematic, 2026-12-23) gives a worst margin of 63.3, 64.0 and 65.4 degrees and a worst
common-mode error of -1.9, -7.5 and +8.3 mV at tt, ss_cold and ff_hot.

The table and the clamp figures below were taken earlier, by hand and with `signoff sim`, on a
copy of the cell with three CMFB units and no fixed units, and with vcm from an ideal source at
0.58, 0.60 and 0.62 V; they were not repeated on the cell as built now.

| corner | V_ctr (V) | PM (deg) | UGF (MHz) | DC loop gain (dB) | CM error (mV) |
|---|---|---|---|---|---|
| tt | 0.40 | 63.9 | 19.3 | 29.6 | +5.6 |
| tt | 0.70 | 69.7 | 29.0 | 30.1 | +0.6 |
| tt | 1.00 | 71.6 | 32.8 | 29.8 | -1.4 |
| ss_cold | 0.40 | 59.3 | 16.4 | 34.7 | +6.0 |
| ss_cold | 0.70 | 65.6 | 22.2 | 33.3 | +3.1 |
| ss_cold | 1.00 | 67.4 | 24.1 | 32.8 | +2.2 |
| ff_hot | 0.40 | 74.3 | 18.9 | 24.0 | +6.2 |
| ff_hot | 0.70 | 75.8 | 31.6 | 26.8 | -1.8 |
| ff_hot | 1.00 | 77.1 | 36.7 | 26.8 | -5.5 |

The CMFB admittance per side was taken by hand with the node held at its operating point. It is
2.4 to 6.2 mS at DC and 0.33 to 0.81 mS at 30 MHz over the same nine points, lowest at
V_ctr 0.40 V. Both exceed the cell's residual common-mode transconductance of about 0.17 mS.

The clamp was swept by hand with both sides held off vcm, at V_ctr 0.70 V:

| corner | sink a side at +0.10 V | at +0.15 V | at +0.30 V | leakage at vcm | gm_main CMFB units at -0.10 V |
|---|---|---|---|---|---|
| tt | 46 uA | 50 uA | 51 uA | 0.02 uA | 208 uA |
| ss_cold | 35 uA | 46 uA | 47 uA | 0.0004 uA | 163 uA |
| ff_hot | 50 uA | 53 uA | 54 uA | 0.74 uA | 241 uA |

In a transient at tt, one side forced 0.3 V above vcm through a switch for 500 ns and then
released, the clamp sinks 50 uA a side while held. After release the common mode swings to
-103 mV and +124 mV and is within 5 mV of vcm 50 ns later. Holding both sides 0.3 V above or below
vcm gives the same recovery in about 60 ns. A gyrator of two gm_main and two cmfb, held with one
node at vdd and the other at ground for 300 ns, returns both nodes to vcm at tt (V_ctr 0.70 V),
ss_cold and ff_hot (V_ctr 0.40 and 1.00 V). Without the clamp it stays latched.

The block draws 51 uA at tt, 47 uA at ss_cold and 55 uA at ff_hot (budget 80 uA).

## Open problems

- The DC common-mode error of up to 6 mV is the OTA's gain of about 25 dB working against the
  0.1 V that vcmo must move from its balance point. Longer input and mirror devices would raise
  the gain.
- The clamp starts near 0.07 V of common-mode error at ff_hot. That is well outside the normal
  error, but a smaller detector PMOS would move the threshold closer to 0.2 V.
- After a large forced excursion the common mode overshoots by about 0.1 V once, because vcmo
  and Cz are driven to a rail while the node is held.
- negres was not on the node in these runs, and the sf and fs crossings were not run.

## Failure: a loop with no crossover read 180 degrees
In `benches/cmfb.sp` the phase at the crossover started at 0 before its measure, and a failed
`meas` keeps the old value, so a loop whose gain never falls through 1 (a latched node or a dead
amplifier) printed a margin of 180 degrees and never became the worst case. Fix: the phase starts
at -180 degrees, so such a loop counts as 0. With the CMFB tail's gate on vss in a scratch copy
of the tree, every loop printed 0 and the row `cmfb_pm` failed at tt; on the design as built the
worst margins are 70.9 degrees at tt and 71.9 at ff_hot (`signoff sim signoff/hacif.toml cmfb`).

At ff_hot with V_ctr 1.00 V the a nodes' loops keep only 12.6 and 10.4 dB of DC gain (31 dB at
tt, 20 dB at the b nodes); the cause was not isolated. Their margins are 90.8 and 94.2 degrees.
At the four crossings (`doc/crossings.md`) the same loops keep at least 27.4 dB at V_ctr 1.00 V,
fast process and 80 C at 1.08 V included, so the loss comes with the high supply; the worst
margin there is 65.2 degrees (slow transistors with fast passives).

## Closed-loop step (row cmfb_step)
After the margins at each V_ctr, `benches/cmfb.sp` keeps the loops closed and steps 4 uA into
each side of the node whose loop had the least margin at that V_ctr (bench current sources,
1 ns edge at 10 ns), for 200 ns at a 0.5 ns maximum step. It prints the overshoot of that node's
CMFB output vcmo above its final value (mean of 180 to 200 ns), in percent of its step, and the
worst over V_ctr as `cm_overshoot_pct`. A loop whose vcmo moves less than 1 mV counts as 1000 %.

The node voltage is not the figure: a current step reaches it through Z/(1+T) (Z the node's
impedance), which rises to a peak and falls back to almost nothing (3.3 mV peak and 0.56 mV
final at tt, V_ctr 0.40 V), so it has no overshoot to set against a margin. The current that the
CMFB units return, gm_p times vcmo, follows T/(1+T), the closed loop's own step response.

The limit follows from `cmfb_pm`'s 50 degrees through the second-order loop
T = wn^2/(s(s + 2 zeta wn)): PM = atan(2 zeta/sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)) and overshoot
exp(-pi zeta/sqrt(1 - zeta^2)). 50 degrees is zeta 0.478 and 18.1 %, so the row allows 18 %.

`signoff sim signoff/hacif.toml cmfb --corner CORNER --samples 0` (gm_main extracted, commit
0abd0e4 and its successor with the row):

| corner | V_ctr | node | margin | overshoot | second-order figure at that margin |
|---|---|---|---|---|---|
| tt | 0.40 V | a1 | 70.5 deg | 5.40 % | 1.2 % |
| tt | 0.70 V | a1 | 80.0 deg | 1.65 % | 0 % |
| tt | 1.00 V | a1 | 82.9 deg | 1.57 % | 0 % |
| ss_cold | 0.40 V | a1 | 67.1 deg | 6.14 % | 3.2 % |
| ss_cold | 0.70 V | a1 | 72.2 deg | 0.57 % | 0.5 % |
| ss_cold | 1.00 V | a1 | 73.1 deg | 0.43 % | 0.2 % |
| ff_hot | 0.40 V | a2 | 72.0 deg | 8.03 % | 0.6 % |
| ff_hot | 0.70 V | a2 | 81.4 deg | 5.68 % | 0 % |
| ff_hot | 1.00 V | a2 | 83.7 deg | 4.64 % | 0 % |

The worst is 8.0 % at ff_hot against 18 %. The loop's zero (Rz Cz, about 13 MHz) lies below its
crossover, and such a zero adds overshoot that the second-order relation leaves out: above
65 degrees the step overshoots up to 7 points more than the relation says (ff_hot). With the zero resistor 40 kOhm
(`tests/faults/cmfb_rz_long.patch` applied by hand) the tt run gave 39.6, 44.0 and 45.2 degrees
and 27.2, 20.8 and 18.9 % (second order: 29.4, 24.4 and 23.1 %): the step and the margin fail
together. The 0.5 ns step gave 5.40 % at tt and V_ctr 0.40 V where 0.1 ns gave 5.34 % (a
scratch copy of the run's deck). The three transients add about 20 s to the bench; the whole
bench took 0.8 CPU minutes at tt (one ngspice thread).
