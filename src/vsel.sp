* HACIF vsel: the V_ctr selector of the self-tuning (doc/notes/calibration.md)
*
* Two CMOS transmission gates onto the filter's V_ctr net: from the vctr pin while manual is high,
* from the DAC's output while it is low. V_ctr spans 0.36 to 1.03 V at supplies of 1.08 to 1.32 V,
* so the NMOS carries the low end and the PMOS the high end; near the top at 1.08 V the NMOS has
* under 0.1 V of gate drive and the PMOS alone conducts. The net draws only the filter's gate
* current (0.41 uA at ss_cold), and the on-resistance is at most 4.7 kOhm (ss at 1.08 V and 0 C,
* V_ctr 0.55 V, where both devices are weak; 0.1 to 0.5 kOhm at tt and ff): 1.9 mV at most, which
* the calibration reads with the DAC's own drop, and under 10 % of the DAC's 23 to 47 kOhm. The
* off gate leaks 0.1 to 60 pA with 40 mV across it. Short channels keep the gates' load on V_ctr
* near 0.1 pF, against the net's 1.3 pF.
*
* Ports: manual at 0 / vdd from the pin's logic level; pin: the vctr pin; dac: vdac's out;
* vctr: the filter's V_ctr net. Every net stays driven in both modes: pin by the pin's source,
* dac by vdac, vctr by the gate that is on.

.subckt vsel manual pin dac vctr vdd vss

* inverse of manual, a minimum inverter: it drives four gates of about 10 fF
xni mb manual vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpi mb manual vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* pin gate, on with manual high: NMOS 10 um and PMOS 20 um in five fingers each, the width that
* keeps the weak middle of the range under 5 kOhm at ss_cold
xnp vctr manual pin vss sg13_lv_nmos w=10u l=0.13u ng=5
xpp vctr mb pin vdd sg13_lv_pmos w=20u l=0.13u ng=5

* DAC gate, on with manual low: the same sizes
xnd vctr mb dac vss sg13_lv_nmos w=10u l=0.13u ng=5
xpd vctr manual dac vdd sg13_lv_pmos w=20u l=0.13u ng=5

.ends vsel
