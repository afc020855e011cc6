* HACIF Q-trim range: kQ at each of the eight codes at the centred V_ctr
.include ../src/hacif.sp

* supply and pins
vdd vdd 0 {vdd}
.include pins.inc

* mixer stand-in: 1 V differential open-circuit behind 1 kOhm, balanced about ground
vsrc sp sn dc 0 ac 1
esrc sn 0 sp 0 -1
rsp sp inp 500
rsn sn inn 500

* filter
xdut inp inn outp outn vctr ibias q0 q1 q2 calen r1clk r2clk vdd 0 hacif
.include nodeset.inc

.control
* kQ and centre gain at each code, made before any analysis so that they live across the runs
let kq_codes = vector(8)
let gain_codes = vector(8)
let code = 0
let code_b0 = 0
let code_b1 = 0
let code_b2 = 0
.include tune.inc

* every code at the found V_ctr, the response over 40 to 120 MHz
while code < 8
  let code_b2 = floor(code/4)
  let code_b1 = floor(code/2) - 2*code_b2
  let code_b0 = code - 2*floor(code/2)
  alter vqs0 dc = $&code_b0
  alter vqs1 dc = $&code_b1
  alter vqs2 dc = $&code_b2
  ac lin 321 40meg 120meg
  let g = db(v(outp)-v(outn))
  meas ac gain_db find g at=80meg
  .include kq.inc
  let kq_codes[code] = kq
  let gain_codes[code] = gain_db
  * record code, kQ and gain for the datasheet
  if code = 0
    echo "$&code $&kq $&gain_db" > trim_codes.txt
  else
    echo "$&code $&kq $&gain_db" >> trim_codes.txt
  end
  let code = code + 1
end
let kq_code0 = kq_codes[0]
let kq_code7 = kq_codes[7]
let kq_step_min = vecmin(kq_codes[1,7] - kq_codes[0,6])
let trim_code = tune_code
print kq_codes gain_codes
print trim_code kq_code0 kq_code7 kq_step_min
.endc
.end
