* HACIF negative conductance (Q trim)
.include gmcell.sp

* Two crossed gmhalf copies make the negative conductance, so it is as linear as the cells and
* follows V_ctr as they do. A cascode splitter after each half sends 1:2:4 fingers of its
* current to its own side (crossed, negative) or to the other side (straight, positive), so the
* DC current per side never changes with code. A replica half at the node common mode feeds the
* PMOS return. Sizes and scans: doc/notes/negres.md.
.subckt negres p n q0 q1 q2 vctr vdd vss
* sh: each crossed half is two gmhalf of sh, the replica one: 0.047 sets -167 uS at code 7 at tt
* and V_ctr 0.70 V, so that the hot corners centre the trim at code 6 and not past code 7
* nf: 33 fixed of 40 splitter fingers sets G0/G7 = 0.57
.param sh=0.047 wc=1u lc=1u nf=33 nr=20

* common-mode tap
* 2 x 0.24 MOhm: 4 uS of differential load, no DC current
xr1 p x vss rhigh w=0.5u l=80u
xr2 x n vss rhigh w=0.5u l=80u

* crossed halves
* half on n sinks from p: two copies of the replica, about 15 uA and 0.13 mS
xhp1 n p yp vctr vss vss hp1a hp1b gmhalf s={sh}
xhp2 n p yp vctr vss vss hp2a hp2b gmhalf s={sh}
xhn1 p n yn vctr vss vss hn1a hn1b gmhalf s={sh}
xhn2 p n yn vctr vss vss hn2a hn2b gmhalf s={sh}

* fixed splitter fingers
* 1 um at L 1 um, gate on the tap: about 0.4 uA a finger, weak inversion, low gds
xcfp p x yp vss sg13_lv_nmos w={nf*wc} l={lc} ng={nf}
xcfn n x yn vss sg13_lv_nmos w={nf*wc} l={lc} ng={nf}
* bit 0, one finger each way
xc0p p c0 yp vss sg13_lv_nmos w={wc} l={lc} ng=1
xc0n n c0 yn vss sg13_lv_nmos w={wc} l={lc} ng=1
xs0p n s0 yp vss sg13_lv_nmos w={wc} l={lc} ng=1
xs0n p s0 yn vss sg13_lv_nmos w={wc} l={lc} ng=1
* bit 1, two fingers each way
xc1p p c1 yp vss sg13_lv_nmos w={2*wc} l={lc} ng=2
xc1n n c1 yn vss sg13_lv_nmos w={2*wc} l={lc} ng=2
xs1p n s1 yp vss sg13_lv_nmos w={2*wc} l={lc} ng=2
xs1n p s1 yn vss sg13_lv_nmos w={2*wc} l={lc} ng=2
* bit 2, four fingers each way
xc2p p c2 yp vss sg13_lv_nmos w={4*wc} l={lc} ng=4
xc2n n c2 yn vss sg13_lv_nmos w={4*wc} l={lc} ng=4
xs2p n s2 yp vss sg13_lv_nmos w={4*wc} l={lc} ng=4
xs2n p s2 yn vss sg13_lv_nmos w={4*wc} l={lc} ng=4

* replica and return
* replica half at the tap, one copy: about 7.5 uA
xhr x x yr vctr vss vss hra hrb gmhalf s={sh}
* replica cascode: 20 fingers, the splitter's current density
xcr dr x yr vss sg13_lv_nmos w={nr*wc} l={lc} ng={nr}
* return diode: 2 fingers of 1 um at L 1 um
xmd dr dr vdd vdd sg13_lv_pmos w=2u l=1u ng=2
* returns: 4 fingers each, twice the diode, one half current per side
xmp p dr vdd vdd sg13_lv_pmos w=4u l=1u ng=4
xmn n dr vdd vdd sg13_lv_pmos w=4u l=1u ng=4

* bit inverters
* minimum logic inverters, static
xi0n b0 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi0p b0 q0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi1n b1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p b1 q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi2n b2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p b2 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* splitter gate drivers
* inverters supplied from the tap: a gate sits at x (on) or vss (off)
* c: crossed gates, on for q = 1
xd0cn c0 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd0cp c0 b0 x x sg13_lv_pmos w=0.6u l=0.13u
xd1cn c1 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1cp c1 b1 x x sg13_lv_pmos w=0.6u l=0.13u
xd2cn c2 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2cp c2 b2 x x sg13_lv_pmos w=0.6u l=0.13u
* s: straight gates, on for q = 0
xd0sn s0 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd0sp s0 q0 x x sg13_lv_pmos w=0.6u l=0.13u
xd1sn s1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1sp s1 q1 x x sg13_lv_pmos w=0.6u l=0.13u
xd2sn s2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2sp s2 q2 x x sg13_lv_pmos w=0.6u l=0.13u
.ends negres
