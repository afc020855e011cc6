* HACIF 80 MHz IF band-pass filter
* hacif_core keeps each node's CMFB output and control apart, for the loop bench
.include resonator.sp
.include gm_in.sp
.include gm_cpl.sp
.include bias.sp
.include calosc.sp
.include sq.sp
.include sq_load.sp

.subckt hacif_core inp inn outp outn vctr ibias q0 q1 q2 calen r1clk r2clk cmoa1 cmca1 cmob1 cmcb1 cmoa2 cmca2 cmob2 cmcb2 vdd vss

* input AC coupling: 2 pF per side (36.5 um square), biased to vcm through 50 kOhm of rhigh
* (0.5 um by 17 um), a 1.6 MHz high-pass corner
xcip inp gip cap_cmim w=36.5u l=36.5u
xcin inn gin cap_cmim w=36.5u l=36.5u
xrip gip vcm vss rhigh w=0.5u l=17u
xrin gin vcm vss rhigh w=0.5u l=17u

* input transconductor into a1
xgin gip gin a1p a1n vctr vbp cmca1 vcm vdd vss calen gm_in

* resonator 1 and resonator 2
xr1 a1p a1n b1p b1n cmoa1 cmca1 cmob1 cmcb1 vctr vbp vbn vcm q0 q1 q2 vdd vss resonator
xr2 outp outn b2p b2n cmoa2 cmca2 cmob2 cmcb2 vctr vbp vbn vcm q0 q1 q2 vdd vss resonator

* coupling: g12 from a1 to a2, g21 back from a2 to a1 with its inputs crossed
xg12 a1p a1n outp outn vctr vbp cmca2 vcm vdd vss calen gm_cpl
xg21 outn outp a1p a1n vctr vbp cmca1 vcm vdd vss calen gm_cpl

* load balance: a 0.5 pF dummy at a1 for the output load at a2, as NMOS gate capacitance
* (gate on the node at vcm, channel and bulk at vss): it moves -2 % and +1.5 % at ss_cold and
* ff_hot, where cap_cmim moves +-10 % against the fixed external load; 43 um x 1 um in 20
* fingers of 2.15 um is 0.50 pF at vcm at tt (doc/notes/res_match.md)
xcdp vss a1p vss vss sg13_lv_nmos w=43u l=1u ng=20
xcdn vss a1n vss vss sg13_lv_nmos w=43u l=1u ng=20

* bias
xbias ibias vbp vbn vcm vdd vss bias

* calibration (calen high): an oscillator cell at every resonator node, and a limiting amplifier
* on a1 and a2 for the resonator clocks; b1 and b2 carry its input stage, so that all four nodes
* carry one load in both modes
xoa1 a1p a1n calen vdd vss calosc
xob1 b1p b1n calen vdd vss calosc
xoa2 outp outn calen vdd vss calosc
xob2 b2p b2n calen vdd vss calosc
xsa1 a1p a1n r1clk calen vdd vss sq
xsb1 b1p b1n calen vdd vss sq_load
xsa2 outp outn r2clk calen vdd vss sq
xsb2 b2p b2n calen vdd vss sq_load

* estimated wire loads: 30 fF on each node side, 50 fF on vctr and the bias nets
xwa1p a1p vss cparasitic c=30f
xwa1n a1n vss cparasitic c=30f
xwa2p outp vss cparasitic c=30f
xwa2n outn vss cparasitic c=30f
xwctr vctr vss cparasitic c=50f
xwvbp vbp vss cparasitic c=50f
xwvbn vbn vss cparasitic c=50f
xwvcm vcm vss cparasitic c=50f
xwcal calen vss cparasitic c=50f
xwr1 r1clk vss cparasitic c=30f
xwr2 r2clk vss cparasitic c=30f
.ends hacif_core

* the filter, each CMFB output tied to its own control net
.subckt hacif inp inn outp outn vctr ibias q0 q1 q2 calen r1clk r2clk vdd vss
xcore inp inn outp outn vctr ibias q0 q1 q2 calen r1clk r2clk cma1 cma1 cmb1 cmb1 cma2 cma2 cmb2 cmb2 vdd vss hacif_core
.ends hacif
