* HACIF calibration oscillator in resonator 1
.include ../src/resonator.sp
.include ../src/gm_in.sp
.include ../src/gm_cpl.sp
.include ../src/bias.sp
.include ../src/calosc.sp
.csparam vdd_v = {vdd}

* supply, bias, V_ctr behind 10 kOhm and the trim code
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl vctls 0 0.70
rctl vctls vctr 10k
vq0 q0 0 {vdd}
vq1 q1 0 {vdd}
vq2 q2 0 0
xbias ibias vbp vbn vcm vdd 0 bias
ecm cmh 0 vcm 0 1

* calen: a 100 ps edge at 20 ns behind 1 kOhm; vcald raises it for the start-state AC run
vcalp calp 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
vcald cals calp dc 0
rcal cals calen 1k

* resonator 1 with gm_in, g21 and g12 as in the res_match bench, cut by calen as in the filter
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

* calibration oscillators on a1 and b1; the one on a1 has its own supply source
vdda vdda 0 {vdd}
xoa a1p a1n calen vdda 0 calosc
xob b1p b1n calen vdd 0 calosc

* test current into a1 for the admittance
ia a1n a1p dc 0 ac 0

* one cell alone on a bench node at the node's common mode
vpp pp 0 dc 0.6 ac 0
vpn pn 0 dc 0.6 ac 0
xprobe pp pn calen vdd 0 calosc

.control
save v(a1p) v(a1n) v(b1p) v(b1n) i(vdda) i(vpp) i(vpn)
let f_osc_mhz = 0
let amp_mv = 0
let amp_lo_mv = 1e9
let amp_hi_mv = 0
let t_start_us = 0
let idd_on_ua = 0
let idd_off_ua = 0
let margin = 0
let run = 0

* two transients: code 3 at V_ctr 0.70 V, then code 0 at V_ctr 1.00 V
while run < 2
  if run = 1
    alter vctl dc = 1.00
    alter vq0 dc = 0
    alter vq1 dc = 0
  end
  echo "transient $&run"
  tran 100p 1.5u 0 100p
  let vd = v(a1p) - v(a1n)
  let vabs = abs(vd)
  meas tran vd_max max vd from=1.1u to=1.5u
  meas tran vd_min min vd from=1.1u to=1.5u
  let amp_now = (vd_max - vd_min)/4*1e3
  let amp_lo_mv = min(amp_lo_mv, amp_now)
  let amp_hi_mv = max(amp_hi_mv, amp_now)

  * start time and frequency only once there is an oscillation to measure
  if amp_now > 5
    * settled: the first 90 % crossing after the last swing above 110 %
    let lvl = 0.9*(vd_max - vd_min)/2
    let lvl_over = 1.1*(vd_max - vd_min)/2
    let t_over = 20n
    meas tran vabs_max max vabs from=20n to=1.5u
    if vabs_max > lvl_over
      meas tran t_last when vabs=$&lvl_over fall=last
      let t_over = t_last
    end
    meas tran t90 when vabs=$&lvl rise=1 td=$&t_over
    let t_start_us = max(t_start_us, (t90 - 20n)*1e6)
    if run = 0
      meas tran tz1 when vd=0 rise=1 td=1.1u
      meas tran tz2 when vd=0 rise=21 td=1.1u
      let f_osc_mhz = 20/(tz2 - tz1)/1e6
      let amp_mv = amp_now
      meas tran idd_on avg i(vdda) from=1.1u to=1.5u
      let idd_on_ua = -idd_on*1e6
      meas tran idd_off avg i(vdda) from=10n to=19n
      let idd_off_ua = -idd_off*1e6
    end
  else
    let t_start_us = 100
  end
  echo "transient $&run: amplitude $&amp_now mV"
  let run = run + 1
end

* start state at code 0 and V_ctr 1.00 V: calen high, no oscillation
alter vcald dc = $&vdd_v
op
let node_cm = (v(a1p) + v(a1n))/2
alter vpp dc = $&node_cm
alter vpn dc = $&node_cm
alter vpp ac = 0.5
alter vpn ac = -0.5
alter ia ac = 1u
ac lin 1201 40meg 160meg
let yres = 1u/(v(a1p) - v(a1n))
let ycell = (i(vpn) - i(vpp))/2
let yres_im = imag(yres)
let yres_re = real(yres)
let ycell_re = real(ycell)
meas ac f_zero when yres_im=0 cross=1
meas ac g_res find yres_re at=$&f_zero
meas ac g_cell find ycell_re at=$&f_zero
let margin = 2*(-g_cell)/(2*(-g_cell) + g_res)
echo "start state: Im(Y) zero at $&f_zero Hz, Re(Y) $&g_res S, one cell $&g_cell S"

print f_osc_mhz amp_mv amp_lo_mv amp_hi_mv t_start_us margin idd_on_ua idd_off_ua
.endc
.end
