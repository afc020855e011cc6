* HACIF resonators' own resonances with gm_in, g12 and g21 on and cut
.include ../src/resonator.sp
.include ../src/gm_in.sp
.include ../src/gm_cpl.sp
.include ../src/bias.sp
.csparam vdd_v = {vdd}

* supply, bias; V_ctr and code set in the control section
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl vctr 0 0.70
vq0 q0 0 {vdd}
vq1 q1 0 {vdd}
vq2 q2 0 0
xbias ibias vbp vbn vcm vdd 0 bias
ecm cmh 0 vcm 0 1

* calen of every gm_in and gm_cpl behind 1 kOhm, low to start; no oscillator cells
vcals calens 0 0
rcal calens calen 1k

* resonator 1: gm_in and g21 drive a1, g12 reads it, the 0.5 pF dummy and wire loads
xr1 a1p a1n b1p b1n cma1 cma1 cmb1 cmb1 vctr vbp vbn vcm q0 q1 q2 vdd 0 resonator
xgin cmh cmh a1p a1n vctr vbp cma1 vcm vdd 0 calen gm_in
xg21 cmh cmh a1p a1n vctr vbp cma1 vcm vdd 0 calen gm_cpl
xg12 a1p a1n h12p h12n vctr vbp cmx1 vcm vdd 0 calen gm_cpl
vh12p h12p cmh 0
vh12n h12n cmh 0
vx1 cmx1 0 0.62
xcdp 0 a1p 0 0 sg13_lv_nmos w=43u l=1u ng=20
xcdn 0 a1n 0 0 sg13_lv_nmos w=43u l=1u ng=20
xwa1p a1p 0 cparasitic c=30f
xwa1n a1n 0 cparasitic c=30f

* resonator 2: g12 drives a2, g21 reads it, the output load and wire loads
xr2 a2p a2n b2p b2n cma2 cma2 cmb2 cmb2 vctr vbp vbn vcm q0 q1 q2 vdd 0 resonator
xg12b cmh cmh a2p a2n vctr vbp cma2 vcm vdd 0 calen gm_cpl
xg21b a2n a2p h21p h21n vctr vbp cmx2 vcm vdd 0 calen gm_cpl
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

.control
* two settings: V_ctr 0.70 V at code 3 (the review's point at every corner), then V_ctr 0.5928 V at
* code 5 (the centring at tt); at each, the cells on, then cut
let vctr_list = vector(2)
let vctr_list[0] = 0.70
let vctr_list[1] = 0.5928
let code_list = vector(2)
let code_list[0] = 3
let code_list[1] = 5
* resonances, resonators 1 and 2 at both settings: on, then cut
let f_on = vector(4)
let f_cut = vector(4)
let k = 0
while k < 2
  let v_now = vctr_list[k]
  let code_now = code_list[k]
  let b0 = code_now - 2*floor(code_now/2)
  let b1 = floor(code_now/2) - 2*floor(code_now/4)
  let b2 = floor(code_now/4)
  alter vctl dc = v_now
  alter vq0 dc = $&vdd_v*b0
  alter vq1 dc = $&vdd_v*b1
  alter vq2 dc = $&vdd_v*b2
  alter vcals dc = 0
  ac lin 801 50meg 130meg
  let m1 = mag(v(a1p) - v(a1n))
  let m2 = mag(v(a2p) - v(a2n))
  let d1 = deriv(m1)
  let d2 = deriv(m2)
  meas ac fr1 when d1=0 fall=1
  meas ac fr2 when d2=0 fall=1
  let f_on[2*k] = fr1
  let f_on[2*k+1] = fr2
  alter vcals dc = $&vdd_v
  ac lin 801 50meg 130meg
  let m1 = mag(v(a1p) - v(a1n))
  let m2 = mag(v(a2p) - v(a2n))
  let d1 = deriv(m1)
  let d2 = deriv(m2)
  meas ac fc1 when d1=0 fall=1
  meas ac fc2 when d2=0 fall=1
  let f_cut[2*k] = fc1
  let f_cut[2*k+1] = fc2
  let k = k + 1
end
let f_res1_mhz = f_on[0]/1e6
let f_res2_mhz = f_on[1]/1e6
let cut_shift1_mhz = (f_cut[0] - f_on[0])/1e6
let cut_shift2_mhz = (f_cut[1] - f_on[1])/1e6
let f_res1_c5_mhz = f_on[2]/1e6
let f_res2_c5_mhz = f_on[3]/1e6
let cut_shift1_c5_mhz = (f_cut[2] - f_on[2])/1e6
let cut_shift2_c5_mhz = (f_cut[3] - f_on[3])/1e6
print f_res1_mhz f_res2_mhz cut_shift1_mhz cut_shift2_mhz
print f_res1_c5_mhz f_res2_c5_mhz cut_shift1_c5_mhz cut_shift2_c5_mhz

* calibration's operating point (calen high, from the last setting's solution): each cut cell's
* rails, and its inner nets (the feed-forward diode, the wings' inner nets), against vcm, the
* worst of each in mV
alter vcals dc = $&vdd_v
op
let cut_rail_mv = 0
let cut_inner_mv = 0
foreach c xgin xg21 xg12 xg12b xg21b
  foreach n .vfoot .vhead
    let dev = 1000*abs(v($c$n) - v(vcm))
    if dev > cut_rail_mv
      let cut_rail_mv = dev
    end
  end
  foreach n .ff .hp1 .hp2 .hn1 .hn2 .rp1 .rp2 .rn1 .rn2
    let dev = 1000*abs(v($c$n) - v(vcm))
    if dev > cut_inner_mv
      let cut_inner_mv = dev
    end
  end
end
print cut_rail_mv cut_inner_mv
.endc
.end
