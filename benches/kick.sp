* HACIF ring-down after a kick at both ends of V_ctr
.include ../src/hacif.sp

* supply and pins
vdd vdd 0 {vdd}
.include pins.inc

* mixer stand-in: a 50 mV, 4 ns differential pulse at 20 ns with 1 ns edges, behind 1 kOhm
vsrc sp sn dc 0 ac 1 pulse(0 50m 20n 1n 1n 4n)
esrc sn 0 sp 0 -1
rsp sp inp 500
rsn sn inn 500

* filter
xdut inp inn outp outn vctr ibias q0 q1 q2 calen r1clk r2clk vdd 0 hacif
.include nodeset.inc

.control
save v(outp) v(outn) v(xdut.xcore.a1p) v(xdut.xcore.a1n) v(xdut.xcore.b1p) v(xdut.xcore.b1n) v(xdut.xcore.b2p) v(xdut.xcore.b2n) v(xdut.xcore.vcm)
let decay_lo_db = 0
let decay_hi_db = 0
let cm_pre_lo_mv = 0
let cm_pre_hi_mv = 0
let cm_err_mv = 0
* node common mode just before the kick: the filter must be in its working state, not latched
let tchk = 19e-9
.include tune.inc

* V_ctr at 0.40 V with the code kept: early envelope 20-120 ns after the kick, late 0.6-0.7 us
alter vctl dc = 0.40
* trapezoidal at 200 ps: the ring-down without the damping that gear adds (doc/notes/time_step.md)
option method=trap
tran 200p 0.72u 0 200p
let vabs = abs(v(outp) - v(outn))
meas tran early_lo max vabs from=40n to=140n
meas tran late_lo max vabs from=0.62u to=0.72u
let decay_lo_db = 20*log10(late_lo/early_lo)
let cm_err_mv = 0
.include cm.inc
let cm_pre_lo_mv = cm_err_mv

* V_ctr at 1.00 V
alter vctl dc = 1.00
tran 200p 0.72u 0 200p
let vabs = abs(v(outp) - v(outn))
meas tran early_hi max vabs from=40n to=140n
meas tran late_hi max vabs from=0.62u to=0.72u
let decay_hi_db = 20*log10(late_hi/early_hi)
let cm_err_mv = 0
.include cm.inc
let cm_pre_hi_mv = cm_err_mv
print decay_lo_db decay_hi_db cm_pre_lo_mv cm_pre_hi_mv
.endc
.end
