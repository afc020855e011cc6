* gm_main DC transfer, wings and common mode
.include ../src/bias.sp

* supplies and bias: the bias block makes vbp and the common mode vcm of the corner
vdd vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias vbp vbn vref vdd 0 bias
vctl vctr 0 0.70

* common mode: vcm of the bias block plus an offset for the common-mode sweep
vcm cmo 0 0
ecm cm cmo vref 0 1

* differential drive about the common mode
vdp vdp 0 0
ep inp cm vdp 0 0.5
en inn cm vdp 0 -0.5

* the cell, outputs held at the common mode
eop outp0 0 vref 0 1
vop outp outp0 0
eon outn0 0 vref 0 1
von outn outn0 0
xdut inp inn outp outn vctr vbp vbp vdd 0 gm_main

* the two wings alone, as pseudo-differential pairs at the same bias
elp lp0 0 vref 0 1
vlp lp lp0 0
eln ln0 0 vref 0 1
vln ln ln0 0
xlp inp ln vctr 0 0 lp1 wing_l s=1 w1=1.2u f1=0.6u w3=15u f3=7.5u w2=11u f2=5.5u
xln inn lp vctr 0 0 ln1 wing_l s=1 w1=1.2u f1=0.6u w3=15u f3=7.5u w2=11u f2=5.5u
erp rp0 0 vref 0 1
vrp rp rp0 0
ern rn0 0 vref 0 1
vrn rn rn0 0
xrp inp inn rn 0 0 rp2 wing_r s=1 w7=8.5u f7=4.25u w8=5.3u f8=2.65u
xrn inn inp rp 0 0 rn2 wing_r s=1 w7=8.5u f7=4.25u w8=5.3u f8=2.65u

.control
let gdm0 = 0
let cm_dm = 0
let vcv = 0

* differential sweep at V_ctr 0.70 V
dc vdp -0.3 0.3 0.002
let vd = v(vdp)
let gm_c = deriv(i(vop) - i(von))
let gm_l = deriv(i(vlp) - i(vln))
let gm_r = deriv(i(vrp) - i(vrn))
let gpp_c = deriv(deriv(gm_c))
let gpp_l = deriv(deriv(gm_l))
let gpp_r = deriv(deriv(gm_r))
wrdata gm_dc.txt gm_c gm_l gm_r gpp_c gpp_l gpp_r
meas dc m_gm_ms find gm_c at=0
meas dc m_gm_l_ms find gm_l at=0
meas dc m_gm_r_ms find gm_r at=0
meas dc m_gpp_ms find gpp_c at=0
meas dc m_gpp_l_ms find gpp_l at=0
meas dc m_gpp_r_ms find gpp_r at=0
meas dc m_gm_lo find gm_c at=-0.0315
meas dc m_gm_hi find gm_c at=0.0315
let wing_sum_err_us = (m_gm_ms - m_gm_l_ms - m_gm_r_ms)*1e6
let wing_sign = m_gpp_l_ms*m_gpp_r_ms/abs(m_gpp_l_ms*m_gpp_r_ms)
let gm_flat_pct = 100*abs((m_gm_lo + m_gm_hi)/2 - m_gm_ms)/m_gm_ms
let gm_ms = m_gm_ms*1e3
let gm_l_ms = m_gm_l_ms*1e3
let gm_r_ms = m_gm_r_ms*1e3
let gpp_ms = m_gpp_ms*1e3
let gpp_l_ms = m_gpp_l_ms*1e3
let gpp_r_ms = m_gpp_r_ms*1e3
print gm_ms gm_l_ms gm_r_ms wing_sum_err_us gpp_ms gpp_l_ms gpp_r_ms wing_sign gm_flat_pct

* common-mode over differential transconductance at three V_ctr
foreach vc 040 070 100
  let vcv = $vc/100
  alter vctl dc = $&vcv
  dc vdp -0.01 0.01 0.01
  let gdm = deriv(i(vop) - i(von))
  let gdm0 = gdm[1]
  dc vcm -0.01 0.01 0.01
  let cm_dm = abs(i(vop)[2] + i(von)[2] - i(vop)[0] - i(von)[0])/0.04/gdm0
  echo "cm_dm_$vc = $&cm_dm"
  let gdm0 = gdm0*1e3
  echo "gm_ms_$vc = $&gdm0"
end
.endc
.end
