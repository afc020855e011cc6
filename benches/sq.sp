* HACIF sq clock limiter
.include ../src/sq.sp
.include ../src/bias.sp

* supplies and the node common mode from the bias block
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 50u
xbias ibias vbp vbn vref vddb 0 bias
ecm cm 0 vref 0 1

* differential tone behind 1 kOhm a side into the 3.6 pF node (amp is the source's peak a side)
.param amp=0 freq=130meg
vsp sp cm dc 0 ac 0.5 sin(0 {amp} {freq})
vsn sn cm dc 0 ac 0.5 180 sin(0 {-amp} {freq})
rsp sp inp 1k
rsn sn inn 1k
cnp inp 0 3.6p
cnn inn 0 3.6p

* block with ammeters at its inputs and the logic load on its output
vmp inp inpd 0
vmn inn innd 0
ven calen 0 {vdd}
xdut inpd innd out calen vdd 0 sq
cout out 0 20f

.control
* declare figures and working values before the first analysis, so they outlive its plot
let duty_pct = 0
let edges_err = 0
let idd_on_ma = 0
let idd_off_ua = 0
let cin_ff = 0
let cin_off_ff = 0
let cin_delta_ff = 0
let vsup = 0
let vth = 0
let vcm = 0
let f0 = 100e6
let settle = 40e-9
let cnode = 3.6e-12
let rsrc = 1e3

* list the tone cases (node peak a side, frequency, periods counted)
let anode = vector(3)
let fcase = vector(3)
let nper = vector(3)
let anode[0] = 15e-3
let fcase[0] = 130e6
let nper[0] = 26
let anode[1] = 35e-3
let fcase[1] = 130e6
let nper[1] = 20
let anode[2] = 15e-3
let fcase[2] = 60e6
let nper[2] = 20
let fk = 0
let fk_mhz = 0
let nk = 0
let ak = 0
let wrc = 0
let tbeg = 0
let tend = 0
let tstop = 0
let count = 0
let falls = 0
let err = 0
let node_mv = 0
let n = 0
let k = 0

* measure the input capacitance per side at 100 MHz, on and off
echo "sq: input capacitance at 100 MHz"
op
let vsup = v(vdd)
let vth = 0.5*vsup
let vcm = v(cm)
ac lin 1 100meg 100meg
let cin_ff = imag(i(vmp)/v(inpd))/(2*pi*f0)*1e15
alter ven dc = 0
op
let idd_off_ua = -i(vdd)*1e6
ac lin 1 100meg 100meg
let cin_off_ff = imag(i(vmp)/v(inpd))/(2*pi*f0)*1e15
let cin_delta_ff = cin_ff - cin_off_ff
alter ven dc = $&vsup
echo "sq: cin on $&cin_ff fF, off $&cin_off_ff fF, off current $&idd_off_ua uA"

while k < 3
  * set the source amplitude that leaves the wanted peak on the node and the block's load
  let fk = fcase[k]
  let fk_mhz = fk/1e6
  let nk = nper[k]
  let wrc = 2*pi*fk*rsrc*(cnode + cin_ff*1e-15)
  let ak = anode[k]*sqrt(1 + wrc^2)
  alterparam amp = $&ak
  alterparam freq = $&fk
  reset
  alter ven dc = $&vsup

  * settle for whole periods, then count
  let tbeg = ceil(settle*fk)/fk
  let tend = tbeg + nk/fk
  let tstop = tend + 2/fk
  tran 100p $&tstop 0 100p

  * count rising edges of out in the window against the tone's periods
  let hi = v(out) gt vth
  let n = length(hi)
  let up = hi[1,n-1]*(1 - hi[0,n-2])
  let tw = time[1,n-1]
  let inside = (tw gt tbeg)*(tw le tend)
  let count = floor(mean(up*inside)*length(up) + 0.5)
  let err = abs(count - nk)
  if err > edges_err
    let edges_err = err
  end
  let down = (1 - hi[1,n-1])*hi[0,n-2]
  let falls = floor(mean(down*inside)*length(down) + 0.5)
  let node_mv = vecmax((v(inpd) - vcm)*(time gt tbeg)*(time le tend))*1e3
  echo "sq: $&node_mv mV peak a side at $&fk_mhz MHz, $&count rising and $&falls falling edges in $&nk periods"

  * take duty and supply current at 15 mV and 130 MHz as trapezoid sums over the window
  if k = 0
    let dt = (time[1,n-1] - time[0,n-2])*inside
    let high = 0.5*(v(out)[1,n-1] + v(out)[0,n-2])/vsup
    let isup = -0.5*(i(vdd)[1,n-1] + i(vdd)[0,n-2])
    let duty_pct = 100*mean(high*dt)/mean(dt)
    let idd_on_ma = 1e3*mean(isup*dt)/mean(dt)
  end
  let k = k + 1
end

print duty_pct edges_err idd_on_ma idd_off_ua cin_ff cin_delta_ff
.endc
.end
