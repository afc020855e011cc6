* gm_main two-tone IM3 between two resonator nodes
.include ../src/gm_main.sp
.include ../src/cmfb.sp
.include ../src/negres.sp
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

* the resonator's loop closed at DC alone: node b back into the driving cell's input through a
* 1 s low-pass, so that both nodes hold their differential DC as in the filter (open, a sample's
* offset drives node a to a rail) and the loop is open at the tones
eserv sv 0 bp bn 1
rserv sv svf 1meg
cserv svf 0 1
bcmp cmp 0 v = v(vcm) + 0.5*v(svf)
bcmn cmn 0 v = v(vcm) - 0.5*v(svf)

* two tones about vcm into the driving cell behind 500 Ohm a side; their amplitude is set after
* the search
vt1p sp t1p dc 0 ac 0.5 sin(0 15.75m 79meg)
vt2p t1p cmp dc 0 sin(0 15.75m 81meg)
vt1n sn t1n dc 0 ac -0.5 sin(0 -15.75m 79meg)
vt2n t1n cmn dc 0 sin(0 -15.75m 81meg)
rsp sp inp 500
rsn sn inn 500

* node a: the driving cell (gA of a resonator) with the node's capacitors, CMFB, negres, wire
* and a1's 0.5 pF dummy
xga inp inn ap an vctr vbp cmoa vdd 0 gm_main
xcap ap 0 cap_cmim w=40.8u l=40.8u
xcan an 0 cap_cmim w=40.8u l=40.8u
xcma ap an vcm cmoa vbn vdd 0 cmfb
xnra ap an q0 q1 q2 vctr vdd 0 negres
xwap ap 0 cparasitic c=30f
xwan an 0 cparasitic c=30f
xcdp 0 ap 0 0 sg13_lv_nmos w=43u l=1u ng=20
xcdn 0 an 0 0 sg13_lv_nmos w=43u l=1u ng=20

* the cell under test, gB with its inputs crossed, into node b
xdut an ap bp bn vctr vbp cmob vdd 0 gm_main
xcbp bp 0 cap_cmim w=40.8u l=40.8u
xcbn bn 0 cap_cmim w=40.8u l=40.8u
xcmb bp bn vcm cmob vbn vdd 0 cmfb
xnrb bp bn q0 q1 q2 vctr vdd 0 negres
xwbp bp 0 cparasitic c=30f
xwbn bn 0 cparasitic c=30f

* the next cell's input on node b, its outputs held at vcm
xnext bp bn np nn vctr vbp vbp vdd 0 gm_main
enp np0 0 vcm 0 1
vnp np0 np 0
enn nn0 0 vcm 0 1
vnn nn0 nn 0

.control
let vc = 0.60
let code = 3
let pass = 0
let k = 0
let done = 0
let err = 0
let erra = 0
let vca = 0
let slope = 4
let lead = 0
let best = 0
let bestd = 1e9
let c = 0
let b0 = 0
let b1 = 0
let b2 = 0
let amp = 0

* The open loop from the driving cell's input to node b is the resonator's loop gain L. Its
* magnitude is 1 at the resonance, and its phase lead sets the resonator's losses (1/Q is about
* the lead in radians). Centre on |L(80 MHz)| = 1, take the code whose lead is nearest 2.5 deg
* (Q about 23, where the filter's own trim rule lands at tt, ss_cold and ff_hot), centre again.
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
      ac lin 1 80meg 80meg
      let lead = 180/pi*ph((v(bp) - v(bn))/(v(inp) - v(inn)))
      echo "code $&c: loop phase lead $&lead deg"
      if abs(lead - 2.5) < bestd
        let bestd = abs(lead - 2.5)
        let best = c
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
      ac lin 1 80meg 80meg
      let err = ln(mag((v(bp) - v(bn))/(v(inp) - v(inn))))
      echo "centre step $&k: V_ctr $&vc V, ln|L| $&err"
      if abs(err) < 2e-4
        let done = 1
      else
        if k > 0
          if abs(vc - vca) > 1e-5
            let slope = (err - erra)/(vc - vca)
          end
          if slope < 0.5
            let slope = 4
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
echo "search: V_ctr $&vc V, code $&code, ln|L| $&err"

* set each tone to 31.5 mV peak differential at node a
ac lin 3 79meg 81meg
let ga = mag((v(ap) - v(an))/(v(sp) - v(sn)))
let amp = 15.75e-3/ga[0]
alter @vt1p[sin] = [ 0 $&amp 79meg ]
alter @vt1n[sin] = [ 0 -$&amp 79meg ]
let amp = 15.75e-3/ga[2]
alter @vt2p[sin] = [ 0 $&amp 81meg ]
alter @vt2n[sin] = [ 0 -$&amp 81meg ]
let vctr_v = vc
let trim_code = code
print vctr_v trim_code

* the cell's transfer at the tones and products, to take the driving cell's products out of node b
ac lin 4 77meg 83meg
wrdata transfer.txt (v(bp) - v(bn))/(v(ap) - v(an))

* two tones
save v(ap) v(an) v(bp) v(bn)
* trapezoidal at 200 ps reads the same IM3 as gear at 100 ps (doc/notes/time_step.md)
option method=trap
tran 200p 1.5u 0 200p
linearize v(ap) v(an) v(bp) v(bn)
wrdata im3.txt v(bp)-v(bn)
wrdata im3_in.txt v(ap)-v(an)
echo "cell records written"
.endc
.end
