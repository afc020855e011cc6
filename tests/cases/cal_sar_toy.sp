* calibration SAR toy: a linear DAC from 0.3 V in 1 mV steps, two oscillator lines
* bit sources with a waveform, as in benches/cal.inc, where they carry the calibration's code step
.param lsb=1m
.param cmoff=0
vds0 ds0 0 dc 0 pwl(0 0 1 0)
vds1 ds1 0 dc 0 pwl(0 0 1 0)
vds2 ds2 0 dc 0 pwl(0 0 1 0)
vds3 ds3 0 dc 0 pwl(0 0 1 0)
vds4 ds4 0 dc 0 pwl(0 0 1 0)
vds5 ds5 0 dc 0 pwl(0 0 1 0)
vds6 ds6 0 dc 0 pwl(0 0 1 0)
vds7 ds7 0 dc 0 pwl(0 0 1 0)
vds8 ds8 0 dc 0 pwl(0 0 1 0)
vds9 ds9 0 dc 0 pwl(0 0 1 0)
bdac dacout 0 v = 0.3 + {lsb}*(v(ds0) + 2*v(ds1) + 4*v(ds2) + 8*v(ds3) + 16*v(ds4) + 32*v(ds5) + 64*v(ds6) + 128*v(ds7) + 256*v(ds8) + 512*v(ds9))
rload dacout 0 1meg

* node pairs and vcm for the working-state check, resonator 1 cmoff from vcm
vcm vcm 0 0.6
voff a1x vcm {cmoff}
ra1p a1p a1x 1k
ra1n a1n a1x 1k
rb1p b1p vcm 1k
rb1n b1n vcm 1k
rop outp vcm 1k
ron outn vcm 1k
rb2p b2p vcm 1k
rb2n b2n vcm 1k

.control
set state_a1p = a1p
set state_a1n = a1n
set state_b1p = b1p
set state_b1n = b1n
set state_b2p = b2p
set state_b2n = b2n
set state_vcm = vcm
let cal_code_a = 185
let cal_va = 0.47
let f1a = 70e6
let f2a = 70e6
let cal_s1 = 100e6
let cal_s2 = 100e6
let cal_window = 10e-6
let cal_target = 3200
let cal_code = 0
let cal_bit = 0
let cal_trial = 0
let cal_rest = 0
let cal_b0 = 0
let cal_b1 = 0
let cal_b2 = 0
let cal_b3 = 0
let cal_b4 = 0
let cal_b5 = 0
let cal_b6 = 0
let cal_b7 = 0
let cal_b8 = 0
let cal_b9 = 0
let cal_v = 0
let cal_n1 = 0
let cal_n2 = 0
let cal_vdac_a = 0
let cal_drop = 0
let cal_sar_ok = 0
let cal_vdac_v = 0
let cal_vcal_v = 0
let state_now_mv = 0
let cal_state_cm_mv = 0
* (a case may leave the calibration transient's code step on the bit sources here)
.include ../../benches/cal_sar.inc
print cal_code
print cal_vdac_v
print cal_vcal_v
print cal_drop
print cal_sar_ok
print cal_state_cm_mv
.endc
.end
