* HACIF calibration: the trial code cal_trial onto the DAC's bit sources
* Each bit source carries a waveform (the calibration transient's code step, benches/cal_step.inc),
* and the waveform is set to the bit as well as the dc value. An op uses the dc value, but when
* Newton and source stepping fail, ngspice's transient operating point takes each source's
* waveform at time 0: with the step left in place, every such op read code a's DAC output
* (doc/notes/calibration.md). cal_step.inc sets its step after this.
let cal_rest = cal_trial
let cal_b0 = cal_rest - 2*floor(cal_rest/2)
alter vds0 dc = $&cal_b0
alter @vds0[pwl] = [ 0 $&cal_b0 1 $&cal_b0 ]
let cal_rest = floor(cal_rest/2)
let cal_b1 = cal_rest - 2*floor(cal_rest/2)
alter vds1 dc = $&cal_b1
alter @vds1[pwl] = [ 0 $&cal_b1 1 $&cal_b1 ]
let cal_rest = floor(cal_rest/2)
let cal_b2 = cal_rest - 2*floor(cal_rest/2)
alter vds2 dc = $&cal_b2
alter @vds2[pwl] = [ 0 $&cal_b2 1 $&cal_b2 ]
let cal_rest = floor(cal_rest/2)
let cal_b3 = cal_rest - 2*floor(cal_rest/2)
alter vds3 dc = $&cal_b3
alter @vds3[pwl] = [ 0 $&cal_b3 1 $&cal_b3 ]
let cal_rest = floor(cal_rest/2)
let cal_b4 = cal_rest - 2*floor(cal_rest/2)
alter vds4 dc = $&cal_b4
alter @vds4[pwl] = [ 0 $&cal_b4 1 $&cal_b4 ]
let cal_rest = floor(cal_rest/2)
let cal_b5 = cal_rest - 2*floor(cal_rest/2)
alter vds5 dc = $&cal_b5
alter @vds5[pwl] = [ 0 $&cal_b5 1 $&cal_b5 ]
let cal_rest = floor(cal_rest/2)
let cal_b6 = cal_rest - 2*floor(cal_rest/2)
alter vds6 dc = $&cal_b6
alter @vds6[pwl] = [ 0 $&cal_b6 1 $&cal_b6 ]
let cal_rest = floor(cal_rest/2)
let cal_b7 = cal_rest - 2*floor(cal_rest/2)
alter vds7 dc = $&cal_b7
alter @vds7[pwl] = [ 0 $&cal_b7 1 $&cal_b7 ]
let cal_rest = floor(cal_rest/2)
let cal_b8 = cal_rest - 2*floor(cal_rest/2)
alter vds8 dc = $&cal_b8
alter @vds8[pwl] = [ 0 $&cal_b8 1 $&cal_b8 ]
let cal_rest = floor(cal_rest/2)
let cal_b9 = cal_rest - 2*floor(cal_rest/2)
alter vds9 dc = $&cal_b9
alter @vds9[pwl] = [ 0 $&cal_b9 1 $&cal_b9 ]
let cal_rest = floor(cal_rest/2)
