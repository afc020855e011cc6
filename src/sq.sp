* HACIF calibration clock limiter
.include sq_front.sp

.subckt sq inp inn out calen vdd vss

* input stage: reference, followers and trim
xfront inp inn fp fn vbp disable calen vdd vss sq_front

* stage 1
* two PMOS units, 20 uA
xmt1 t1 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
* t1 to vdd when off; the pair's gates are at vdd too, so it stays off
xt1u t1 calen vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* 2 um fingers in weak inversion (gm/ID about 15); L 0.5 um for matching
xm1p o1n fp t1 vdd sg13_lv_pmos w=8u l=0.5u ng=4
xm1n o1p fn t1 vdd sg13_lv_pmos w=8u l=0.5u ng=4
* rppd 53 um, about 27 kOhm: 0.26 V of drop at tt and 0.19 V at ss_cold, which leaves the next
* tail in saturation at 1.08 V. rhigh of this value mismatched by 2 % and was the largest
* offset term.
xr1p o1n vss vss rppd w=0.5u l=53u
xr1n o1p vss vss rppd w=0.5u l=53u

* stage 2
* as stage 1
xmt2 t2 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
* t2 to vss when off: the gates o1 rest at vss, so a tail pulled high would turn the pair on
xt2d t2 disable vss vss sg13_lv_nmos w=0.3u l=0.13u
* L 0.13 um: less gate capacitance on o1, which sets the stage 1 pole
xm2p o2p o1n t2 vdd sg13_lv_pmos w=8u l=0.13u ng=4
xm2n o2n o1p t2 vdd sg13_lv_pmos w=8u l=0.13u ng=4
* as stage 1
xr2p o2p vss vss rppd w=0.5u l=53u
xr2n o2n vss vss rppd w=0.5u l=53u

* single-ended converters
* Two mirror-loaded pairs with swapped inputs: d3a rises when o2 rises and d3b when it falls.
* Tails of two PMOS units (20 uA), pairs in 2 um fingers, mirrors of one NMOS unit at L 0.5 um.
xmt3a t3a vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xm3ap mirrora o2p t3a vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm3an d3a o2n t3a vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmmda mirrora mirrora vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmmoa d3a mirrora vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* tail and mirror to vss when off, as t2
xt3ad t3a disable vss vss sg13_lv_nmos w=0.3u l=0.13u
xmad mirrora disable vss vss sg13_lv_nmos w=0.3u l=0.13u
xmt3b t3b vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xm3bp mirrorb o2n t3b vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm3bn d3b o2p t3b vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmmdb mirrorb mirrorb vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmmob d3b mirrorb vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xt3bd t3b disable vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbd mirrorb disable vss vss sg13_lv_nmos w=0.3u l=0.13u
* d3a and d3b low when off, so the inverters below draw nothing
xmdoa d3a disable vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdob d3b disable vss vss sg13_lv_nmos w=0.3u l=0.13u

* set and reset inverters
* NMOS at L 0.3 um: the threshold sits above the converters' balance point, so the set and reset
* pulses never overlap, and without a tone they draw about 10 uA at ff_hot (160 uA at L 0.13 um)
xian setb d3a vss vss sg13_lv_nmos w=0.5u l=0.3u
xiap setb d3a vdd vdd sg13_lv_pmos w=1u l=0.13u
xibn resetb d3b vss vss sg13_lv_nmos w=0.5u l=0.3u
xibp resetb d3b vdd vdd sg13_lv_pmos w=1u l=0.13u

* set-reset latch
* Both output edges come from the same kind of crossing in two matched paths, so the duty does
* not depend on the converters' rise and fall. calen in the reset gate holds out low when off.
xq1n q setb qx vss sg13_lv_nmos w=1u l=0.13u
xq2n qx qb vss vss sg13_lv_nmos w=1u l=0.13u
xq1p q setb vdd vdd sg13_lv_pmos w=1u l=0.13u
xq2p q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
* qx to vdd while qb is low, as bx while q is low: the same load on both latch nets
xqxu qx qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* three NMOS in series at 1.5 um
xb1n qb resetb bx vss sg13_lv_nmos w=1.5u l=0.13u
xb2n bx q by vss sg13_lv_nmos w=1.5u l=0.13u
xb3n by calen vss vss sg13_lv_nmos w=1.5u l=0.13u
* The stacks' middle nets, driven whatever the latch holds. While q is low (off, and half of
* each period on) bx goes to vdd, which leaves xb1n without a drain-source voltage; without it
* bx crept to vdd - Vt through xb1n, 0.8 GOhm at tt. When off, by goes to vss.
xbxu bx q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbyd by disable vss vss sg13_lv_nmos w=0.3u l=0.13u
xb1p qb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2p qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xb3p qb calen vdd vdd sg13_lv_pmos w=1u l=0.13u

* output
* 20-80 % edges of about 60 ps into the 20 fF logic load
xon out qb vss vss sg13_lv_nmos w=1u l=0.13u
xop out qb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends sq
