* HACIF bias: unit gate voltages and the common-mode reference
.include gmcell.sp

* ibias: 50 uA into the pin, sunk by an NMOS diode
* vbn:   gate of an NMOS unit (w=2u l=1u) at 10 uA
* vbp:   gate of a PMOS unit (w=2u l=0.5u) at 10 uA
* vcm:   gate voltage at which a gm_main half carries about 0.2 mA at V_ctr 0.70 V
* Purely mirrored from ibias: no self-biased loop. About 0.115 mA from vdd with the 50 uA.
.subckt bias ibias vbp vbn vcm vdd vss

* input diode
* five NMOS units in one device: 10 uA per finger at 50 uA, so its gate is vbn
xmn0 ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=5
* vbn feed
* no DC current flows: 2 kOhm of rppd only joins vbn to the diode gate
xrbn ibias vbn vss rppd w=1u l=8u

* PMOS reference
* two NMOS units on vbn: 20 uA into the PMOS diode
xmn1 vbp ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
* two PMOS units as a diode at 20 uA: its gate is vbp (VSG about 0.60 V, gm/ID 7.7)
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
* vbp decoupling
* holds VSG of the 25 loads against supply steps; 1 pF
xcp vbp vdd cap_cmim w=26u l=26u

* common-mode reference
* 4.3 PMOS units on vbp: 43 uA into the replica sets vcm at 0.575 V at tt, 0.634 V at ss_cold
* and 0.504 V at ff_hot (bias_dc); 10 % more current raises vcm about 9 mV
xmp2 vcm vbp vdd vdd sg13_lv_pmos w=8.6u l=0.5u ng=5
* quarter-size transconductor half in 1 um fingers, every terminal on vcm (M1 one 0.5 um finger,
* M8 one 1.25 um finger); the drawn gm_main half, in wider fingers and resized to the same
* current (src/gm_main.sp), carries 216 uA at gate voltage vcm and V_ctr 0.70 V at tt (bias_dc)
xrep vcm vcm vcm vcm vss vss rep1 rep2 gmhalf s=0.25
* vcm decoupling
* 1.4 pF to ground against the replica's 2-3 kOhm
xcm vcm vss cap_cmim w=30u l=30u
.ends bias
