* HACIF calibration oscillators' start-up margin, trim code 0 and V_ctr 1.00 V
.include ../src/resonator.sp
.include ../src/gm_in.sp
.include ../src/gm_cpl.sp
.include ../src/bias.sp
.include ../src/calosc.sp
.include ../src/sq.sp
.include ../src/sq_load.sp
.csparam vdd_v = {vdd}

* supply, bias, V_ctr 1.00 V behind 10 kOhm, trim code 0
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl vctls 0 1.00
rctl vctls vctr 10k
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
xbias ibias vbp vbn vcm vdd 0 bias
ecm cmh 0 vcm 0 1

* resonator 1 as in calibration: gm_in, g21 and g12 cut, the dummy, the limiter and wire loads
xr1 a1p a1n b1p b1n cma1 cma1 cmb1 cmb1 vctr vbp vbn vcm q0 q1 q2 vdd 0 resonator
xgin cmh cmh a1p a1n vctr vbp cma1 vcm vdd 0 vdd gm_in
xg21 cmh cmh a1p a1n vctr vbp cma1 vcm vdd 0 vdd gm_cpl
xg12 a1p a1n h12p h12n vctr vbp cmx1 vcm vdd 0 vdd gm_cpl
vh12p h12p cmh 0
vh12n h12n cmh 0
vx1 cmx1 0 0.62
xcdp 0 a1p 0 0 sg13_lv_nmos w=43u l=1u ng=20
xcdn 0 a1n 0 0 sg13_lv_nmos w=43u l=1u ng=20
xwa1p a1p 0 cparasitic c=30f
xwa1n a1n 0 cparasitic c=30f
xsa a1p a1n r1clk vdd vdd 0 sq
cr1 r1clk 0 20f
xsb b1p b1n vdd vdd 0 sq_load

* the resonator's oscillator cells, off: the node's loss with their load
xoa a1p a1n 0 vdd 0 calosc
xob b1p b1n 0 vdd 0 calosc

* differential test current into a1
ia a1n a1p dc 0 ac 1u

* one cell on at its start state and one off, each on a bench node at a1's common mode
vpp pp 0 dc 0.6 ac 0.5
vpn pn 0 dc 0.6 ac -0.5
xon pp pn vdd vdd 0 calosc
vqp qp 0 dc 0.6 ac 0.5
vqn qn 0 dc 0.6 ac -0.5
xoff qp qn 0 vdd 0 calosc

* the calibration controls at their levels here (the inverters' outputs start at 0 V otherwise, and
* at tt the analysis's operating point fell back to the transient one): gm_in, g21, g12 and the on
* cell in calibration, the resonator's and the off bench cell in normal mode
.nodeset v(xgin.calenb)=0 v(xg21.calenb)=0 v(xg12.calenb)=0 v(xon.calb)=0
.nodeset v(xoff.calb)={vdd} v(xoa.calb)={vdd} v(xob.calb)={vdd}

.control
* the node's common mode, then the cells at it
op
let margin_cm = (v(a1p) + v(a1n))/2
alter vpp dc = $&margin_cm
alter vpn dc = $&margin_cm
alter vqp dc = $&margin_cm
alter vqn dc = $&margin_cm

* margin: the two cells' negative conductance over the loss without them, at the resonance
ac lin 801 50meg 130meg
let yres = 1u/(v(a1p) - v(a1n))
let yon = (i(vpn) - i(vpp))/2
let yoff = (i(vqn) - i(vqp))/2
let yres_im = imag(yres)
let yres_re = real(yres)
let yon_re = real(yon)
let yoff_re = real(yoff)
meas ac margin_f when yres_im=0 cross=1
meas ac margin_gres find yres_re at=$&margin_f
meas ac margin_gon find yon_re at=$&margin_f
meas ac margin_goff find yoff_re at=$&margin_f
let osc_margin = -2*margin_gon/(margin_gres - 2*margin_goff)
echo "resonance $&margin_f Hz: resonator with cells off $&margin_gres S, one cell on $&margin_gon S, off $&margin_goff S"
print osc_margin
.endc
.end
