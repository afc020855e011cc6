* HACIF vdac: the ten-bit V_ctr DAC of the self-tuning loop (doc/notes/vdac.md)
*
* An R-2R ladder of equal rhigh units (R = one unit, 2R = two in series), its 2R legs switched
* between vdd and vss by CMOS inverters, and at its MSB end a resistor of 2.5 units to vdd and one
* of 14 units to vss. The ladder alone gives code/1024 * vdd behind R; with the two resistors
*   v(out) = vdd * (0.2718 + 0.6796 * code/1024), behind 0.68 R (35 kOhm at tt, 23 to 47 kOhm
* over the corners), so code 0 is 0.359 V at 1.32 V and code 1023 is 1.027 V at 1.08 V. Every
* resistor is the same unit, so the mapping follows vdd alone, not the resistor corner or
* temperature; the kit's rhigh moves 4 ppm from 0.05 to 1.32 V across it.
*
* Switches: the second inverter of each bit drives its leg, and its on-resistance sits in series
* with the leg. The ladder stays exactly binary when bit k's switch resistance r_k is 2^(9-k)
* times the MSB's: at node k, bit k's leg (2R + r_k) in parallel with the ladder below it (also
* 2R + r_k), plus the series R, make 2R + r_k/2, the leg of bit k+1. So the switches are
* binary-weighted: width halving per bit from the MSB down to bit 5 at L 0.13 um, and below that
* narrow devices lengthened to twice the resistance of the bit above (at tt, NMOS 44 Ohm and PMOS
* 48 Ohm at the MSB, 22.6 and 24.5 kOhm at the LSB). The ladder's end leg takes bit 0's NMOS,
* always on. What does not follow the weighting (PMOS against NMOS over the corners, the long
* devices' own corner moves) leaves a DNL of 0.01 to 0.035 LSB (benches/vdac.sp).
*
* Ports: d0 (LSB) .. d9 at 0 / vdd from logic; out into the V_ctr net (capacitive load); no bias.
* Static current: the ladder and the divider only, 5 to 49 uA over codes and corners (the most at
* code 341, ff_hot).

* one bit: a small inverter makes the inverse, the switch inverter drives the leg (leg = vdd when
* d is high). wn, lnn, wp, lpp: the switch; ngn, ngp: its fingers; wn1, wp1: the first inverter
.subckt vdac_bit d leg vdd vss wn=1u lnn=0.13u ngn=1 wp=2.5u lpp=0.13u ngp=1 wn1=0.5u wp1=1u
xn1 db d vss vss sg13_lv_nmos w={wn1} l=0.13u ng=1
xp1 db d vdd vdd sg13_lv_pmos w={wp1} l=0.13u ng=1
xn2 leg db vss vss sg13_lv_nmos w={wn} l={lnn} ng={ngn}
xp2 leg db vdd vdd sg13_lv_pmos w={wp} l={lpp} ng={ngp}
.ends vdac_bit

* one ladder unit: rhigh 1 um x 35 um, 51.9 kOhm at tt (34.4 kOhm at ff_hot, 69.0 kOhm at
* ss_cold), its body on vss
.subckt vdac_r a b vss
xr a b vss rhigh w=1u l=35u
.ends vdac_r

.subckt vdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 out vdd vss

* switches, MSB first: NMOS 1 um fingers and PMOS 2.5 um fingers halving down to bit 5; bits 4
* to 0 narrow and lengthened to twice the resistance of the bit above at tt
xb9 d9 l9 vdd vss vdac_bit wn=16u ngn=16 wp=40u ngp=16 wn1=1u wp1=2u
xb8 d8 l8 vdd vss vdac_bit wn=8u ngn=8 wp=20u ngp=8 wn1=1u wp1=2u
xb7 d7 l7 vdd vss vdac_bit wn=4u ngn=4 wp=10u ngp=4
xb6 d6 l6 vdd vss vdac_bit wn=2u ngn=2 wp=5u ngp=2
xb5 d5 l5 vdd vss vdac_bit wn=1u ngn=1 wp=2.5u ngp=1
xb4 d4 l4 vdd vss vdac_bit wn=0.5u lnn=0.13u wp=1.25u lpp=0.13u
xb3 d3 l3 vdd vss vdac_bit wn=0.5u lnn=0.4u wp=1u lpp=0.2u
xb2 d2 l2 vdd vss vdac_bit wn=0.5u lnn=0.9u wp=1u lpp=0.45u
xb1 d1 l1 vdd vss vdac_bit wn=0.5u lnn=1.85u wp=1u lpp=0.95u
xb0 d0 l0 vdd vss vdac_bit wn=0.5u lnn=3.8u wp=1u lpp=1.95u

* the ladder's end leg: 2R to vss through bit 0's NMOS, always on
xnt lt vdd vss vss sg13_lv_nmos w=0.5u l=3.8u ng=1

* 2R legs: two units each, from the switch to the ladder node
xrt1 lt mt vss vdac_r
xrt2 mt n0 vss vdac_r
xr01 l0 m0 vss vdac_r
xr02 m0 n0 vss vdac_r
xr11 l1 m1 vss vdac_r
xr12 m1 n1 vss vdac_r
xr21 l2 m2 vss vdac_r
xr22 m2 n2 vss vdac_r
xr31 l3 m3 vss vdac_r
xr32 m3 n3 vss vdac_r
xr41 l4 m4 vss vdac_r
xr42 m4 n4 vss vdac_r
xr51 l5 m5 vss vdac_r
xr52 m5 n5 vss vdac_r
xr61 l6 m6 vss vdac_r
xr62 m6 n6 vss vdac_r
xr71 l7 m7 vss vdac_r
xr72 m7 n7 vss vdac_r
xr81 l8 m8 vss vdac_r
xr82 m8 n8 vss vdac_r
xr91 l9 m9 vss vdac_r
xr92 m9 out vss vdac_r

* series R between the nodes; the MSB node is the output
xs0 n0 n1 vss vdac_r
xs1 n1 n2 vss vdac_r
xs2 n2 n3 vss vdac_r
xs3 n3 n4 vss vdac_r
xs4 n4 n5 vss vdac_r
xs5 n5 n6 vss vdac_r
xs6 n6 n7 vss vdac_r
xs7 n7 n8 vss vdac_r
xs8 n8 out vss vdac_r

* level shift: 2.5 units to vdd (two in series, then two in parallel) and 14 units to vss
xu1 vdd u1 vss vdac_r
xu2 u1 u2 vss vdac_r
xu3 u2 out vss vdac_r
xu4 u2 out vss vdac_r
xd1 out e1 vss vdac_r
xd2 e1 e2 vss vdac_r
xd3 e2 e3 vss vdac_r
xd4 e3 e4 vss vdac_r
xd5 e4 e5 vss vdac_r
xd6 e5 e6 vss vdac_r
xd7 e6 e7 vss vdac_r
xd8 e7 e8 vss vdac_r
xd9 e8 e9 vss vdac_r
xd10 e9 e10 vss vdac_r
xd11 e10 e11 vss vdac_r
xd12 e11 e12 vss vdac_r
xd13 e12 e13 vss vdac_r
xd14 e13 vss vss vdac_r
.ends vdac
