* HACIF calibration: the code step onto the DAC's bit sources, code a then code b at cal_tstep
* code b's bits first, kept in cal_hi0..9; then code a's, whose DC values the transient's
* operating point takes (ngspice uses a source's dc value there, not its waveform at 0)
let cal_trial = cal_code_b
.include cal_bits.inc
let cal_hi0 = cal_b0
let cal_hi1 = cal_b1
let cal_hi2 = cal_b2
let cal_hi3 = cal_b3
let cal_hi4 = cal_b4
let cal_hi5 = cal_b5
let cal_hi6 = cal_b6
let cal_hi7 = cal_b7
let cal_hi8 = cal_b8
let cal_hi9 = cal_b9
let cal_trial = cal_code_a
.include cal_bits.inc
alter @vds0[pwl] = [ 0 $&cal_b0 $&cal_tstep $&cal_b0 $&cal_tedge $&cal_hi0 ]
alter @vds1[pwl] = [ 0 $&cal_b1 $&cal_tstep $&cal_b1 $&cal_tedge $&cal_hi1 ]
alter @vds2[pwl] = [ 0 $&cal_b2 $&cal_tstep $&cal_b2 $&cal_tedge $&cal_hi2 ]
alter @vds3[pwl] = [ 0 $&cal_b3 $&cal_tstep $&cal_b3 $&cal_tedge $&cal_hi3 ]
alter @vds4[pwl] = [ 0 $&cal_b4 $&cal_tstep $&cal_b4 $&cal_tedge $&cal_hi4 ]
alter @vds5[pwl] = [ 0 $&cal_b5 $&cal_tstep $&cal_b5 $&cal_tedge $&cal_hi5 ]
alter @vds6[pwl] = [ 0 $&cal_b6 $&cal_tstep $&cal_b6 $&cal_tedge $&cal_hi6 ]
alter @vds7[pwl] = [ 0 $&cal_b7 $&cal_tstep $&cal_b7 $&cal_tedge $&cal_hi7 ]
alter @vds8[pwl] = [ 0 $&cal_b8 $&cal_tstep $&cal_b8 $&cal_tedge $&cal_hi8 ]
alter @vds9[pwl] = [ 0 $&cal_b9 $&cal_tstep $&cal_b9 $&cal_tedge $&cal_hi9 ]
