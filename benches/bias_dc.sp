* HACIF bias DC operating point
* the bias block fed 50 uA; unit test devices and one gm_main half on its outputs
vddb vddb 0 {vdd}
vdd vdd 0 {vdd}
ib vddb ibias 50u
xb ibias vbp vbn vcm vddb 0 bias

* PMOS unit on vbp into a 0.6 V drain
vpd pd 0 0.6
xpu pd vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* NMOS unit on vbn into a 0.3 V drain
vnd nd 0 0.3
xnu nd vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1

* gm_main half: both inputs on vcm, output held at vcm, V_ctr 0.70 V
vctr vctr 0 0.7
eho hx 0 vcm 0 1
vho hx hout 0
xh vcm vcm hout vctr 0 0 h1 h2 gmhalf s=1 w1=1.2u f1=0.6u w3=15u f3=7.5u w2=11u f2=5.5u w7=8.5u f7=4.25u w8=5.3u f8=2.65u

.control
op
let vcm_v = v(vcm)
let vbp_v = v(vbp)
let vbn_v = v(vbn)
let ip_unit_ua = i(vpd)*1e6
let in_unit_ua = -i(vnd)*1e6
let icell_ua = i(vho)*1e6
let idd_bias_ma = -i(vddb)*1e3
print vcm_v vbp_v vbn_v ip_unit_ua in_unit_ua icell_ua idd_bias_ma
.endc
.end
