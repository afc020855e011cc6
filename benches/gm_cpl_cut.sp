* HACIF gm_cpl cut in calibration: transconductance at 80 MHz with calen high and low
.include ../src/gm_cpl.sp
.include ../src/bias.sp
.csparam vdd_v = {vdd}

* supply, bias and V_ctr
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl vctr 0 0.70
xbias ibias vbp vbn vcm vdd 0 bias
ecm cmh 0 vcm 0 1

* calen behind 1 kOhm, low to start
vcals calens 0 0
rcal calens calen 1k

* inputs at vcm with a small differential drive behind 500 Ohm a side
vsp sp cmh dc 0 ac 0.5
vsn sn cmh dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500

* outputs held at vcm; the CMFB gates at vbp, where the node's CMFB balances
vop outp cmh 0
von outn cmh 0
xdut inp inn outp outn vctr vbp vbp vcm vdd 0 calen gm_cpl

.control
* each V_ctr of the range: the cell on, then cut
let vctr_list = vector(3)
let vctr_list[0] = 0.40
let vctr_list[1] = 0.70
let vctr_list[2] = 1.00
let gm_on = vector(3)
let gm_cut = vector(3)
let k = 0
while k < 3
  alter vctl dc = vctr_list[k]
  alter vcals dc = 0
  ac lin 1 80meg 80meg
  let gm_on[k] = mag((i(vop) - i(von))/2/(v(inp) - v(inn)))
  alter vcals dc = $&vdd_v
  ac lin 1 80meg 80meg
  let gm_cut[k] = mag((i(vop) - i(von))/2/(v(inp) - v(inn)))
  let v_now = vctr_list[k]
  let on_now = gm_on[k]
  let cut_now = gm_cut[k]
  echo "V_ctr $&v_now V: on $&on_now S, cut $&cut_now S"
  let k = k + 1
end

* the worst V_ctr
let ratio = 100*gm_cut/gm_on
let cut_ratio_pct = 0
let gm_on_us = 0
let gm_cut_us = 0
let k = 0
while k < 3
  if ratio[k] > cut_ratio_pct
    let cut_ratio_pct = ratio[k]
    let gm_on_us = 1e6*gm_on[k]
    let gm_cut_us = 1e6*gm_cut[k]
  end
  let k = k + 1
end
print cut_ratio_pct gm_on_us gm_cut_us
.endc
.end
