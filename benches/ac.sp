* HACIF AC response after centring and trim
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
.include tune.inc

* response over 40 to 120 MHz
ac lin 321 40meg 120meg
let g = db(v(outp)-v(outn))
wrdata ac_response.txt g
meas ac gain_db find g at=80meg
meas ac g60 find g at=60meg
meas ac g100 find g at=100meg
meas ac gmax_band max g from=78meg to=82meg
meas ac gmin_band min g from=78meg to=82meg
let fc_err_mhz = tune_err/1e6
let ripple_db = gmax_band - gmin_band
let rej60_db = gain_db - g60
let rej100_db = gain_db - g100
let vctr_v = tune_v
let trim_code = tune_code

.include kq.inc
print fc_err_mhz gain_db ripple_db rej60_db rej100_db vctr_v trim_code shape kq
.endc
.end
