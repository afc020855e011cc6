* HACIF CMFB loop gain at one filter node
* The loop is opened at the vcmo net by Tian's method: a series 0 V source and a shunt AC
* current, two AC runs. The node is loaded as a1 is: gm_main, gm_in and gm_cpl drive it and
* take their CMFB gates from vcmo. The bias block sets vbp, vbn and vcm of the corner.
.include ../src/bias.sp

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 50u
xbias ibias vbp vbn vref vdd 0 bias
ecm cm 0 vref 0 1
vctr vctr 0 0.7

* node cells, inputs at vcm; calen (the last port before the cell name) low: normal mode
xmain cm cm outp outn vctr vbp fb vdd 0 gm_main
xin cm cm outp outn vctr vbp fb vref vdd 0 0 gm_in
xcpl cm cm outn outp vctr vbp fb vref vdd 0 0 gm_cpl

* node capacitance, 3.3 pF a side
xcp outp 0 cap_cmim w=46.8u l=46.8u
xcn outn 0 cap_cmim w=46.8u l=46.8u

* CMFB under test and the loop break at its output
xcm outp outn cm amp vbn vdd 0 cmfb
vinj amp fb dc 0 ac 0
iinj 0 fb dc 0 ac 0

.control
set pmworst = 1000
set ugfworst = 0
set errworst = 0
foreach vc 0.40 0.70 1.00
  alter vctr dc = $vc
  op
  let err = 1000*((v(outp)+v(outn))/2 - v(cm))
  set errv = $&err
  let vfb = v(fb)
  set vfbv = $&vfb

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10k 3g
  set runv = $curplot
  let tv = -v(amp)/v(fb)

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10k 3g
  let ti = -i(vinj)/(i(vinj)+1)

  * combine the two runs
  let tl = ({$runv}.tv*ti - 1)/({$runv}.tv + ti + 2)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let t0 = db(tmag[0])

  * a loop with no gain at DC has no crossover, so its margin counts as zero
  let pm = 0
  let ugfm = 0
  if tmag[0] > 1
    meas ac ugf when tmag=1 fall=1
    meas ac phu find tph at=ugf
    let pm = 180 + phu
    let ugfm = ugf/1e6
  end
  echo "vctr $vc: cm error $errv mV, vcmo $vfbv V, dc loop gain $&t0 dB, ugf $&ugfm MHz, pm $&pm deg"
  if pm < $pmworst
    set pmworst = $&pm
    set ugfworst = $&ugfm
  end
  if abs($errv) > abs($errworst)
    set errworst = $errv
  end
end
echo "pm_deg = $pmworst"
echo "ugf_mhz = $ugfworst"
echo "cm_err_mv = $errworst"
.endc
.end
