* HACIF oscillation offset, split into its parts
.include ../src/resonator.sp
.include ../src/gm_in.sp
.include ../src/gm_cpl.sp
.include ../src/bias.sp
.include ../src/calosc.sp
.include ../src/sq.sp
.include ../src/sq_load.sp
.csparam vdd_v = {vdd}

* operating point: the corner's centring V_ctr and trim code (from its ac run), set with --at
.param vctr_set=0.70 code=3
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4)}

* supply, bias, V_ctr behind 10 kOhm, trim bits
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl vctls 0 {vctr_set}
rctl vctls vctr 10k
vq0 q0 0 {vdd*bit0}
vq1 q1 0 {vdd*bit1}
vq2 q2 0 {vdd*bit2}
xbias ibias vbp vbn vcm vdd 0 bias
ecm cmh 0 vcm 0 1

* two enables behind 1 kOhm: calcut cuts gm_in, g12 and g21, calon starts the oscillators and
* the limiters, so that each part of the mode change can be taken alone
vcut cuts 0 dc 0
rcut cuts calcut 1k
von ons 0 dc 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
ron ons calon 1k

* resonator 1: gm_in and g21 drive a1, g12 reads it, the 0.5 pF dummy and wire loads
xr1 a1p a1n b1p b1n cma1 cma1 cmb1 cmb1 vctr vbp vbn vcm q0 q1 q2 vdd 0 resonator
xgin cmh cmh a1p a1n vctr vbp cma1 vcm vdd 0 calcut gm_in
xg21 cmh cmh a1p a1n vctr vbp cma1 vcm vdd 0 calcut gm_cpl
xg12 a1p a1n h12p h12n vctr vbp cmx1 vcm vdd 0 calcut gm_cpl
vh12p h12p cmh 0
vh12n h12n cmh 0
vx1 cmx1 0 0.62
xcdp 0 a1p 0 0 sg13_lv_nmos w=43u l=1u ng=20
xcdn 0 a1n 0 0 sg13_lv_nmos w=43u l=1u ng=20
xwa1p a1p 0 cparasitic c=30f
xwa1n a1n 0 cparasitic c=30f

* resonator 2: g12 drives a2, g21 reads it, the output load and wire loads
xr2 a2p a2n b2p b2n cma2 cma2 cmb2 cmb2 vctr vbp vbn vcm q0 q1 q2 vdd 0 resonator
xg12b cmh cmh a2p a2n vctr vbp cma2 vcm vdd 0 calcut gm_cpl
xg21b a2n a2p h21p h21n vctr vbp cmx2 vcm vdd 0 calcut gm_cpl
vh21p h21p cmh 0
vh21n h21n cmh 0
vx2 cmx2 0 0.62
cl2p a2p 0 0.5p
cl2n a2n 0 0.5p
xwa2p a2p 0 cparasitic c=30f
xwa2n a2n 0 cparasitic c=30f

* calibration blocks as in the filter
xoa1 a1p a1n calon vdd 0 calosc
xob1 b1p b1n calon vdd 0 calosc
xoa2 a2p a2n calon vdd 0 calosc
xob2 b2p b2n calon vdd 0 calosc
xsa1 a1p a1n r1clk calon vdd 0 sq
xsb1 b1p b1n calon vdd 0 sq_load
xsa2 a2p a2n r2clk calon vdd 0 sq
xsb2 b2p b2n calon vdd 0 sq_load
cr1 r1clk 0 20f
cr2 r2clk 0 20f

* small differential current into each a node
ij1 a1p a1n dc 0 ac 1u
ij2 a2p a2n dc 0 ac 1u

.control
save v(a1p) v(a1n) v(a2p) v(a2n)
let f_on1 = 0
let f_on2 = 0
let f_cut1 = 0
let f_cut2 = 0
let run = 0

* own resonances: normal mode, then with the cut cells cut and the oscillators still off
while run < 2
  if run = 1
    alter vcut dc = $&vdd_v
  end
  ac lin 801 50meg 130meg
  let m1 = mag(v(a1p) - v(a1n))
  let m2 = mag(v(a2p) - v(a2n))
  let d1 = deriv(m1)
  let d2 = deriv(m2)
  meas ac fr1 when d1=0 fall=1
  meas ac fr2 when d2=0 fall=1
  if run = 0
    let f_on1 = fr1
    let f_on2 = fr2
  else
    let f_cut1 = fr1
    let f_cut2 = fr2
  end
  let run = run + 1
end

* oscillation: cut cells cut from the start, oscillators on at 20 ns
tran 100p 1.5u 0 100p
let vd1 = v(a1p) - v(a1n)
let vd2 = v(a2p) - v(a2n)
meas tran z1a when vd1=0 rise=1 td=1.1u
meas tran z1b when vd1=0 rise=21 td=1.1u
meas tran z2a when vd2=0 rise=1 td=1.1u
meas tran z2b when vd2=0 rise=21 td=1.1u
meas tran pp1 pp vd1 from=1.1u to=1.5u
meas tran pp2 pp vd2 from=1.1u to=1.5u
let f_osc1 = 20/(z1b - z1a)
let f_osc2 = 20/(z2b - z2a)

* parts, MHz: each resonator's own frequency on, the cut, the oscillators' pull
let f_on_mhz = (f_on1 + f_on2)/2e6
let cut_mhz = (f_cut1 + f_cut2 - f_on1 - f_on2)/2e6
let pull_mhz = (f_osc1 + f_osc2 - f_cut1 - f_cut2)/2e6
let res_gap_mhz = (f_on1 - f_on2)/1e6
let osc_amp_mv = 250*max(pp1, pp2)
let f_osc_mhz = (f_osc1 + f_osc2)/2e6
print f_on_mhz cut_mhz pull_mhz res_gap_mhz f_osc_mhz osc_amp_mv
.endc
.end
