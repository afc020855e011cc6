* HACIF calibration body, by the short route
* The deck sets .param tone, the peak of the differential 80.5 MHz input tone during calibration.
.include ../src/hacif.sp
.include ../src/vdac.sp
.include ../src/vsel.sp
.include cal_target.inc
.csparam vdd_v = {vdd}

* supply
vdd vdd 0 {vdd}

* pins: as benches/pins.inc, with calen's edge for the transient and manual (high: V_ctr from the
* pin) at the logic's level behind 1 kOhm
ibias vdd ibias 50u
vctl vctls 0 0.70
rctl vctls vpin 10k
vmans mans 0 {vdd}
rman mans manual 1k
vqs0 qs0 0 0
vqs1 qs1 0 0
vqs2 qs2 0 0
bq0 qd0 0 v = v(vdd)*v(qs0)
bq1 qd1 0 v = v(vdd)*v(qs1)
bq2 qd2 0 v = v(vdd)*v(qs2)
rq0 qd0 q0 1k
rq1 qd1 q1 1k
rq2 qd2 q2 1k
cop outp 0 0.5p
con outn 0 0.5p
vcals calens 0 dc 0 pwl(0 0 1 0)
rcal calens calen 1k
cr1 r1clk 0 20f
cr2 r2clk 0 20f

* mixer stand-in behind 1 kOhm: AC for the search, the tone during calibration
vsrc sp sn dc 0 ac 1 sin(0 {tone} 80.5meg)
esrc sn 0 sp 0 -1
rsp sp inp 500
rsn sn inn 500

* filter
xdut inp inn outp outn vctr ibias q0 q1 q2 calen r1clk r2clk vdd 0 hacif
* the filter's own guesses only: with the calibration blocks' guesses and 100 MOhm to ground the
* oscillators did not start at ss_cold and missed edges at tt (doc/notes/operating_point.md)
.include nodeset_filter.inc

* V_ctr DAC, bits at the logic's levels behind 1 kOhm, and the V_ctr selector: the pin drives
* V_ctr while manual is high (the search, and the SAR's operating points, where the DAC's output is
* unloaded), the DAC while it is low (the calibration transient and the final AC)
xsel manual vpin dacout vctr vdd 0 vsel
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
bd0 dd0 0 v = v(vdd)*v(ds0)
bd1 dd1 0 v = v(vdd)*v(ds1)
bd2 dd2 0 v = v(vdd)*v(ds2)
bd3 dd3 0 v = v(vdd)*v(ds3)
bd4 dd4 0 v = v(vdd)*v(ds4)
bd5 dd5 0 v = v(vdd)*v(ds5)
bd6 dd6 0 v = v(vdd)*v(ds6)
bd7 dd7 0 v = v(vdd)*v(ds7)
bd8 dd8 0 v = v(vdd)*v(ds8)
bd9 dd9 0 v = v(vdd)*v(ds9)
rd0 dd0 d0 1k
rd1 dd1 d1 1k
rd2 dd2 d2 1k
rd3 dd3 d3 1k
rd4 dd4 d4 1k
rd5 dd5 d5 1k
rd6 dd6 d6 1k
rd7 dd7 d7 1k
rd8 dd8 d8 1k
rd9 dd9 d9 1k
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dacout vdd 0 vdac
* guesses for the logic nets inside vsel and vdac at the search's levels (manual high, code 0):
* Newton otherwise starts each inverter's output at 0 V, and at ss and 1.32 V the first operating
* point then fell back to ngspice's transient one (doc/notes/defined_states.md)
.nodeset v(xsel.mb)=0 v(xdac.xb0.db)={vdd} v(xdac.xb1.db)={vdd} v(xdac.xb2.db)={vdd} v(xdac.xb3.db)={vdd}
.nodeset v(xdac.xb4.db)={vdd} v(xdac.xb5.db)={vdd} v(xdac.xb6.db)={vdd} v(xdac.xb7.db)={vdd}
.nodeset v(xdac.xb8.db)={vdd} v(xdac.xb9.db)={vdd}

.control
save v(r1clk) v(r2clk) v(vctr) v(vctls) v(vpin) v(dacout) v(xdut.xcore.vcm) v(xdut.xcore.a1p) v(xdut.xcore.a1n)
+ v(xdut.xcore.b1p) v(xdut.xcore.b1n) v(outp) v(outn) v(xdut.xcore.b2p) v(xdut.xcore.b2n)
* state, made before any analysis so that it lives across the runs
let cal_va = 0
let cal_vb = 0
let cal_half = vdd_v/2
let cal_lsb = 0.6796*vdd_v/1024
let cal_code_a = 0
let cal_code_b = 0
let cal_code_step = 0
let cal_tstep = 0.76e-6
let cal_tedge = 0.761e-6
let cal_hi0 = 0
let cal_hi1 = 0
let cal_hi2 = 0
let cal_hi3 = 0
let cal_hi4 = 0
let cal_hi5 = 0
let cal_hi6 = 0
let cal_hi7 = 0
let cal_hi8 = 0
let cal_hi9 = 0
let cal_wa0 = 0
let cal_wa1 = 0
let cal_wb0 = 0
let cal_wb1 = 0
let f1a = 0
let f2a = 0
let f1b = 0
let f2b = 0
let cal_s1 = 0
let cal_s2 = 0
let osc_amp_min_mv = 0
let osc_amp_max_mv = 0
let cal_window = cal_window_ref/cal_ref_hz
let cal_code = 0
let cal_bit = 512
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
let cal_vctr_v = 0
let cal_on = 0
let cal_fc = 0
let cal_centre_mhz = 0
let cal_state_cm_mv = 0
let cal_fosc = 0
let osc_offset_mhz = 0
let osc_f1_mhz = 0
let osc_f2_mhz = 0
let osc_slope_mhz_v = 0
let vctr_pin_ua = 0
let vctr_drop_cal_mv = 0
let vctr_drop_norm_mv = 0
let vctr_settle_lsb = 0
.include tune.inc

* V_ctr pin current at the found V_ctr, from the last search run's operating point
set cal_plot = "$curplot"
setplot previous
let vctr_pin_ua = 1e6*(v(vctls) - v(vpin))/10e3
setplot $cal_plot

* code step: code a about 20 mV under the found V_ctr on the DAC's transfer (src/vdac.sp), code
* b 40 mV higher
let cal_code_a = floor((tune_v - 0.02 - 0.2718*vdd_v)/cal_lsb + 0.5)
let cal_code_step = floor(0.04/cal_lsb + 0.5)
let cal_code_a = max(0, min(cal_code_a, 1023 - cal_code_step))
let cal_code_b = cal_code_a + cal_code_step
.include cal_step.inc

* calibration transient, the DAC driving V_ctr: calen rises at 20 ns, code a until 0.76 us, then
* code b. Each clock is read over 5 periods from 0.68 us, once the amplitude loop has settled
* after its start (at tt it overshoots to 90 mV and dips to 9 mV by 0.3 us, where the limiter's
* edges are not a clock, and stays within 0.1 mV of 24.9 mV from 0.56 us), and from 1.10 us,
* 0.34 us after the step: behind the DAC's 47 kOhm at ss_cold the net's 1.3 pF and the selector's
* 0.1 pF settle with 66 ns, and a 40 mV step needs 4.8 of them for 0.5 LSB; vctr_settle_lsb is
* V_ctr's move from there to the run's end.
* reltol 1e-3 and KLU for this run alone: the clock edges set the step, and reltol moved the
* frequencies by about 10 kHz against 1e-4 at tt; with the sparse solver the run stopped at ff_hot
* and 0 C ("timestep too small"), while the operating points of the other runs need the sparse
* solver to find the filter's state (doc/notes/calibration.md). Trapezoidal: gear's damping read
* the oscillation 30 to 50 kHz low at 100 ps (doc/notes/time_step.md).
alter vmans dc = 0
alter @vcals[pwl] = [ 0 0 20n 0 20.1n $&vdd_v ]
option reltol=1e-3 klu method=trap
tran 100p 1.19u 0 100p
option reltol=1e-4 sparse method=gear
meas tran r1a0 when v(r1clk)=$&cal_half rise=1 td=0.68u
meas tran r1a1 when v(r1clk)=$&cal_half rise=6 td=0.68u
meas tran r2a0 when v(r2clk)=$&cal_half rise=1 td=0.68u
meas tran r2a1 when v(r2clk)=$&cal_half rise=6 td=0.68u
meas tran r1b0 when v(r1clk)=$&cal_half rise=1 td=1.10u
meas tran r1b1 when v(r1clk)=$&cal_half rise=6 td=1.10u
meas tran r2b0 when v(r2clk)=$&cal_half rise=1 td=1.10u
meas tran r2b1 when v(r2clk)=$&cal_half rise=6 td=1.10u
let f1a = 5/(r1a1 - r1a0)
let f2a = 5/(r2a1 - r2a0)
let f1b = 5/(r1b1 - r1b0)
let f2b = 5/(r2b1 - r2b0)

* each window's mean V_ctr, over both clocks' periods
let cal_wa0 = min(r1a0, r2a0)
let cal_wa1 = max(r1a1, r2a1)
let cal_wb0 = min(r1b0, r2b0)
let cal_wb1 = max(r1b1, r2b1)
meas tran vctr_wa avg v(vctr) from=$&cal_wa0 to=$&cal_wa1
meas tran vctr_wb avg v(vctr) from=$&cal_wb0 to=$&cal_wb1
meas tran vctr_b0 find v(vctr) at=1.10u
meas tran vctr_end find v(vctr) at=1.19u
let cal_va = vctr_wa
let cal_vb = vctr_wb
let vctr_settle_lsb = abs(vctr_b0 - vctr_end)/cal_lsb
let cal_s1 = (f1b - f1a)/(cal_vb - cal_va)
let cal_s2 = (f2b - f2a)/(cal_vb - cal_va)

* oscillation amplitude at every node, peak a side, in the second window
let vd_a1 = v(xdut.xcore.a1p) - v(xdut.xcore.a1n)
let vd_b1 = v(xdut.xcore.b1p) - v(xdut.xcore.b1n)
let vd_a2 = v(outp) - v(outn)
let vd_b2 = v(xdut.xcore.b2p) - v(xdut.xcore.b2n)
meas tran pp_a1 pp vd_a1 from=1.10u to=1.19u
meas tran pp_b1 pp vd_b1 from=1.10u to=1.19u
meas tran pp_a2 pp vd_a2 from=1.10u to=1.19u
meas tran pp_b2 pp vd_b2 from=1.10u to=1.19u
let osc_amp_min_mv = 250*min(min(pp_a1, pp_b1), min(pp_a2, pp_b2))
let osc_amp_max_mv = 250*max(max(pp_a1, pp_b1), max(pp_a2, pp_b2))

* SAR on the two lines, the DAC unloaded and the pin holding the filter at the found V_ctr.
* calen's waveform back to low, like its dc value: an op that falls back to ngspice's transient
* operating point takes each source's waveform at time 0, not its dc value (the bits' too,
* benches/cal_bits.inc)
alter vmans dc = $&vdd_v
alter @vcals[pwl] = [ 0 0 1 0 ]
.include cal_sar.inc

* normal mode with the DAC driving V_ctr at the selected code: centre from the -3 dB edges, and
* V_ctr and the node common modes from the run's operating point
alter vmans dc = 0
ac lin 121 50meg 110meg
set cal_plot = "$curplot"
setplot previous
.include state.inc
let cal_state_cm_mv = max(cal_state_cm_mv, state_now_mv)
let cal_vctr_v = v(vctr)
setplot $cal_plot
let cal_g = db(v(outp)-v(outn))
let cal_lev = cal_g*0 + vecmax(cal_g) - 3
meas ac cal_fl when cal_g=cal_lev rise=1
meas ac cal_fh when cal_g=cal_lev fall=last
let cal_fc = (cal_fl + cal_fh)/2
let cal_centre_mhz = abs(cal_fc - 80e6)/1e6
let cal_on = 1
if cal_state_cm_mv > state_bound_mv
  let cal_on = 0
end
if cal_on = 0 or cal_sar_ok = 0
  let cal_centre_mhz = 1000
end
* the deck's working-state figure: the search's AC runs too, which steer nothing when off it
let cal_state_cm_mv = max(cal_state_cm_mv, state_cm_mv)
let vctr_drop_cal_mv = 1e3*cal_drop
let vctr_drop_norm_mv = 1e3*(cal_vdac_v - cal_vctr_v)

* oscillation at the selected code's calibration V_ctr against the normal-mode centre at the
* same code, less the target's offset
let cal_fosc = (f1a + cal_s1*(cal_vcal_v - cal_va) + f2a + cal_s2*(cal_vcal_v - cal_va))/2
let osc_offset_mhz = (cal_fosc - cal_fc - (cal_target/(4*cal_window) - 80e6))/1e6
let osc_f1_mhz = f1a/1e6
let osc_f2_mhz = f2a/1e6
let osc_slope_mhz_v = (cal_s1 + cal_s2)/2e6
print cal_centre_mhz osc_offset_mhz osc_amp_min_mv osc_amp_max_mv cal_code cal_vctr_v osc_f1_mhz osc_f2_mhz osc_slope_mhz_v
print cal_state_cm_mv vctr_drop_cal_mv vctr_drop_norm_mv vctr_pin_ua cal_code_a cal_va cal_vb vctr_settle_lsb
.endc
.end
