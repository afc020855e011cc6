* HACIF calibration clock limiter, input stage
* sq places it on a1 and a2; sq_load places it alone on b1 and b2, so that all four nodes carry
* one load in both modes

.subckt sq_front inp inn fp fn vbp disable calen vdd vss

* enable inverse
* minimum static inverter
xicn disable calen vss vss sg13_lv_nmos w=0.3u l=0.13u
xicp disable calen vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* reference
* PMOS unit as a diode: its gate is vbp for every tail
xmpr vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* rppd 120 um, about 61 kOhm: 10 uA at tt, 7 uA at ss_cold and 13 uA at ff_hot. It is the loads'
* own type, so their drop follows vdd - VSG and not the resistor corner.
xrr vbp rr vss rppd w=0.5u l=120u
* reference switch, a few mV at 10 uA
xmsr rr calen vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* vbp to vdd when off: every tail is cut
xmpo vbp calen vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* one PMOS unit into the NMOS diode
xmpn vbn vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* NMOS unit as a diode: its gate is vbn for the follower sinks
xmnd vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1
* vbn to vss when off
xmno vbn disable vss vss sg13_lv_nmos w=0.3u l=0.13u

* source followers
* The node sees only these gates. A follower bootstraps its own Cgs, so the load stays small,
* and it shields the node from the gain stages. 4 um2 keeps the pair's Vt mismatch at 2.8 mV.
xmfp vdd inp fp vss sg13_lv_nmos w=8u l=0.5u ng=2
xmfn vdd inn fn vss sg13_lv_nmos w=8u l=0.5u ng=2
* one NMOS unit each, 10 uA
xmkp fp vbn vss vss sg13_lv_nmos w=2u l=1u ng=1
xmkn fn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1
* follower sources to vdd when off: no current, and the stage 1 gates sit at vdd
xmop fp calen vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmon fn calen vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* input trim capacitors
* Source and drain on disable: the channel is inverted when on and depleted when off. The off
* followers load the node 2.6 fF more than the on ones; 1.8 um x 0.22 um brings the difference
* within 0.35 fF at every corner.
xmcp disable inp disable vss sg13_lv_nmos w=1.8u l=0.22u ng=1
xmcn disable inn disable vss sg13_lv_nmos w=1.8u l=0.22u ng=1

.ends sq_front
