* HACIF start-up body: search, then one transient from a dead supply
* The deck sets the supply and any forcing, .param tone_on (start of the check tone), and
* .csparam tstart and tstop (the window that ends 1 us after the last event), tone (differential
* peak of the 80 MHz check tone), tstep (largest time step), tmid (a first check 1 us after an
* earlier event, 0 for none; a deck with tmid forces the output node until 1 us before each
* check) and vforce (V_ctr held there after the search instead of the found value, 0 for none).
.include ../src/hacif.sp
.include pins.inc

* mixer stand-in, quiet unless the deck asks for the check tone
vsrc sp sn dc 0 ac 1 sin(0 {tone} 80meg {tone_on})
esrc sn 0 sp 0 -1
rsp sp inp 500
rsn sn inn 500

* filter
xdut inp inn outp outn vctr ibias q0 q1 q2 calen r1clk r2clk vdd 0 hacif
.include nodeset.inc

.control
save v(sp) v(sn) v(outp) v(outn) v(xdut.xcore.a1p) v(xdut.xcore.a1n) v(xdut.xcore.b1p) v(xdut.xcore.b1n) v(xdut.xcore.b2p) v(xdut.xcore.b2n) v(xdut.xcore.vcm) v(ibias) v(vctr) i(vdd)
* figures over the checks, made before any analysis so that they live across the runs
let cm_err_mv = 0
let gain80_db = 100
let gain_err_db = 0
let gain_ac_db = 0
let forced_mv = 1e4
let tchk = 0
.include tune.inc

* V_ctr held at the deck's value: there the operating point found by stepping can be the
* common-mode latch (a DC solution too), so the reference is not an AC run but the transient's
* own tone gain before the first forcing (measure/latch_gain.py, on the record written below);
* otherwise the reference is the small-signal gain at 80 MHz
if vforce > 0
  alter vctl dc = $&vforce
  echo "V_ctr held at $&vforce V"
else
  ac lin 1 80meg 80meg
  let gain_ac_db = db(v(outp) - v(outn))
  print gain_ac_db
end

* power up at the found V_ctr and code; idle current and node common mode 1 us after each event
* trapezoidal: no numerical damping of the 80 MHz response, so the latch decks' 800 ps keeps the
* check tone's gain within 0.09 dB of 400 ps (doc/notes/time_step.md)
option method=trap
tran $&tstep $&tstop 0 $&tstep uic
let vo = v(outp) - v(outn)
let vi = v(sp) - v(sn)
if tmid > 0
  let tchk = tmid
  .include check.inc
end
let tchk = tstop
.include check.inc
meas tran idd_avg avg i(vdd) from=$&tstart to=$&tstop
let idd_ma = -idd_avg*1e3
meas tran ibias_pin_v find v(ibias) at=1.5u
meas tran vctr_pin_v find v(vctr) at=1.5u
print cm_err_mv idd_ma
if tmid > 0
  print forced_mv
end
* with V_ctr held, the post script projects the record on the check tone
if tone > 0
  if vforce > 0
    linearize v(outp) v(outn) v(sp) v(sn)
    wrdata latch_out.txt v(outp)-v(outn)
    wrdata latch_in.txt v(sp)-v(sn)
  else
    print gain_err_db gain80_db
  end
end
.endc
.end
