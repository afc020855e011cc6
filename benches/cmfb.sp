* HACIF common-mode loops by Tian's method
.include ../src/hacif.sp

* supply and pins
vdd vdd 0 {vdd}
.include pins.inc

* mixer stand-in, quiet
vsrc sp sn dc 0 ac 1
esrc sn 0 sp 0 -1
rsp sp inp 500
rsn sn inn 500

* filter with each node's CMFB output and control apart: a1, b1, a2, b2
xdut inp inn outp outn vctr ibias q0 q1 q2 calen r1clk r2clk cmo1 cmc1 cmo2 cmc2 cmo3 cmc3 cmo4 cmc4 vdd 0 hacif_core

* operating-point guide: filter nodes at vcm, away from the gyrators' common-mode latch, bias and
* CMFB control nets near their working values, with the supply fits of benches/nodeset.inc
.param ns_d={vdd-1.2}
.param ns_cm={0.575-0.54*ns_d}
.param ns_cmc={0.591+2.475*ns_d+3.61*ns_d*ns_d}
.nodeset v(xdut.a1p)={ns_cm} v(xdut.a1n)={ns_cm} v(xdut.b1p)={ns_cm} v(xdut.b1n)={ns_cm}
.nodeset v(outp)={ns_cm} v(outn)={ns_cm} v(xdut.b2p)={ns_cm} v(xdut.b2n)={ns_cm}
.nodeset v(xdut.vcm)={ns_cm} v(xdut.vbp)={vdd-0.610+0.41*ns_d} v(xdut.vbn)={0.419-0.46*ns_d}
.nodeset v(cmc1)={ns_cmc} v(cmc2)={ns_cmc} v(cmc3)={ns_cmc} v(cmc4)={ns_cmc}

* probes: series source from output to control, current injected on the control side
vp1 cmo1 cmc1 dc 0 ac 0
ip1 0 cmc1 dc 0 ac 0
vp2 cmo2 cmc2 dc 0 ac 0
ip2 0 cmc2 dc 0 ac 0
vp3 cmo3 cmc3 dc 0 ac 0
ip3 0 cmc3 dc 0 ac 0
vp4 cmo4 cmc4 dc 0 ac 0
ip4 0 cmc4 dc 0 ac 0

* common-mode current steps into one node pair at a time, 1 ns edge at 10 ns (amplitude set below)
is1p 0 xdut.a1p dc 0 pulse(0 0 10n 1n 1n 1 2)
is1n 0 xdut.a1n dc 0 pulse(0 0 10n 1n 1n 1 2)
is2p 0 xdut.b1p dc 0 pulse(0 0 10n 1n 1n 1 2)
is2n 0 xdut.b1n dc 0 pulse(0 0 10n 1n 1n 1 2)
is3p 0 outp dc 0 pulse(0 0 10n 1n 1n 1 2)
is3n 0 outn dc 0 pulse(0 0 10n 1n 1n 1 2)
is4p 0 xdut.b2p dc 0 pulse(0 0 10n 1n 1n 1 2)
is4n 0 xdut.b2n dc 0 pulse(0 0 10n 1n 1n 1 2)

.control
let pm_deg = 360
let pm_loop = 0
let vcv = 0
let t0_db = 0
let pm_v = 0
let k_v = 0
let os_pct = 0
let cm_overshoot_pct = 0
set state_a1p = xdut.a1p
set state_a1n = xdut.a1n
set state_b1p = xdut.b1p
set state_b1n = xdut.b1n
set state_b2p = xdut.b2p
set state_b2n = xdut.b2n
set state_vcm = xdut.vcm
.include tune.inc

* every node at V_ctr 0.40, 0.70 and 1.00 V, the code kept
foreach vc 040 070 100
  let vcv = $vc/100
  alter vctl dc = $&vcv
  let pm_v = 360
  foreach k 1 2 3 4
    alter vp$k acmag = 1
    alter ip$k acmag = 0
    ac dec 20 100k 10g
    let tv = -v(cmo$k)/v(cmc$k)
    set pv = $curplot
    alter vp$k acmag = 0
    alter ip$k acmag = 1
    ac dec 20 100k 10g
    alter ip$k acmag = 0
    let ti = -i(vp$k)/(1 + i(vp$k))
    let tvv = {$pv}.tv
    let t = (tvv*ti - 1)/(tvv + ti + 2)
    let tm = mag(t)
    let tp = 180/pi*cph(t)
    * a loop whose gain never falls through 1 (latched node, dead amplifier) has no margin:
    * ph starts at -180 deg, so a failed measure leaves 0
    let ph = -180
    meas ac ugf when tm=1 fall=1
    meas ac ph find tp when tm=1 fall=1
    let pm_loop = 180 + ph
    let t0_db = db(t[0])
    echo "pm_n{$k}_v{$vc} = $&pm_loop"
    echo "t0_db_n{$k}_v{$vc} = $&t0_db"
    if pm_loop < pm_deg
      let pm_deg = pm_loop
    end
    if pm_loop < pm_v
      let pm_v = pm_loop
      let k_v = $k
    end
  end

  * closed loop: 4 uA a side into the node of least margin. The CMFB output carries the loop's
  * returned current, whose step response is T/(1+T); the node voltage itself follows
  * Z/(1+T), which has no overshoot to compare (doc/notes/cmfb.md)
  alter @is{$&k_v}p[pulse] = [ 0 4u 10n 1n 1n 1 2 ]
  alter @is{$&k_v}n[pulse] = [ 0 4u 10n 1n 1n 1 2 ]
  tran 0.5n 200n 0 0.5n
  alter @is{$&k_v}p[pulse] = [ 0 0 10n 1n 1n 1 2 ]
  alter @is{$&k_v}n[pulse] = [ 0 0 10n 1n 1n 1 2 ]
  let cmo = v(cmo{$&k_v})
  meas tran s_pre find cmo at=9n
  meas tran s_fin avg cmo from=180n to=200n
  meas tran s_max max cmo from=10n to=200n
  * a loop that does not answer the step (under 1 mV at the CMFB output) counts as 1000 %
  let os_pct = 1000
  if s_fin - s_pre > 1e-3
    let os_pct = 100*(s_max - s_fin)/(s_fin - s_pre)
  end
  echo "os_n{$&k_v}_v{$vc} = $&os_pct"
  if os_pct > cm_overshoot_pct
    let cm_overshoot_pct = os_pct
  end
end
print pm_deg
print cm_overshoot_pct
.endc
.end
