# Transconductor G''m null

## Wing scan
The wings were sized by a scan of DC sweeps at tt, 27 C, input and output common mode 0.60 V
(scratch scripts, not kept), taking a3/a1 from a fifth-order fit of the differential current
over +-63 mV and IM3 = 20 log(0.75 |a3| A^2 / a1) at A = 31.5 mV. Of the shapes tried, two wing
kinds gave the opposite signs that the cell needs:

| wing | shape | a3/a1 (1/V^2) |
|---|---|---|
| left | M1 and M3 at L 0.5 um under a wide M2 at L 0.13 um | -0.1 to -0.3, more negative as V_ctr rises |
| right | wide, short M7 and M9 under a narrow M8 in moderate inversion | +0.4 |

The first unit (M1 1 um, M3 2 um, M2 4 um, M7 = M9 4 um at L 0.13 um, M8 1 um) gave a3/a1 of
+0.43, +0.06, -0.01, -0.03, -0.03 at V_ctr 0.40, 0.55, 0.70, 0.85, 1.00 V, with Gm x0.70 to x1.19
of its V_ctr 0.70 V value. gm_main is four such units.

## Failure: one wide finger
A first scan drew each device as a single finger up to 16 um wide. The kit's models then give a
current per micron that depends on the finger width (a PMOS of one 24 um finger carried 140 uA
where eight 3 um fingers carried 239 uA at the same bias), so that scan's sizes were wrong.
Fix: every device is drawn in fingers of about 1 um (PMOS 2 um), and a cell's width scales by
its finger count.

## Failure: feed-forward mirror short of the halves' current
With the feed-forward mirror at 1.8 x its diode, the common-mode over differential
transconductance was 0.20 to 0.23, over the plan's 0.15, because the diode sits 0.1 V lower in
drain voltage than the outputs. Fix: the mirror is 2.0 x its diode (0.10, 0.14 and 0.16 at V_ctr
0.40, 0.70 and 1.00 V in gm_dc at tt), and half a bias unit into the diode moves the mirror's DC
current below the halves' current so that the CMFB part can close the balance over the whole
V_ctr range.

## Tuning range
The first unit tuned x0.70 to x1.19 at tt and could not centre the slow and hot crossing. The
left wing now has M1 at 2 units and M3 at 16 (per s = 1, in 1 um fingers), and M8 at 5 units
takes the null back (gm_im3 at tt: -88.1 dBc at V_ctr 0.70 V in the scan); the attempts are in
doc/notes/tuning_range.md.

## Failure: the tones' common-mode beat set the filter's IM3
The cell alone gave -92.6 dBc at the node swing (gm_im3, tt), yet the filter gave -41.9 dBc
(im3, tt). The square term of each pseudo-differential half puts a common-mode current at
2 f1, f1 + f2 and 2 f2 into its output node; the next cell's gm follows its input common mode,
so those 160 MHz lines mix with the tones into the IM3 bins. With the feed-forward mirror at
L 0.5 um its pole sat near 400 MHz, and its lag at 160 MHz left 0.16 mV of 160 MHz common mode
on a node (gm_im3 record at tt), whatever the mirror ratio. Fix: the mirror at L 0.25 um (pole
near 1 GHz) halved that line to 0.075 mV, and the filter's IM3 at tt moved to -50.4 dBc.

## Failure: wider fingers moved the null
Drawing gm_main in two fingers a device and half (doc/notes/layout.md) with the same total
widths took G''m at V_ctr 0.70 V from -0.18 to -3.27 mS/V^2 and the cell's IM3 from -81.6 to
-72.2 dBc (gm_im3, tt), because the kit's NMOS current per um rises with finger width. Fix:
widths scaled back to the same currents and M8 re-nulled at 5.3 um (-83.1 dBc at tt).
