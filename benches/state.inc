* HACIF working-state check
* worst node common mode from vcm in the current plot, in mV
let state_now_mv = 1e3*max(max(abs((v($state_a1p) + v($state_a1n))/2 - v($state_vcm)), abs((v($state_b1p) + v($state_b1n))/2 - v($state_vcm))), max(abs((v(outp) + v(outn))/2 - v($state_vcm)), abs((v($state_b2p) + v($state_b2n))/2 - v($state_vcm))))
