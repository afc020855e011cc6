* HACIF calibration oscillator

* A cross-coupled pair sustains the resonator's oscillation. Its tail is set by an integrator
* that compares a peak detector on p and n with a reference device on the node's common mode.
* The reference is 27 fingers against 2 x 12 detector fingers, so the detector balances at about
* 25 mV peak a side. Sizes and results: doc/notes/calosc.md.
.subckt calosc p n calen vdd vss

* enable inverter
* minimum logic inverter, static
xin calb calen vss vss sg13_lv_nmos w=0.3u l=0.13u
xip calb calen vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* bias current
* switch: 2 um drops a few mV and cuts the bias and the detector supply u when off
xsw u calb vdd vdd sg13_lv_pmos w=2u l=0.13u
* rhigh 0.5 x 62 um, about 0.2 MOhm: about 4.5 uA at tt (3 uA at ss_cold, 8 uA at ff_hot)
xrb u nb vss rhigh w=0.5u l=62u
* diode: two NMOS fingers of 1 um at L 1 um, the unit of every mirror on nb
xmb nb nb vss vss sg13_lv_nmos w=2u l=1u ng=2
* holds nb at vss when off, so no mirror leaks
xbo nb calb vss vss sg13_lv_nmos w=0.3u l=0.13u

* common-mode tap
* 2 x 0.26 MOhm: under 2 uS of differential load, on and off alike
xr1 p x vss rhigh w=0.5u l=80u
xr2 x n vss rhigh w=0.5u l=80u

* peak detector and reference
* sink: the diode's copy, shared by the detector and the reference
xms s nb vss vss sg13_lv_nmos w=2u l=1u ng=2
* 150 fF keeps the second harmonic off s, so the detector rectifies the full swing
xcs s vss cap_cmim w=10u l=10u
* Pull s to vdd when off. A floating s left the detector channels inverted, which added 17 fF
* of differential capacitance off that is not there on.
xsu s calen vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* detector: 12 fingers of 0.5 um at L 0.25 um a side, weak inversion at about 0.1 uA a finger;
* small gates keep the capacitance on the node low
xdp dd p s vss sg13_lv_nmos w=6u l=0.25u ng=12
xdn dd n s vss sg13_lv_nmos w=6u l=0.25u ng=12
* reference: 27 fingers, 1.125 x the detector's width; this ratio sets the amplitude
xdr r x s vss sg13_lv_nmos w=13.5u l=0.25u ng=27
* PMOS diodes: 2 um at L 2 um, equal, so that the detector and the reference see the same drain
xpd dd dd u vdd sg13_lv_pmos w=2u l=2u ng=1
xpr r r u vdd sg13_lv_pmos w=2u l=2u ng=1
* Tie dd and r to the tap x when off, where the diodes above leave them to leakage. At the
* node's common mode the detector's drain overlap loads the node as before; held at vdd it
* took 0.2 fF a side off.
xdx dd calb x vss sg13_lv_nmos w=0.3u l=0.13u
xrx r calb x vss sg13_lv_nmos w=0.3u l=0.13u

* current comparison at c
* The detector current is mirrored into c and the reference current out of it. The integrator
* holds c near one gate voltage, so the mirrors' drain voltages do not move with the tail.
* All four at 2 um by L 2 um, like the diodes
xpc c dd u vdd sg13_lv_pmos w=2u l=2u ng=1
xpo e r u vdd sg13_lv_pmos w=2u l=2u ng=1
xne e e vss vss sg13_lv_nmos w=2u l=2u ng=1
xnc c e vss vss sg13_lv_nmos w=2u l=2u ng=1
* holds e at vss when off: the diode xne alone carries no current there
xeo e calb vss vss sg13_lv_nmos w=0.3u l=0.13u
* holds c at vss when off
xco c calb vss vss sg13_lv_nmos w=0.3u l=0.13u
* 14 fF from calb: a small negative charge into c at turn-on against the mirrors' start
* transient. At 55 fF c started too low, so the loop acted late and the swing overshot.
xcn calb c cap_cmim w=3u l=3u
* Hold c at vss for about 25 ns after calen rises (0.5 MOhm with 48 fF). The detector and
* the reference settle in that time; without the hold their start transient charged c and
* cut the tail before the oscillation had grown. A longer hold let the swing overshoot to
* 150 mV at ff_hot.
xrd calb cd vss rhigh w=0.5u l=150u
xcd cd vss cap_cmim w=5.7u l=5.7u
xcr c cd vss vss sg13_lv_nmos w=0.3u l=0.13u

* integrator
* load: the reference current, so that c sits at the gate voltage of e. Its source is on vdd,
* not u: from u it passed current from the held h into the bias resistor when off (0.6 uA)
xph h r vdd vdd sg13_lv_pmos w=2u l=2u ng=1
* input: the size of the diode on e
xg h c vss vss sg13_lv_nmos w=2u l=2u ng=1
* rhigh 0.5 x 200 um, about 0.65 MOhm, in series with 71 fF: the zero damps the amplitude loop.
* The loop rang with 0.33 or 1.3 MOhm, and 144 fF settled slowly.
xrz h z vss rhigh w=0.5u l=200u
xcc z c cap_cmim w=6.9u l=6.9u
* Hold h at vdd when off, so the tail is at its most as soon as the bias is up. Otherwise the
* tail came up about 0.1 us late at ss_cold, after the start kick had died away.
xhu h calen vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* level shift
* follower: c works near 0.3 V, which is too low to drive the tail directly
xf vdd h ct vss sg13_lv_nmos w=1u l=0.5u ng=1
* sink: half the diode
xfs ct nb vss vss sg13_lv_nmos w=1u l=1u ng=1
* Pull ct to vdd when off, not to vss: the follower's gate h sits at vdd then, and ct low would
* draw its full current. Left alone, ct only crept up to vdd - Vt through the follower.
xtu ct calen vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* cross-coupled pair and tail
* pair: 8 um at L 0.25 um, moderate inversion at the largest tail, so G follows the tail
xm1 p n cs vss sg13_lv_nmos w=8u l=0.25u ng=4
xm2 n p cs vss sg13_lv_nmos w=8u l=0.25u ng=4
* control device: wide, so that it only switches when h is high
xmt cs ct m vss sg13_lv_nmos w=16u l=0.5u ng=8
* limit: six times the diode, about 27 uA at tt, for a start-up margin above 1.5 at code 0
xml m nb vss vss sg13_lv_nmos w=12u l=1u ng=6
* Tie m, and cs through xmt, to the tap x when off. The pair's gates, drains and source then sit
* at the node's common mode, so it stays off; cs pulled to vss would turn it on.
xmx m calb x vss sg13_lv_nmos w=0.3u l=0.13u

* PMOS return from a quarter replica of the tail
* the node's CMFB takes up the replica's error, a few uA at most
xtr dq ct mq vss sg13_lv_nmos w=4u l=0.5u ng=2
xlr mq nb vss vss sg13_lv_nmos w=3u l=1u ng=1
* diode and returns 1:2 each, L 1 um for a low drain conductance on the node
xpq dq dq vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xqp p dq vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xqn n dq vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* dq and mq to vdd when off: the returns are cut hard, and xtr, whose gate ct is at vdd, has no
* drain-source voltage. Left alone, both rested on the diode's and xtr's leakage.
xqu dq calen vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmu mq calen vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* start kick
* 14 fF from calb into p: about 5 mV on p at calen's edge; the same capacitance from n to vss
xck calb p cap_cmim w=3u l=3u
xcm n vss cap_cmim w=3u l=3u
.ends calosc
