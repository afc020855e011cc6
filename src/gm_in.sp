* HACIF gm_in: the input transconductor, gin = 2.52 J
.include gmcell.sp

* calen high moves both rails to vcm (calibration); the devices, and so the capacitance on a1, stay
.subckt gm_in inp inn outp outn vctr vbp vcmfb vcm vdd vss calen
x1 inp inn outp outn vctr vbp vcmfb vdd vss vhead vfoot ff hp1 hp2 hn1 hn2 rp1 rp2 rn1 rn2 gmcell s=0.168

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

* inner nets to vcm in calibration
* With both rails, the inputs and the outputs at vcm, every device of the cut cell is off, and
* nothing else would set the wings' inner nets (hp1 to rn2) or the feed-forward diode's net ff:
* leakage alone put them 57 to 168 mV off vcm (benches/res_cut.sp). ff low would also turn the
* PMOS loads on from vhead. One 0.3 um NMOS a net, gate on calen: it only has to beat leakage
* (about 0.6 V of drive at tt, 0.48 V at ss_cold; nets of a few fF). Off in normal mode, where
* the nets sit near vss (wings) or about vdd - 0.5 V (ff), its gate at vss.
xkff ff calen vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkhp1 hp1 calen vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkhp2 hp2 calen vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkhn1 hn1 calen vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkhn2 hn2 calen vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkrp1 rp1 calen vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkrp2 rp2 calen vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkrn1 rn1 calen vcm vss sg13_lv_nmos w=0.3u l=0.13u
xkrn2 rn2 calen vcm vss sg13_lv_nmos w=0.3u l=0.13u

* enable inverter
xin calenb calen vss vss sg13_lv_nmos w=0.3u l=0.13u
xip calenb calen vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends gm_in
