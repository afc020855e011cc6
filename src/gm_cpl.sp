* HACIF gm_cpl: the couplings g12 and g21, J = gm / 15
.include gmcell.sp

* calen high moves both rails to vcm (calibration), so the resonators oscillate apart; the
* devices, and so the capacitance on both nodes, stay
.subckt gm_cpl inp inn outp outn vctr vbp vcmfb vcm vdd vss calen
* replica at kff 1 with its diode at 20 um (4 x the default's ratio, the loads as they are), so
* the mirror gives the same output current: at the default kff 0.25 the replica's devices fell
* under the kit's 0.15 um minimum (s kff w1 = 0.03 um) and, drawn at the minimum, carried more
* than their share; the cell then pushed 14 uA of common-mode current into the nodes (ff_hot,
* V_ctr 0.70 V, CMFB gate at 0.94 V), which the resonator's CMFB took back from gm_main, and
* cutting the cell in calibration moved that operating point and each resonance by -0.36 to
* -0.43 MHz at ff_hot against -0.13 at tt (res_cut, doc/notes/cut_cells.md). At kff 1 the cell
* pushes 7.8 uA, and the cut moves each resonance by -0.08 to -0.18 MHz at ff_hot and -0.12 at
* tt (kff 0.5 left -0.09 to -0.19 and -0.09). It costs 14 uA a cell (57 to 71 uA there).
x1 inp inn outp outn vctr vbp vcmfb vdd vss vhead vfoot ff hp1 hp2 hn1 hn2 rp1 rp2 rn1 rn2 gmcell s=0.0667
+ kff=1 wd=20u

* rail switches
* foot 10 um and head 20 um: the cell's 0.05 mA drops about 1.5 mV on each
xsf vfoot calenb vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xsh vhead calen vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10

* rails to vcm in calibration
* Both rails sit at vcm, as do the inputs and outputs, so no device has a drain-source voltage:
* no channel current and no transconductance, and the inner nets settle at vcm. A rail held at
* vss or vdd alone leaves the other half of the cell drawing from the resonator nodes.
* 1 um pairs: they carry only the rail switches' leakage. NMOS and PMOS, since at ss_cold
* neither alone is far above threshold at vcm: the pair at vdd/2 is 7.0 kOhm at tt, 76 kOhm at
* ss_cold and 2.4 kOhm at ff_hot (80 MHz), enough, since the cut cell's y21 (row cpl_cut) is a
* capacitive feed-through of about 0.42 fF, 0.21 to 0.22 uS at every V_ctr and corner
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
.ends gm_cpl
