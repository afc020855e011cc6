* HACIF gm_cpl: the couplings g12 and g21, J = gm / 15
.include gmcell.sp

* calen high cuts both rails (calibration), so the resonators oscillate apart; the devices,
* and so the capacitance on both nodes, stay
.subckt gm_cpl inp inn outp outn vctr vbp vcmfb vdd vss calen
x1 inp inn outp outn vctr vbp vcmfb vdd vss vhead vfoot gmcell s=0.0667

* rail switches
* foot 10 um and head 20 um: the cell's 0.05 mA drops about 1.5 mV on each
xsf vfoot calenb vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xsh vhead calen vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10

* enable inverter
xin calenb calen vss vss sg13_lv_nmos w=0.3u l=0.13u
xip calenb calen vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends gm_cpl
