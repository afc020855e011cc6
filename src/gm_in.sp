* HACIF gm_in: the input transconductor, gin = 2.52 J
.include gmcell.sp

* calen high moves both rails to vcm (calibration); the devices, and so the capacitance on a1, stay
.subckt gm_in inp inn outp outn vctr vbp vcmfb vcm vdd vss calen
x1 inp inn outp outn vctr vbp vcmfb vdd vss vhead vfoot gmcell s=0.168

* rail switches
* foot 20 um at L 0.13 um, about 25 Ohm at ss_cold: the cell's 0.12 mA lifts its sources by
* 3 mV; the foot carries the halves' common-mode current only, so Gm moves by that lift alone
xsf vfoot calenb vss vss sg13_lv_nmos w=20u l=0.13u ng=10
* head 40 um: about the same drop from vdd for the PMOS loads
xsh vhead calen vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20

* rails to vcm in calibration
* as in gm_cpl: no device has a drain-source voltage, so the cell carries no current and no Gm
* 1 um pairs, as in gm_cpl: leakage only
xvfn vfoot calen vcm vss sg13_lv_nmos w=1u l=0.13u
xvfp vfoot calenb vcm vdd sg13_lv_pmos w=1u l=0.13u
xvhn vhead calen vcm vss sg13_lv_nmos w=1u l=0.13u
xvhp vhead calenb vcm vdd sg13_lv_pmos w=1u l=0.13u

* enable inverter
xin calenb calen vss vss sg13_lv_nmos w=0.3u l=0.13u
xip calenb calen vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends gm_in
