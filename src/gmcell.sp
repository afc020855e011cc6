* HACIF transconductor body

* Sizes at s = 1 come from the wing scan at tt, vcm 0.60 V, and the tuning-range scan at the
* temperature crossings (doc/notes/gm_null.md, doc/notes/tuning_range.md). Widths scale with s;
* each device is w at s = 1 in fingers of f (s w / f fingers, at least one), so the defaults
* below are the 1 um fingers of gm_in and gm_cpl. The drawn gm_main passes its own widths and
* fingers (src/gm_main.sp): the kit's current per um rises with finger width. The size comments
* and figures below are for these defaults, as run in the first cut's gm_main; gm_main's own
* sizes and figures are in src/gm_main.sp and doc/notes/layout.md.

* vs, vfoot: NMOS source rail; vhead: PMOS source rail. Bodies stay on vss and vdd, so the
* gated cells (gm_in, gm_cpl) can move both rails to vcm; gm_main ties them to vss and vdd
* n1, n2 (a wing's inner net), ff and the halves' inner nets hp1 to rn2 are ports only so that
* the gated cells can hold them at vcm when cut (every device off, nothing else drives them);
* gm_main and the always-on copies in bias and negres leave them internal

* left wing: self-cascode, triode M1 under saturated M2, with M3 on V_ctr beside M1
.subckt wing_l in out vctr vs vss n1 s=1 w1=2u f1=1u w3=16u f3=1u w2=16u f2=1u
* M1 in triode, its drain at about 30 mV (gm_dc operating point, V_ctr 0.70 V, all corners);
* L 0.5 um; 2 units, so that M3 holds most of the bottom conductance
xm1 n1 in vs vss sg13_lv_nmos w={max(0.15u,s*w1)} l=0.5u ng={max(1,floor(s*w1/f1+0.5))}
* M3 at 8 x M1: Gm at V_ctr 1.00 V is 1.88 mS at the slow and hot crossing, where M3 at 2 x M1
* gave 1.67 mS and could not centre it; x0.55 to x1.17 of the V_ctr 0.70 V Gm at tt
xm3 n1 vctr vs vss sg13_lv_nmos w={max(0.15u,s*w3)} l=0.5u ng={max(1,floor(s*w3/f3+0.5))}
* M2 at 16 x 1 um, L 0.13 um: about 1.0 mS at 0.15 mA for s = 1; its degeneration compresses
xm2 out in n1 vss sg13_lv_nmos w={max(0.15u,s*w2)} l=0.13u ng={max(1,floor(s*w2/f2+0.5))}
.ends wing_l

* right wing: triode M7 under saturated M8, with M9 beside M7 on the opposite input
.subckt wing_r in inx out vs vss n2 s=1 w7=16u f7=1u w8=5u f8=1u
* M7 and M9 wide and short, so M8's source stays near ground; M7 + M9 hold the bottom
* conductance constant to first order
xm7 n2 in vs vss sg13_lv_nmos w={max(0.15u,s*w7)} l=0.13u ng={max(1,floor(s*w7/f7+0.5))}
xm9 n2 inx vs vss sg13_lv_nmos w={max(0.15u,s*w7)} l=0.13u ng={max(1,floor(s*w7/f7+0.5))}
* M8 in moderate inversion expands, which cancels the left wing, so M8 sets the null: with M1 at
* 3 and M3 at 16 units, M8 at 3, 4 and 5 units gave -74.8, -80.8 and -94.1 dBc at the node swing
* (gm_im3, tt, V_ctr 0.70 V); with M1 at 2 units, 5 units gives -88.1 dBc there
xm8 out in n2 vss sg13_lv_nmos w={max(0.15u,s*w8)} l=0.13u ng={max(1,floor(s*w8/f8+0.5))}
.ends wing_r

* one pseudo-differential half: the two wings in parallel on one input and one output
.subckt gmhalf in inx out vctr vs vss n1 n2 s=1 w1=2u f1=1u w3=16u f3=1u w2=16u f2=1u w7=16u f7=1u w8=5u f8=1u
xl in out vctr vs vss n1 wing_l s={s} w1={w1} f1={f1} w3={w3} f3={f3} w2={w2} f2={f2}
xr in inx out vs vss n2 wing_r s={s} w7={w7} f7={f7} w8={w8} f8={f8}
.ends gmhalf

* the transconductor: both halves, common-mode feed-forward and the PMOS loads
* kff: replica size; wd, fd: replica diode; wo, fo: feed-forward loads; nu: bias units of the
* fixed part; fu, fc: fingers of the fixed and CMFB parts
.subckt gmcell inp inn outp outn vctr vbp vcmfb vdd vss vhead vfoot ff hp1 hp2 hn1 hn2 rp1 rp2 rn1 rn2 s=1
+ w1=2u f1=1u w3=16u f3=1u w2=16u f2=1u w7=16u f7=1u w8=5u f8=1u
+ kff=0.25 wd=5u fd=1u wo=11.7u fo=1.17u nu=3 fu=2u fc=2u
.param wu={max(0.15u,s*2u)}

* halves: the half on inp sinks from outn, so i(outp) - i(outn) rises with v(inp) - v(inn)
xhp inp inn outn vctr vfoot vss hp1 hp2 gmhalf s={s} w1={w1} f1={f1} w3={w3} f3={f3} w2={w2} f2={f2} w7={w7} f7={f7} w8={w8} f8={f8}
xhn inn inp outp vctr vfoot vss hn1 hn2 gmhalf s={s} w1={w1} f1={f1} w3={w3} f3={f3} w2={w2} f2={f2} w7={w7} f7={f7} w8={w8} f8={f8}

* feed-forward replica at kff, one half on each input so that the square term is copied too
xrp inp inn ff vctr vfoot vss rp1 rp2 gmhalf s={s*kff} w1={w1} f1={f1} w3={w3} f3={f3} w2={w2} f2={f2} w7={w7} f7={f7} w8={w8} f8={f8}
xrn inn inp ff vctr vfoot vss rn1 rn2 gmhalf s={s*kff} w1={w1} f1={f1} w3={w3} f3={f3} w2={w2} f2={f2} w7={w7} f7={f7} w8={w8} f8={f8}

* replica diode: 5 um at L 0.25 um carries 2 kff of the half current, about 0.1 mA at s = 1
* L 0.25 um puts the mirror pole near 1 GHz: at L 0.5 um its lag at 160 MHz left twice the
* common-mode beat of the tones on the node (doc/notes/gm_null.md)
xmd ff ff vhead vdd sg13_lv_pmos w={max(0.15u,s*wd)} l=0.25u ng={max(1,floor(s*wd/fd+0.5))}
* feed-forward loads: 2.34 x the diode; the diode's drain voltage follows vdd and the outputs'
* stays at vcm, so the residual common-mode transconductance is largest at ss_cold, V_ctr 1.00 V
* (0.139) and ff_hot, V_ctr 0.40 V (0.140); 2.3 x left 0.154 at ss_cold, 2.4 x 0.169 at ff_hot
xmop outp ff vhead vdd sg13_lv_pmos w={max(0.15u,s*wo)} l=0.25u ng={max(1,floor(s*wo/fo+0.5))}
xmon outn ff vhead vdd sg13_lv_pmos w={max(0.15u,s*wo)} l=0.25u ng={max(1,floor(s*wo/fo+0.5))}
* fixed part: three bias units (2 um at L 0.5 um, 10 uA each at vbp) into the diode lower both
* mirror outputs by 66 uA at s = 1, so the mirror stays under the halves' current over V_ctr and
* corners (the diode's drain voltage follows vdd, the outputs' stays at vcm)
xmdo ff vbp vhead vdd sg13_lv_pmos w={nu*wu} l=0.5u ng={max(1,floor(s*nu*2u/fu+0.5))}
* CMFB part: four bias units on vcmfb, 40 uA when vcmfb equals vbp; they supply 23 to 90 uA over
* V_ctr 0.40 to 1.00 V and the corners
xmcp outp vcmfb vhead vdd sg13_lv_pmos w={4*wu} l=0.5u ng={max(1,floor(s*8u/fc+0.5))}
xmcn outn vcmfb vhead vdd sg13_lv_pmos w={4*wu} l=0.5u ng={max(1,floor(s*8u/fc+0.5))}
.ends gmcell
