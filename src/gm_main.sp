* HACIF gm_main: full size, four in the filter
.include gmcell.sp

* Drawn (layout/gm_main.py, doc/notes/layout.md): two fingers a device in each half, one in each
* replica device. The kit's NMOS current per um rises with finger width (5.5 um fingers about
* 1.4 x 1 um fingers at L 0.13 um), so the NMOS widths are the 1 um-finger ones scaled back to
* the same currents and re-nulled: M1 1.2, M3 15, M2 11, M7 = M9 8.5, M8 5.3 um (gm_dc,
* gm_im3 at tt and the V_ctr span at the crossings). The replica is half size so that its
* fingers equal the main ones at every corner; the mirror is then 1.17 x (loads 11.7 um over a
* 10 um diode) and the fixed part 7 bias units, which keep cm_dm and the CMFB's share as they were
.subckt gm_main inp inn outp outn vctr vbp vcmfb vdd vss
x1 inp inn outp outn vctr vbp vcmfb vdd vss vdd vss ff hp1 hp2 hn1 hn2 rp1 rp2 rn1 rn2 gmcell s=1
+ w1=1.2u f1=0.6u w3=15u f3=7.5u w2=11u f2=5.5u w7=8.5u f7=4.25u w8=5.3u f8=2.65u
+ kff=0.5 wd=10u fd=10u wo=11.7u fo=5.85u nu=7 fu=14u fc=4u
.ends gm_main
