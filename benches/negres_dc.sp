* negres DC: differential conductance at every code, step and cubic IM3
* p and n held at vcm +- vd/2 by ideal sources; vd swept over +-70 mV.
* G = d(i_p - i_n)/d(v_p - v_n), i_x into negres. IM3 from the odd part of the
* i-v at A = 31.5 mV and 2A (a cubic through +-63 mV): 20log10(0.75 |a3| A^2 / |a1|).
.include ../src/bias.sp

* supplies, and the node common mode from the bias block as in the filter
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
ibias vddb ibias 50u
xbias ibias vbp vbn vref vddb 0 bias
ecm cm 0 vref 0 1

* V_ctr and the trim bits
vctl vctr 0 0.7
vqs0 qs0 0 0
vqs1 qs1 0 0
vqs2 qs2 0 0
bq0 q0 0 v = v(vdd)*v(qs0)
bq1 q1 0 v = v(vdd)*v(qs1)
bq2 q2 0 v = v(vdd)*v(qs2)

* differential drive about the common mode
vdp vd 0 0
ep p0 cm vd 0 0.5
en n0 cm vd 0 -0.5
vp p0 p 0
vn n0 n 0
x1 p n q0 q1 q2 vctr vdd 0 negres
.control
let gc = vector(8)
let im3c = vector(8)
let a = 0.0315
let idc_p_ua = 0
let idc_n_ua = 0
let idd_code3_ua = 0
let g_code0_us = 0
let g_code3_us = 0
let g_code7_us = 0
let gu_us = 0
let im3_dbc = 0
let step_min_us = 1e9
let im3_worst_dbc = -1e9
let vcv = 0
let code = 0
let st = 0
let k = 0

* every code over V_ctr 0.40 to 1.00 V, which holds each corner's centring value
foreach vc 040 050 060 070 080 090 100
  let vcv = $vc/100
  alter vctl dc = $&vcv
  let code = 0
  while code < 8
    let b0 = code % 2
    let b1 = floor(code/2) % 2
    let b2 = floor(code/4) % 2
    alter vqs0 dc = $&b0
    alter vqs1 dc = $&b1
    alter vqs2 dc = $&b2
    dc vdp -0.07 0.07 0.0035
    let id = i(vp) - i(vn)
    let g = deriv(id)
    * grid points: vd = 0 at 20, +-A at 29 and 11, +-2A at 38 and 2
    let g0 = g[20]
    let o1 = (id[29] - id[11])/2
    let o2 = (id[38] - id[2])/2
    let a3 = (o2 - 2*o1)/(8*a^3 - 2*a^3)
    let a1 = (o1 - a3*a^3)/a
    let gc[code] = g0*1e6
    let im3c[code] = 20*log10(0.75*abs(a3)*a^2/abs(a1))
    if code = 3
      if abs(vcv - 0.7) < 1e-6
        let idc_p_ua = i(vp)[20]*1e6
        let idc_n_ua = i(vn)[20]*1e6
        let idd_code3_ua = -i(vsup)[20]*1e6
      end
    end
    let code = code + 1
  end

  * steps between neighbouring codes, and the worst over V_ctr
  let k = 0
  while k < 7
    let st = gc[k] - gc[k+1]
    if st < step_min_us
      let step_min_us = st
    end
    let k = k + 1
  end
  if vecmax(im3c) > im3_worst_dbc
    let im3_worst_dbc = vecmax(im3c)
  end
  echo "V_ctr $&vcv V, codes 0..7 G (uS): $&gc"
  echo "V_ctr $&vcv V, codes 0..7 IM3 (dBc): $&im3c"
  if abs(vcv - 0.7) < 1e-6
    let g_code0_us = gc[0]
    let g_code3_us = gc[3]
    let g_code7_us = gc[7]
    let gu_us = (gc[0] - gc[7])/7
    let im3_dbc = im3c[3]
  end
end
print g_code0_us g_code3_us g_code7_us gu_us step_min_us
print im3_dbc im3_worst_dbc
print idc_p_ua idc_n_ua idd_code3_ua
.endc
.end
