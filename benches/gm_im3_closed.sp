* gm_main two-tone IM3 in a closed resonator with its CMFB and negres
.include ../src/resonator.sp
.include ../src/gm_in.sp
.include ../src/gm_cpl.sp
.include ../src/bias.sp

* supply, bias, V_ctr and trim code (both set by the search below)
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl vctr 0 0.60
vqs0 qs0 0 0
vqs1 qs1 0 0
vqs2 qs2 0 0
bq0 q0 0 v = v(vdd)*v(qs0)
bq1 q1 0 v = v(vdd)*v(qs1)
bq2 q2 0 v = v(vdd)*v(qs2)
xbias ibias vbp vbn vcm vdd 0 bias
ecm cmh 0 vcm 0 1

* two tones about vcm into the filter's input cell behind the mixer's 1 kOhm (500 Ohm a side);
* their amplitude is set after the search
vt1p sp t1p dc 0 ac 0.5 sin(0 1m 79meg)
vt2p t1p cmh dc 0 sin(0 1m 81meg)
vt1n sn t1n dc 0 ac -0.5 sin(0 -1m 79meg)
vt2n t1n cmh dc 0 sin(0 -1m 81meg)
rsp sp inp 500
rsn sn inn 500

* resonator 1 of the filter: gm_in and g21 drive node a, g12 reads it, the 0.5 pF dummy and
* wire loads; g21's inputs and g12's outputs held at vcm; calen low on gm_in and gm_cpl (normal
* mode, as every manual-mode bench ties it)
xr1 ap an bp bn cma cma cmb cmb vctr vbp vbn vcm q0 q1 q2 vdd 0 resonator
xgin inp inn ap an vctr vbp cma vcm vdd 0 0 gm_in
xg21 cmh cmh ap an vctr vbp cma vcm vdd 0 0 gm_cpl
xg12 ap an h12p h12n vctr vbp vbp vcm vdd 0 0 gm_cpl
vh12p h12p cmh 0
vh12n h12n cmh 0
xcdp 0 ap 0 0 sg13_lv_nmos w=43u l=1u ng=20
xcdn 0 an 0 0 sg13_lv_nmos w=43u l=1u ng=20
xwap ap 0 cparasitic c=30f
xwan an 0 cparasitic c=30f

* operating-point guide: nodes at vcm, away from the gyrator's common-mode latch (as
* benches/nodeset.inc)
.param ns_d={vdd-1.2}
.param ns_cm={0.575-0.54*ns_d}
.param ns_cmc={0.591+2.475*ns_d+3.61*ns_d*ns_d}
.nodeset v(ap)={ns_cm} v(an)={ns_cm} v(bp)={ns_cm} v(bn)={ns_cm} v(vcm)={ns_cm}
.nodeset v(vbp)={vdd-0.610+0.41*ns_d} v(vbn)={0.419-0.46*ns_d} v(cma)={ns_cmc} v(cmb)={ns_cmc}

.control
let vc = 0.60
let code = 3
let pass = 0
let k = 0
let done = 0
let err = 0
let erra = 0
let vca = 0
let slope = 200e6
let best = 0
let bestd = 1e9
let c = 0
let b0 = 0
let b1 = 0
let b2 = 0
let amp = 0
let fc = 0
let iq = 0
let dph = 0

* The closed resonator from the input to node a: centre its -3 dB edges on 80 MHz with V_ctr,
* take the code whose 1/Q (edge spacing over centre) is nearest 1/15 (the plan's Q_r, at which
* the filter's kQ is 1), centre again. A code past oscillation has the same magnitude but a
* phase that rises through the peak: it is skipped, as is one whose edges are not both found.
while pass < 3
  if pass = 1
    let c = 0
    let bestd = 1e9
    while c < 8
      let b2 = floor(c/4)
      let b1 = floor(c/2) - 2*b2
      let b0 = c - 2*floor(c/2)
      alter vqs0 dc = $&b0
      alter vqs1 dc = $&b1
      alter vqs2 dc = $&b2
      ac lin 601 50meg 110meg
      let h = (v(ap) - v(an))/(v(inp) - v(inn))
      let g = db(h)
      let lev = g*0 + vecmax(g) - 3
      let ph = 180/pi*cph(h)
      let fl = 0
      let fh = 0
      meas ac fl when g=lev rise=1
      meas ac fh when g=lev fall=last
      if fl > 0 and fh > 0
        meas ac pl find ph at=fl
        meas ac pu find ph at=fh
        let iq = (fh - fl)/((fh + fl)/2)
        let dph = pu - pl
        echo "code $&c: 1/Q $&iq, phase across the edges $&dph deg"
        if dph < 0
          if abs(iq - 1/15) < bestd
            let bestd = abs(iq - 1/15)
            let best = c
          end
        end
      end
      let c = c + 1
    end
    let code = best
    let b2 = floor(code/4)
    let b1 = floor(code/2) - 2*b2
    let b0 = code - 2*floor(code/2)
    alter vqs0 dc = $&b0
    alter vqs1 dc = $&b1
    alter vqs2 dc = $&b2
  else
    let k = 0
    let done = 0
    while done = 0
      alter vctl dc = $&vc
      ac lin 601 50meg 110meg
      let g = db((v(ap) - v(an))/(v(inp) - v(inn)))
      let lev = g*0 + vecmax(g) - 3
      meas ac fl when g=lev rise=1
      meas ac fh when g=lev fall=last
      let fc = (fl + fh)/2
      let err = fc - 80e6
      echo "centre step $&k: V_ctr $&vc V, centre $&fc Hz"
      if abs(err) < 0.02e6
        let done = 1
      else
        if k > 0
          if abs(vc - vca) > 1e-5
            let slope = (err - erra)/(vc - vca)
          end
          if slope < 20e6
            let slope = 200e6
          end
        end
        let vca = vc
        let erra = err
        let vc = vc - err/slope
        if vc < 0.40
          let vc = 0.40
        end
        if vc > 1.00
          let vc = 1.00
        end
        let k = k + 1
        if k > 9
          let done = 1
        end
      end
    end
  end
  let pass = pass + 1
end
alter vctl dc = $&vc
let vctr_v = vc
let trim_code = code
print vctr_v trim_code

* the resonator's response about its centre, for Q and the in-phase sum at the products
ac lin 401 70meg 90meg
wrdata res_ac.txt (v(ap) - v(an))/(v(inp) - v(inn))

* set each tone to 31.5 mV peak differential at node a
ac lin 3 79meg 81meg
let ga = mag((v(ap) - v(an))/(v(sp) - v(sn)))
let amp = 15.75e-3/ga[0]
alter @vt1p[sin] = [ 0 $&amp 79meg ]
alter @vt1n[sin] = [ 0 -$&amp 79meg ]
let amp = 15.75e-3/ga[2]
alter @vt2p[sin] = [ 0 $&amp 81meg ]
alter @vt2n[sin] = [ 0 -$&amp 81meg ]

* two tones: 0.5 us settling and a 1 us window at 200 ps at most a step (doc/notes/time_step.md)
save v(ap) v(an) v(bp) v(bn)
tran 200p 1.5u 0 200p
linearize v(ap) v(an) v(bp) v(bn)
wrdata im3_a.txt v(ap)-v(an)
wrdata im3_b.txt v(bp)-v(bn)
wrdata cm_a.txt (v(ap)+v(an))/2
wrdata cm_b.txt (v(bp)+v(bn))/2
echo "resonator records written"
.endc
.end
