* HACIF two-tone body, shared by im3 and im3_big (param tone: peak per tone, differential)
.include twotone.inc

.control
* the node voltages and vcm for the search's working-state check
save v(outp) v(outn) v(sp) v(sn)
+ v(xdut.xcore.a1p) v(xdut.xcore.a1n) v(xdut.xcore.b1p) v(xdut.xcore.b1n) v(xdut.xcore.b2p) v(xdut.xcore.b2n) v(xdut.xcore.vcm)
.include tune.inc

* small-signal gain at the tones (79, 80 and 81 MHz), for the record's tone gains
ac lin 3 79meg 81meg
wrdata im3_ac.txt v(outp)-v(outn)

* two tones: 0.5 us settling and a 1 us window; 200 ps at most a step, within 0.2 dB of IM3 at
* 50 ps at every corner (doc/notes/time_step.md)
tran 200p 1.5u 0 200p
linearize v(outp) v(outn) v(sp) v(sn)
wrdata im3.txt v(outp)-v(outn)
wrdata im3_in.txt v(sp)-v(sn)
wrdata im3_cm.txt (v(outp)+v(outn))/2
echo "im3 record written"
.endc
.end
