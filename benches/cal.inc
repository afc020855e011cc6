* HACIF calibration body, by the short route
* The deck sets .param tone (peak of the differential 80.5 MHz input tone during calibration).
* One cal-mode transient with a V_ctr step halfway gives each oscillator's frequency at two
* V_ctr; the SAR of the logic runs on those lines through the DAC's own transfer, and an AC run
* in normal mode at the selected code's V_ctr gives the calibrated centre.
.include ../src/hacif.sp
.include ../src/vdac.sp
.include cal_target.inc
.csparam vdd_v = {vdd}

* supply
vdd vdd 0 {vdd}

* pins: as benches/pins.inc, with V_ctr's step and calen's edge for the transient
ibias vdd ibias 50u
vctl vctls 0 dc 0.70 pwl(0 0.70 1 0.70)
rctl vctls vctr 10k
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

* V_ctr DAC on its own output, bits at the logic's levels behind 1 kOhm. The SAR reads only its
* operating point, and the V_ctr net it would drive is gates and wire (no DC current), so the
* output carries no load here; its settling into that net's capacitance is the vdac bench's
vds0 ds0 0 0
vds1 ds1 0 0
vds2 ds2 0 0
vds3 ds3 0 0
vds4 ds4 0 0
vds5 ds5 0 0
vds6 ds6 0 0
vds7 ds7 0 0
vds8 ds8 0 0
vds9 ds9 0 0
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

.control
save v(r1clk) v(r2clk) v(vctr) v(xdut.xcore.a1p) v(xdut.xcore.a1n) v(xdut.xcore.b1p) v(xdut.xcore.b1n)
+ v(outp) v(outn) v(xdut.xcore.b2p) v(xdut.xcore.b2n) v(dacout)
* state, made before any analysis so that it lives across the runs
let cal_va = 0
let cal_vb = 0
let cal_half = vdd_v/2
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
let cal_vctr_v = 0
let cal_fc = 0
let cal_centre_mhz = 0
let cal_fosc = 0
let osc_offset_mhz = 0
let osc_f1_mhz = 0
let osc_f2_mhz = 0
let osc_slope_mhz_v = 0
.include tune.inc

* calibration transient: calen rises at 20 ns; V_ctr 20 mV under the found value, then 20 mV
* over it from 0.84 us. Each clock is read over 5 periods in each half: from 0.76 us, once the
* amplitude loop has settled after its start (at tt it overshoots to 120 mV and dips to 3 mV by
* 0.4 us, where the limiter's edges are not a clock), and from 0.95 us. reltol 1e-3 for this run
* alone: the clock edges set the step, and it moved the frequencies by about 10 kHz against
* 1e-4 at tt (doc/notes/calibration.md). The KLU solver for this run alone: with the sparse
* solver it stopped at ff_hot and 0 C ("timestep too small"); the operating points before and
* after stay with the sparse solver, which finds the filter's state where KLU fell back to a
* transient operating point and found another
let cal_va = tune_v - 0.02
let cal_vb = tune_v + 0.02
alter @vctl[pwl] = [ 0 $&cal_va 0.84u $&cal_va 0.85u $&cal_vb ]
alter @vcals[pwl] = [ 0 0 20n 0 20.1n $&vdd_v ]
option reltol=1e-3 klu
tran 100p 1.04u 0 100p
option reltol=1e-4 sparse
meas tran r1a0 when v(r1clk)=$&cal_half rise=1 td=0.76u
meas tran r1a1 when v(r1clk)=$&cal_half rise=6 td=0.76u
meas tran r2a0 when v(r2clk)=$&cal_half rise=1 td=0.76u
meas tran r2a1 when v(r2clk)=$&cal_half rise=6 td=0.76u
meas tran r1b0 when v(r1clk)=$&cal_half rise=1 td=0.95u
meas tran r1b1 when v(r1clk)=$&cal_half rise=6 td=0.95u
meas tran r2b0 when v(r2clk)=$&cal_half rise=1 td=0.95u
meas tran r2b1 when v(r2clk)=$&cal_half rise=6 td=0.95u
let f1a = 5/(r1a1 - r1a0)
let f2a = 5/(r2a1 - r2a0)
let f1b = 5/(r1b1 - r1b0)
let f2b = 5/(r2b1 - r2b0)
let cal_s1 = (f1b - f1a)/(cal_vb - cal_va)
let cal_s2 = (f2b - f2a)/(cal_vb - cal_va)

* oscillation amplitude at every node, peak a side, in the second half
let vd_a1 = v(xdut.xcore.a1p) - v(xdut.xcore.a1n)
let vd_b1 = v(xdut.xcore.b1p) - v(xdut.xcore.b1n)
let vd_a2 = v(outp) - v(outn)
let vd_b2 = v(xdut.xcore.b2p) - v(xdut.xcore.b2n)
meas tran pp_a1 pp vd_a1 from=0.95u to=1.04u
meas tran pp_b1 pp vd_b1 from=0.95u to=1.04u
meas tran pp_a2 pp vd_a2 from=0.95u to=1.04u
meas tran pp_b2 pp vd_b2 from=0.95u to=1.04u
let osc_amp_min_mv = 250*min(min(pp_a1, pp_b1), min(pp_a2, pp_b2))
let osc_amp_max_mv = 250*max(max(pp_a1, pp_b1), max(pp_a2, pp_b2))

* SAR on the two lines, through the DAC's transfer
.include cal_sar.inc

* normal mode at the selected code's V_ctr: centre from the -3 dB edges
alter vctl dc = $&cal_vctr_v
ac lin 121 50meg 110meg
let cal_g = db(v(outp)-v(outn))
let cal_lev = cal_g*0 + vecmax(cal_g) - 3
meas ac cal_fl when cal_g=cal_lev rise=1
meas ac cal_fh when cal_g=cal_lev fall=last
let cal_fc = (cal_fl + cal_fh)/2
let cal_centre_mhz = abs(cal_fc - 80e6)/1e6

* oscillation against the normal-mode centre at the same V_ctr, less the target's offset
let cal_fosc = (f1a + cal_s1*(cal_vctr_v - cal_va) + f2a + cal_s2*(cal_vctr_v - cal_va))/2
let osc_offset_mhz = (cal_fosc - cal_fc - (cal_target/(4*cal_window) - 80e6))/1e6
let osc_f1_mhz = f1a/1e6
let osc_f2_mhz = f2a/1e6
let osc_slope_mhz_v = (cal_s1 + cal_s2)/2e6
print cal_centre_mhz osc_offset_mhz osc_amp_min_mv osc_amp_max_mv cal_code cal_vctr_v osc_f1_mhz osc_f2_mhz osc_slope_mhz_v
.endc
.end
