"""Plot gm_main's drawing from its GDS, layer by layer"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Polygon

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_main.gds"
output = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/gm_main_layout.png"

# (layer, datatype): name, colour, opacity; drawn in this order
LAYERS = {
    (31, 0): ("NWell", "#c8b400", 0.15),
    (14, 0): ("pSD", "#e07000", 0.12),
    (1, 0): ("Activ", "#00a000", 0.45),
    (5, 0): ("GatPoly", "#d00000", 0.6),
    (8, 0): ("Metal1", "#0050ff", 0.25),
    (10, 0): ("Metal2", "#a000c0", 0.25),
    (30, 0): ("Metal3", "#00b0c0", 0.35),
}

print(f"plotting {gds} to {output}")
cell = gdstk.read_gds(gds).top_level()[0]
figure, axis = plt.subplots(figsize=(4.2, 8.4))
for key, (name, colour, alpha) in LAYERS.items():
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == key]
    for p in shapes:
        axis.add_patch(Polygon(p.points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
    axis.plot([], [], "s", color=colour, alpha=min(1.0, alpha * 2), label=name)
for label in cell.labels:
    axis.text(label.origin[0], label.origin[1], label.text, fontsize=6, rotation=90,
              ha="center", va="center", color="black")
(x0, y0), (x1, y1) = cell.bounding_box()
axis.set_xlim(x0 - 1, x1 + 1)
axis.set_ylim(y0 - 1, y1 + 1)
axis.set_aspect("equal")
axis.set_xlabel("x (um)")
axis.set_ylabel("y (um)")
axis.set_title(f"gm_main, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
axis.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
figure.tight_layout()
figure.savefig(output, dpi=110)
