* HACIF V_ctr DAC alone into the V_ctr net's capacitance
* Every code by operating points (the ten bit sources altered, op each time), then one transient
* through the worst steps (full scale both ways and the mid-scale carry); settling is from the
* bits' edge to the last time the output is outside 0.5 LSB of its final value
.include ../src/vdac.sp

vdd vdd 0 {vdd}

* bits: a 0/1 source each, scaled to vdd, behind 1 kOhm, 100 ps edges. Transient codes: 0, then
* 1023 at t1, 0 at t2, 511 at t3, 512 at t4, 511 at t5, each held 5 us. The operating points
* alter the DC values only.
.param tr=100p t1=0.2u t2=5.2u t3=10.2u t4=15.2u t5=20.2u tend=25.2u
vs0 s0 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} 1 {t2} 1 {t2+tr} 0 {t3} 0 {t3+tr} 1 {t4} 1 {t4+tr} 0 {t5} 0 {t5+tr} 1)
vs1 s1 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} 1 {t2} 1 {t2+tr} 0 {t3} 0 {t3+tr} 1 {t4} 1 {t4+tr} 0 {t5} 0 {t5+tr} 1)
vs2 s2 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} 1 {t2} 1 {t2+tr} 0 {t3} 0 {t3+tr} 1 {t4} 1 {t4+tr} 0 {t5} 0 {t5+tr} 1)
vs3 s3 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} 1 {t2} 1 {t2+tr} 0 {t3} 0 {t3+tr} 1 {t4} 1 {t4+tr} 0 {t5} 0 {t5+tr} 1)
vs4 s4 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} 1 {t2} 1 {t2+tr} 0 {t3} 0 {t3+tr} 1 {t4} 1 {t4+tr} 0 {t5} 0 {t5+tr} 1)
vs5 s5 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} 1 {t2} 1 {t2+tr} 0 {t3} 0 {t3+tr} 1 {t4} 1 {t4+tr} 0 {t5} 0 {t5+tr} 1)
vs6 s6 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} 1 {t2} 1 {t2+tr} 0 {t3} 0 {t3+tr} 1 {t4} 1 {t4+tr} 0 {t5} 0 {t5+tr} 1)
vs7 s7 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} 1 {t2} 1 {t2+tr} 0 {t3} 0 {t3+tr} 1 {t4} 1 {t4+tr} 0 {t5} 0 {t5+tr} 1)
vs8 s8 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} 1 {t2} 1 {t2+tr} 0 {t3} 0 {t3+tr} 1 {t4} 1 {t4+tr} 0 {t5} 0 {t5+tr} 1)
vs9 s9 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} 1 {t2} 1 {t2+tr} 0 {t3} 0 {t3+tr} 0 {t4} 0 {t4+tr} 1 {t5} 1 {t5+tr} 0)
bd0 e0 0 v = v(vdd)*v(s0)
bd1 e1 0 v = v(vdd)*v(s1)
bd2 e2 0 v = v(vdd)*v(s2)
bd3 e3 0 v = v(vdd)*v(s3)
bd4 e4 0 v = v(vdd)*v(s4)
bd5 e5 0 v = v(vdd)*v(s5)
bd6 e6 0 v = v(vdd)*v(s6)
bd7 e7 0 v = v(vdd)*v(s7)
bd8 e8 0 v = v(vdd)*v(s8)
bd9 e9 0 v = v(vdd)*v(s9)
rd0 e0 d0 1k
rd1 e1 d1 1k
rd2 e2 d2 1k
rd3 e3 d3 1k
rd4 e4 d4 1k
rd5 e5 d5 1k
rd6 e6 d6 1k
rd7 e7 d7 1k
rd8 e8 d8 1k
rd9 e9 d9 1k

* the V_ctr net: 1.355 pF measured on hacif at tt, V_ctr 0.70 V (1 to 10 MHz), plus 30 %
cload out 0 1.77p

xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 out vdd 0 vdac

.control
* the configuration's tolerances (reltol 1e-4) hold: reltol 1e-8 with a 0.5 ns step gave the
* same figures, the DNL to five digits and settle_us within 2 ns (doc/notes/vdac.md)

* every code by operating points
let vo = vector(1024)
let idd = vector(1024)
let code = 0
while code < 1024
  let b0 = code % 2
  let b1 = floor(code/2) % 2
  let b2 = floor(code/4) % 2
  let b3 = floor(code/8) % 2
  let b4 = floor(code/16) % 2
  let b5 = floor(code/32) % 2
  let b6 = floor(code/64) % 2
  let b7 = floor(code/128) % 2
  let b8 = floor(code/256) % 2
  let b9 = floor(code/512) % 2
  alter vs0 dc = $&b0
  alter vs1 dc = $&b1
  alter vs2 dc = $&b2
  alter vs3 dc = $&b3
  alter vs4 dc = $&b4
  alter vs5 dc = $&b5
  alter vs6 dc = $&b6
  alter vs7 dc = $&b7
  alter vs8 dc = $&b8
  alter vs9 dc = $&b9
  op
  let vo[code] = v(out)
  let idd[code] = -i(vdd)
  destroy $curplot
  let code = code + 1
end

let vdac_lo_v = vo[0]
let vdac_hi_v = vo[1023]
let lsb = (vo[1023] - vo[0])/1023
let lsb_mv = lsb*1e3
let st = vo[1,1023] - vo[0,1022]
let dnl_lsb = vecmax(abs(st/lsb - 1))
let step_min_lsb = vecmin(st)/lsb
let idd_ma = vecmax(idd)*1e3

* settling: the bits' sources back to their transient values (all low at time zero), then the
* transient with steps no longer than 2 ns
let zero = 0
alter vs0 dc = $&zero
alter vs1 dc = $&zero
alter vs2 dc = $&zero
alter vs3 dc = $&zero
alter vs4 dc = $&zero
alter vs5 dc = $&zero
alter vs6 dc = $&zero
alter vs7 dc = $&zero
alter vs8 dc = $&zero
alter vs9 dc = $&zero
save out
tran 1n 25.2u 0 2n
let hl = 0.5*lsb
let te = vector(4)
let te[0] = 0.2u
let te[1] = 5.2u
let te[2] = 15.2u
let te[3] = 20.2u
let ts = vector(4)
let k = 0
while k < 4
  let ta = te[k]
  let tb = te[k] + 4.9u
  * final value: the mean over the last 0.1 us before the next edge
  let last = (time gt tb) * (time lt tb + 0.1u)
  let vfin = mean(v(out)*last)/mean(last)
  let outside = (abs(v(out) - vfin) gt hl) * (time gt ta) * (time lt tb + 0.1u)
  let ts[k] = vecmax(time*outside) - ta
  let k = k + 1
end
let settle_us = vecmax(ts)*1e6
let settle_up_us = ts[0]*1e6
let settle_down_us = ts[1]*1e6
let settle_mid_up_us = ts[2]*1e6
let settle_mid_down_us = ts[3]*1e6
echo settle (us) 0-1023 $&settle_up_us 1023-0 $&settle_down_us 511-512 $&settle_mid_up_us 512-511 $&settle_mid_down_us

print vdac_lo_v vdac_hi_v lsb_mv dnl_lsb step_min_lsb settle_us idd_ma

* every code's output and supply current, one row a code: code, v(out), code, idd (for plots)
setplot new
let code = vector(1024)
let vout = const.vo
let isup = const.idd
setscale code
wrdata vdac_codes.txt vout isup
.endc
.end
