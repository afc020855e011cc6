* HACIF two-tone circuit, shared by im3, im3_big and the model bench (param tone: peak per tone, differential)
.include ../src/hacif.sp

* supply and pins
vdd vdd 0 {vdd}
.include pins.inc

* mixer stand-in: tones at 79 and 81 MHz behind 1 kOhm, balanced about ground
vsrc sp sx dc 0 ac 1 sin(0 {tone} 79meg)
vsrc2 sx sn dc 0 sin(0 {tone} 81meg)
esrc sn 0 sp 0 -1
rsp sp inp 500
rsn sn inn 500

* filter
xdut inp inn outp outn vctr ibias q0 q1 q2 calen r1clk r2clk vdd 0 hacif
.include nodeset.inc
