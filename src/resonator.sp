* HACIF gyrator-C resonator
.include gm_main.sp
.include cmfb.sp
.include negres.sp

.subckt resonator ap an bp bn cmoa cmca cmob cmcb vctr vbp vbn vcm q0 q1 q2 vdd vss

* gyrator: gA from b to a, gB from a to b with its inputs crossed
xga bp bn ap an vctr vbp cmca vdd vss gm_main
xgb an ap bp bn vctr vbp cmcb vdd vss gm_main

* node capacitors, 40.8 um square: 2.50 pF, so with about 0.7 pF of gates, drains, negres and
* wire the node reaches gm / (2 pi 80 MHz) near V_ctr 0.58 V at tt; this places the slow and hot
* crossing and the fast and cold one at about the same gm margin from the V_ctr ends. The
* extracted gm_main adds about 0.1 pF a node side (41.4 um left the slow and hot crossing at
* V_ctr 0.99 V, doc/notes/layout.md)
xcap ap vss cap_cmim w=40.8u l=40.8u
xcan an vss cap_cmim w=40.8u l=40.8u
xcbp bp vss cap_cmim w=40.8u l=40.8u
xcbn bn vss cap_cmim w=40.8u l=40.8u

* common-mode loops, one per node
xcma ap an vcm cmoa vbn vdd vss cmfb
xcmb bp bn vcm cmob vbn vdd vss cmfb

* Q enhancement
xnra ap an q0 q1 q2 vctr vdd vss negres
xnrb bp bn q0 q1 q2 vctr vdd vss negres

* estimated wire loads: 30 fF on each b node side
xwbp bp vss cparasitic c=30f
xwbn bn vss cparasitic c=30f
.ends resonator
