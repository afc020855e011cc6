* HACIF 80 MHz tone through the powered-up filter
.include ../src/hacif.sp

* supply: vdd for the search, then a 1 us ramp from 0 in the transient
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
.include pins.inc

* mixer stand-in: 50 mVpp differential at 80 MHz from 2 us, behind 1 kOhm
vsrc sp sn dc 0 ac 1 sin(0 25m 80meg 2u)
esrc sn 0 sp 0 -1
rsp sp inp 500
rsn sn inn 500

* filter
xdut inp inn outp outn vctr ibias q0 q1 q2 calen r1clk r2clk vdd 0 hacif
.include nodeset.inc

.control
* the node voltages and vcm for the search's working-state check
save v(outp) v(outn) v(sp) v(sn)
+ v(xdut.xcore.a1p) v(xdut.xcore.a1n) v(xdut.xcore.b1p) v(xdut.xcore.b1n) v(xdut.xcore.b2p) v(xdut.xcore.b2n) v(xdut.xcore.vcm)
.include tune.inc

* power up from zero at the found V_ctr and code, then the tone; trapezoidal at 400 ps as the
* start-up benches (doc/notes/time_step.md)
option method=trap
tran 800p 2.8u 0 800p uic
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
meas tran vo_pp pp vo from=2.4u to=2.8u
meas tran vi_pp pp vi from=2.4u to=2.8u
let gain80_db = 20*log10(vo_pp/vi_pp)
print gain80_db
.endc
.end
