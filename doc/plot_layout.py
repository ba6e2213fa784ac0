# ============================================================================
# plot_layout.py   picture of the drawn PTAT core
# ============================================================================

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

LAYOUT = "build/layout/ptat_core.gds"
PICTURE = "doc/ptat_core_layout.png"

# ----------------------------------------------------------------------------
# Layers drawn, bottom first: (layer, datatype), colour, opacity, name
# ----------------------------------------------------------------------------

LAYERS = [
    ((31, 0),  "#c8e6c9", 0.6, "NWell"),
    ((1, 0),   "#2e7d32", 0.8, "Activ"),
    ((128, 0), "#ff8f00", 0.8, "poly resistor"),
    ((5, 0),   "#d32f2f", 0.8, "GatPoly"),
    ((8, 0),   "#1565c0", 0.35, "Metal1"),
    ((10, 0),  "#6a1b9a", 0.6, "Metal2"),
    ((30, 0),  "#00838f", 0.6, "Metal3"),
    ((50, 0),  "#5d4037", 0.6, "Metal4"),
    ((36, 0),  "#9e9e9e", 0.12, "MIM plates"),
]


def main():
    library = gdstk.read_gds(LAYOUT)
    top = library.top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(6.2, 7.0), dpi=110)
    for key, colour, alpha, name in LAYERS:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    (x1, y1), (x2, y2) = top.bounding_box()
    axes.set_xlim(x1 - 2, x2 + 2)
    axes.set_ylim(y1 - 2, y2 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("ptat_core, %.1f x %.1f um" % (x2 - x1, y2 - y1))
    axes.legend(loc="upper right", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(PICTURE)
    print("wrote", PICTURE)


if __name__ == "__main__":
    sys.exit(main())
