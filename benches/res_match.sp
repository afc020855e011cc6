* HACIF resonators' own resonances, each with its neighbours in the filter
.include ../src/resonator.sp
.include ../src/gm_in.sp
.include ../src/gm_cpl.sp
.include ../src/bias.sp

* supply, bias, V_ctr 0.70 V and code 3
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl vctr 0 0.70
vq0 q0 0 {vdd}
vq1 q1 0 {vdd}
vq2 q2 0 0
xbias ibias vbp vbn vcm vdd 0 bias
ecm cmh 0 vcm 0 1

* calen low on every gm_in and gm_cpl: normal mode, as every manual-mode bench ties it
* resonator 1: gm_in and g21 drive a1, g12 reads it, the 0.5 pF dummy and wire loads
xr1 a1p a1n b1p b1n cma1 cma1 cmb1 cmb1 vctr vbp vbn vcm q0 q1 q2 vdd 0 resonator
xgin cmh cmh a1p a1n vctr vbp cma1 vcm vdd 0 0 gm_in
xg21 cmh cmh a1p a1n vctr vbp cma1 vcm vdd 0 0 gm_cpl
xg12 a1p a1n h12p h12n vctr vbp cmx1 vcm vdd 0 0 gm_cpl
vh12p h12p cmh 0
vh12n h12n cmh 0
vx1 cmx1 0 0.62
xcdp 0 a1p 0 0 sg13_lv_nmos w=43u l=1u ng=20
xcdn 0 a1n 0 0 sg13_lv_nmos w=43u l=1u ng=20
xwa1p a1p 0 cparasitic c=30f
xwa1n a1n 0 cparasitic c=30f

* resonator 2: g12 drives a2, g21 reads it, the output load and wire loads
xr2 a2p a2n b2p b2n cma2 cma2 cmb2 cmb2 vctr vbp vbn vcm q0 q1 q2 vdd 0 resonator
xg12b cmh cmh a2p a2n vctr vbp cma2 vcm vdd 0 0 gm_cpl
xg21b a2n a2p h21p h21n vctr vbp cmx2 vcm vdd 0 0 gm_cpl
vh21p h21p cmh 0
vh21n h21n cmh 0
vx2 cmx2 0 0.62
cl2p a2p 0 0.5p
cl2n a2n 0 0.5p
xwa2p a2p 0 cparasitic c=30f
xwa2n a2n 0 cparasitic c=30f

* small differential current into each a node
ij1 a1p a1n dc 0 ac 1u
ij2 a2p a2n dc 0 ac 1u
* operating-point guide: the filter's fitted bias and node values (benches/nodeset_fit.inc) and
* the cut-cell controls at their normal-mode level; without them Newton failed in some mismatch
* samples and the operating point came from ngspice's transient fallback
.include nodeset_fit.inc
.nodeset v(a1p)={ns_cm} v(a1n)={ns_cm} v(b1p)={ns_cm} v(b1n)={ns_cm}
.nodeset v(a2p)={ns_cm} v(a2n)={ns_cm} v(b2p)={ns_cm} v(b2n)={ns_cm}
.nodeset v(vcm)={ns_vcm} v(vbp)={ns_vbp} v(vbn)={ns_vbn}
.nodeset v(cma1)={ns_cmc} v(cmb1)={ns_cmc} v(cma2)={ns_cmc} v(cmb2)={ns_cmc}
.nodeset v(xgin.calenb)={vdd} v(xg21.calenb)={vdd} v(xg12.calenb)={vdd} v(xg12b.calenb)={vdd} v(xg21b.calenb)={vdd}

.control
ac lin 801 50meg 130meg
let m1 = mag(v(a1p) - v(a1n))
let m2 = mag(v(a2p) - v(a2n))
let d1 = deriv(m1)
let d2 = deriv(m2)
meas ac fr1 when d1=0 fall=1
meas ac fr2 when d2=0 fall=1
let f_res1_mhz = fr1/1e6
let f_res2_mhz = fr2/1e6
let fres_diff_mhz = abs(fr1 - fr2)/1e6
print f_res1_mhz f_res2_mhz fres_diff_mhz
.endc
.end
