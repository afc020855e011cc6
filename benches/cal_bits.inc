* HACIF calibration: the trial code cal_trial onto the DAC's bit sources
let cal_rest = cal_trial
let cal_b0 = cal_rest - 2*floor(cal_rest/2)
alter vds0 dc = $&cal_b0
let cal_rest = floor(cal_rest/2)
let cal_b1 = cal_rest - 2*floor(cal_rest/2)
alter vds1 dc = $&cal_b1
let cal_rest = floor(cal_rest/2)
let cal_b2 = cal_rest - 2*floor(cal_rest/2)
alter vds2 dc = $&cal_b2
let cal_rest = floor(cal_rest/2)
let cal_b3 = cal_rest - 2*floor(cal_rest/2)
alter vds3 dc = $&cal_b3
let cal_rest = floor(cal_rest/2)
let cal_b4 = cal_rest - 2*floor(cal_rest/2)
alter vds4 dc = $&cal_b4
let cal_rest = floor(cal_rest/2)
let cal_b5 = cal_rest - 2*floor(cal_rest/2)
alter vds5 dc = $&cal_b5
let cal_rest = floor(cal_rest/2)
let cal_b6 = cal_rest - 2*floor(cal_rest/2)
alter vds6 dc = $&cal_b6
let cal_rest = floor(cal_rest/2)
let cal_b7 = cal_rest - 2*floor(cal_rest/2)
alter vds7 dc = $&cal_b7
let cal_rest = floor(cal_rest/2)
let cal_b8 = cal_rest - 2*floor(cal_rest/2)
alter vds8 dc = $&cal_b8
let cal_rest = floor(cal_rest/2)
let cal_b9 = cal_rest - 2*floor(cal_rest/2)
alter vds9 dc = $&cal_b9
let cal_rest = floor(cal_rest/2)
