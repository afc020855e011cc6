* HACIF coupled response's -3 dB midpoint at a set V_ctr and trim code, in normal mode, for the
* split of the oscillation's offset (benches/offset_parts.sp gives each resonator's own frequency)
.include ../src/hacif.sp

.param vctr_set=0.70 code=3
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4)}
.csparam vctr_v={vctr_set} b0={bit0} b1={bit1} b2={bit2}

* supply and pins, with V_ctr and the trim bits set
vdd vdd 0 {vdd}
.include pins.inc

* mixer stand-in: 1 V differential open-circuit behind 1 kOhm, balanced about ground
vsrc sp sn dc 0 ac 1
esrc sn 0 sp 0 -1
rsp sp inp 500
rsn sn inn 500

xdut inp inn outp outn vctr ibias q0 q1 q2 calen r1clk r2clk vdd 0 hacif
.include nodeset.inc

.control
alter vctl dc = $&vctr_v
alter vqs0 dc = $&b0
alter vqs1 dc = $&b1
alter vqs2 dc = $&b2
ac lin 601 50meg 110meg
let g = db(v(outp)-v(outn))
let lev = g*0 + vecmax(g) - 3
meas ac fl when g=lev rise=1
meas ac fh when g=lev fall=last
let f_mid_mhz = (fl + fh)/2e6
print f_mid_mhz
.endc
.end
