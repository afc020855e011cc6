* worst node common mode from vcm at time tchk after a transient, kept in cm_err_mv (mV) if larger;
* the deck saves the eight node voltages and vcm
let cma1 = abs((v(xdut.xcore.a1p) + v(xdut.xcore.a1n))/2 - v(xdut.xcore.vcm))
let cmb1 = abs((v(xdut.xcore.b1p) + v(xdut.xcore.b1n))/2 - v(xdut.xcore.vcm))
let cma2 = abs((v(outp) + v(outn))/2 - v(xdut.xcore.vcm))
let cmb2 = abs((v(xdut.xcore.b2p) + v(xdut.xcore.b2n))/2 - v(xdut.xcore.vcm))
meas tran e_a1 find cma1 at=$&tchk
meas tran e_b1 find cmb1 at=$&tchk
meas tran e_a2 find cma2 at=$&tchk
meas tran e_b2 find cmb2 at=$&tchk
let cm_err_mv = max(cm_err_mv, 1e3*max(max(e_a1, e_b1), max(e_a2, e_b2)))
