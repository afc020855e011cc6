* HACIF calibration SAR on the oscillators' lines, as the tuning logic runs it
* The deck provides the bit sources vds0..vds9 (each with a pwl waveform, which cal_bits.inc sets
* to the bit with the dc value) of a DAC whose output is the net dacout, unloaded
* while these operating points run (normal mode, V_ctr from the pin), the state check's node names
* (benches/state.inc), and the vectors f1a, f2a (each clock's frequency in the first window, at
* its mean V_ctr cal_va), cal_s1, cal_s2 (their slopes), cal_code_a (the first window's code),
* cal_window (s), cal_target (counts), cal_code, cal_bit, cal_trial, cal_rest, cal_b0..cal_b9,
* cal_v, cal_n1, cal_n2, cal_vdac_a, cal_drop, cal_sar_ok, cal_vdac_v, cal_vcal_v, state_now_mv
* and cal_state_cm_mv. Each clock counts both edges over the window; a bit is kept while the sum
* is below the target. Leaves cal_code, its unloaded DAC output cal_vdac_v and its calibration
* V_ctr cal_vcal_v, cal_sar_ok = 0 for a failed first-window reading, and the worst node common
* mode of these operating points in cal_state_cm_mv, with the DAC set to cal_code.

* drop behind the DAC in calibration, from the first window
let cal_trial = cal_code_a
.include cal_bits.inc
op
.include state.inc
let cal_state_cm_mv = max(cal_state_cm_mv, state_now_mv)
let cal_vdac_a = v(dacout)
let cal_drop = cal_vdac_a - cal_va
* a drop of over 50 mV is a failed reading (the net draws nA: under 0.2 mV behind the DAC at
* every corner, doc/notes/calibration.md): no valid code
let cal_sar_ok = 1
if abs(cal_drop) > 0.05
  let cal_sar_ok = 0
end

* ten bits from the top, each trial's V_ctr the DAC's unloaded output less that drop
let cal_code = 0
let cal_bit = 512
while cal_bit >= 1
  let cal_trial = cal_code + cal_bit
  .include cal_bits.inc
  op
  .include state.inc
  let cal_state_cm_mv = max(cal_state_cm_mv, state_now_mv)
  let cal_v = v(dacout) - cal_drop
  let cal_n1 = floor(2*cal_window*(f1a + cal_s1*(cal_v - cal_va)))
  let cal_n2 = floor(2*cal_window*(f2a + cal_s2*(cal_v - cal_va)))
  if cal_n1 + cal_n2 < cal_target
    let cal_code = cal_trial
  end
  let cal_bit = floor(cal_bit/2)
end

* the selected code, unloaded and in calibration
let cal_trial = cal_code
.include cal_bits.inc
op
.include state.inc
let cal_state_cm_mv = max(cal_state_cm_mv, state_now_mv)
let cal_vdac_v = v(dacout)
let cal_vcal_v = cal_vdac_v - cal_drop
