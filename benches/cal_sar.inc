* HACIF calibration SAR on the oscillators' lines, as the tuning logic runs it
* The deck provides the bit sources vds0..vds9 of a DAC whose output is the net dacout, and the
* vectors f1a, f2a (each clock's frequency at V_ctr cal_va), cal_s1, cal_s2 (their slopes),
* cal_window (s), cal_target (counts), cal_code, cal_bit, cal_trial, cal_rest, cal_b0..cal_b9,
* cal_v, cal_n1, cal_n2 and cal_vctr_v. Each trial code's V_ctr is the DAC's own operating
* point; each clock counts both edges over the window; a bit is kept while the sum is below the
* target. Leaves cal_code and its V_ctr in cal_vctr_v, with the DAC set to that code.
let cal_code = 0
let cal_bit = 512
while cal_bit >= 1
  let cal_trial = cal_code + cal_bit
  .include cal_bits.inc
  op
  let cal_v = v(dacout)
  let cal_n1 = floor(2*cal_window*(f1a + cal_s1*(cal_v - cal_va)))
  let cal_n2 = floor(2*cal_window*(f2a + cal_s2*(cal_v - cal_va)))
  if cal_n1 + cal_n2 < cal_target
    let cal_code = cal_trial
  end
  let cal_bit = floor(cal_bit/2)
end
let cal_trial = cal_code
.include cal_bits.inc
op
let cal_vctr_v = v(dacout)
