* HACIF limiting amplifier's input load, for the b nodes
.include sq_front.sp

* The input stage alone, with stage 1's gates on the followers, so that its input capacitance is
* the limiter's in both modes
.subckt sq_load inp inn calen vdd vss
xfront inp inn fp fn vbp disable calen vdd vss sq_front

* stage 1 as in the limiter, so that the followers carry the same load
xm1p o1n fp t1 vdd sg13_lv_pmos w=8u l=0.5u ng=4
xm1n o1p fn t1 vdd sg13_lv_pmos w=8u l=0.5u ng=4
xmt1 t1 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
* t1 to vdd when off, as in the limiter
xt1u t1 calen vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xr1p o1n vss vss rppd w=0.5u l=53u
xr1n o1p vss vss rppd w=0.5u l=53u
.ends sq_load
