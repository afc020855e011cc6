# gm_main layout

`layout/gm_main.py` (gdstk) draws gm_main into `build/gds/gm_main.gds` (`make layout`);
`signoff/gm_main.toml` judges its DRC, LVS and extraction, and `signoff/hacif.toml` simulates
the extracted netlist in every gm_main instance. Plot: `doc/plots/gm_main_layout.png`
(`tools/plot_layout.py`, `make plots`).

## Finger plan
Magic extracts each drawn finger as its own device and the filter simulates that netlist, so
the 1 um fingers of the first cut (214 devices a cell) were redrawn in few wide fingers:

| device | L (um) | main half | replica half (kff = 0.5) |
|---|---|---|---|
| M1 | 0.5 | 2 x 0.6 um | 1 x 0.6 um |
| M3 (V_ctr) | 0.5 | 2 x 7.5 um | 1 x 7.5 um |
| M2 | 0.13 | 2 x 5.5 um | 1 x 5.5 um |
| M7, M9 | 0.13 | 2 x 4.25 um each | 1 x 4.25 um each |
| M8 | 0.13 | 2 x 2.65 um | 1 x 2.65 um |

PMOS: md 1 x 10 um (L 0.25), mop and mon 2 x 5.85 um each (L 0.25), mdo 1 x 14 um (L 0.5),
mcp and mcn 2 x 4 um each (L 0.5). That is 46 devices, and 12 end dummies (gate, source and
drain on vss or vdd) make 58 in the extracted netlist. Two fingers a half is the fewest that
lets both halves interleave ABBA. Each replica device is one finger as wide as a main finger.

### Failure: wider fingers moved the transconductor
With the same total W in 2 fingers a half (M3, M2, M7, M9 2 x 8 um, M8 2 x 2.5 um) gm_dc at tt
gave Gm 2.34 mS (row gm_cell at most 2.1) and G''m -3.27 mS/V^2 against -0.18, and gm_im3 gave
-72.2 dBc (row cell_im3 at most -78). Cause: the kit's NMOS current per um rises with finger
width (L 0.13 um, VGS = VDS = 0.6 V: 18.4, 21.1, 24.5 and 28.8 uA/um at 1, 2, 4 and 8 um; in
triode at 5 um, 1.39 x that of 1 um; L 0.5 um 7 um fingers 1.16 x), and PMOS less (-6 %).
Fix: the NMOS widths scaled back to the same currents (M3 15, M2 11 um), then M1 cut to
1.2 um and M7, M9 to 8.5 um to keep the V_ctr span (Gm(ss, 80 C, 1.00 V) / Gm(ff, 0 C,
0.40 V) 1.46 against 1.47 before) and M8 at 5.3 um re-nulled (G''m -0.11 mS/V^2 at V_ctr
0.70 V, gm_im3 -83.1 dBc at tt). gm_in and gm_cpl keep their 1 um fingers (the body's defaults).

### Failure: the feed-forward replica in narrower fingers
A quarter-size replica in one finger has half the main finger's width and a different current
per um, which also moves with the corner: the mirror ratio that balanced tt left
cm_dm_hi 0.145 at ss_cold and cm_dm_lo 0.168 at ff_hot (row at most 0.15), and no ratio met
both (about 0.155 each). Fix: the replica at half size (kff = 0.5), one finger exactly as wide
as a main finger; diode 10 um, loads 11.7 um (1.17 x, the first cut's 2.34 x for half the
replica), fixed part 7 bias units (14 um) so that the mirrored DC current stays what the CMFB
part expects. gm_dc then gives cm_dm 0.140 (ss_cold, 1.00 V) and 0.141 (ff_hot, 0.40 V), as the
first cut did, and cmfb_loop -2.4, -8.3 and +8.3 mV at tt, ss_cold and ff_hot (first cut -1.6,
-7.1 and +10.5). The cell draws about 0.1 mA more (replica at twice the current): a gm_main half
carries 216 uA at vcm at tt (bias_dc), the replicas about the same together.

### Failure: the extracted cell moved the slow and hot crossing to the V_ctr end
The extracted gm_main puts about 40 fF on each output, 33 fF on each input and 16 fF between
the inputs (mostly the adjacent inp and inn gate buses of each row), about 0.1 pF a node side.
With the node capacitors at 41.4 um the ac bench's slow and hot crossing (ss_cold at 80 C)
centred at V_ctr 0.918 V on the schematic and 0.991 V extracted, 9 mV from the end of the range
(fast and cold: 0.447 V). Fix: node capacitors 40.8 um square (src/resonator.sp): extracted,
0.923 V and 0.439 V, centre errors 0.044 and 0.015 MHz.

## Floorplan
Rows run along x, stacked in y (bottom to top):

| row | devices | order, left to right (A on inp, B on inn, d dummy) |
|---|---|---|
| 1 | M1, M3 (left wing, L 0.5) | d M3rp M1rp M1A M1B M3A M3B M3B M3A M1B M1A M1rn M3rn d |
| 2 | M7, M9 (right wing, L 0.13) | d M9rp M7rp M7A M7B M9A M9B M9B M9A M7B M7A M7rn M9rn d |
| 3 | M8 (right wing) | d M8rp M8A M8B M8B M8A M8rn d |
| 4 | M2 (left wing) | d M2rp M2A M2B M2B M2A M2rn d |
| 5 | mop, mon, md (NWell) | d mop mon md mon mop d |
| 6 | mcp, mcn, mdo (NWell) | d mcp mcn mdo mcn mcp d |

Every main device has its A and B fingers in ABBA order about one vertical centre line, so an
x gradient moves neither half against the other; the V_ctr fingers (M3) and the diode md sit on
that line. The left wing's rows are the outer two and the right wing's the inner two, with one
extra gap (0.68 um above row 3) so that the two wings' row centres average to the same y; a
y gradient then moves both wings alike. Fingers right of the centre are mirrored (source and
drain swapped) so that the row is symmetric too. The replicas sit inside the end dummies.

Each finger is its own active island (source, gate, drain), so every finger sees the same
diffusion ends. Below each row a substrate tap strip (NWell tap strip in the PMOS rows) and one
Metal2 bus for each source or drain net; above it the gate contacts and one Metal2 bus for each
gate net; Metal1 straps join the contacts to their buses. Every net has a Metal3 trunk left of
the rows that joins its buses, and each port (inp inn outp outn vctr vbp vcmfb vdd vss) is
labelled on its trunk. Size 31.7 x 90.1 um, 2855 um^2 (signoff's area figure).

## DRC rules that bit
- CntB.h1 (Metal1 enclosure of ContBar): contacts whose edges were rounded to the 5 nm grid one
  by one came out 0.16 x 0.155 um and were read as bars. Contact centres are now snapped first.
- Cnt.b (contact space 0.18 um): the same rounding moved some contacts of a column 5 nm closer;
  a column's first centre is snapped and the others follow at the exact 0.34 um pitch.
- M3.d (Metal3 area 0.144 um^2): a trunk that joins one bus only was 0.3 x 0.4 um; trunks are
  now at least 0.6 um long.
The rest were met by construction: Metal1 straps 0.21 um wide so that Via1 has its V1.c
enclosure; gate contacts 0.40 um above the island so that the gate pad clears the straps
(M1.b); pSD 0.31 um round the PMOS islands; NWell 0.5 um round the PMOS taps and 1.2 um from
the last substrate tap; poly end caps 0.18 um (Gat.c).

LVS needs the schematic's sizes in plain arithmetic on parameters: a conditional expression
(`nf > 0 ? a : b`) was refused, so gmcell takes each device's width and finger width as
parameters (defaults: the 1 um fingers).

## Extracted against schematic
`signoff sim signoff/hacif.toml BENCH --corner tt` (extracted gm_main in every instance) and the
same with `--schematic`, 2026-12-23, node capacitors 40.8 um; im3 with `--samples 0`. CPU is
the user time of the whole signoff command (/usr/bin/time) on the shared 8-core machine, where
the same run varied by up to 2 x with the load. The extracted runs include Magic's extraction
(a few seconds), which is most of the difference on the short benches; on ac and im3 the
extracted cell (58 devices against the schematic's 30 multi-finger instances) cost 5 to 20 %.

| bench | figure | schematic | extracted | CPU s, schematic | CPU s, extracted |
|---|---|---|---|---|---|
| gm_dc | Gm at V_ctr 0.70 V | 1.820 mS | 1.820 mS | 1.7 | 2.3 |
| gm_im3 | cell IM3, V_ctr 0.60 V | -83.05 dBc | -82.94 dBc | 11.3 | 20.2 |
| ac | gain at 80 MHz | 1.77 dB | 1.49 dB | 168 | 198 |
| ac | centring V_ctr, code, kQ | 0.557 V, 4, 0.978 | 0.576 V, 4, 0.947 | | |
| im3 | IM3 at 50 mVpp a tone | -52.13 dBc | -51.67 dBc | 164 | 171 |

At the other corners, extracted (`--samples 0`): im3 -44.89 dBc at ss_cold and -47.38 dBc at
ff_hot (first cut's CI run: -45.0 dBc at ss_cold, its worst); ac centres, trim reach, res_match,
noise (104.7 nV/rtHz at tt), cmfb (70.5 deg at tt) and startup (2.98 mA at tt, with 41.4 um
node capacitors) met their rows.

The first cut (1 um fingers, schematic, same benches at tt): Gm 1.837 mS, G''m -0.18 mS/V^2,
gm_im3 -81.58 dBc, ac gain 2.44 dB at V_ctr 0.577 V with code 4.
