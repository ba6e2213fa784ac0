#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   picture of the drawn PTAT core
# ============================================================================

import argparse
import sys
from pathlib import Path

import gdstk
from matplotlib.collections import PolyCollection

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_runs import DOC, ROOT, PlotError, footnote, new_figure, path_name, run_main, save  # noqa: E402

PROGRAM = "plot_layout"
LAYOUT  = ROOT / "build" / "layout" / "ptat_core.gds"
TOP     = "ptat_core"
PICTURE = "ptat_core_layout.png"

# ----------------------------------------------------------------------------
# Layers drawn, bottom first: (layer, datatype), colour, opacity, name
# ----------------------------------------------------------------------------

LAYERS = [
    ((31, 0),  "#c8e6c9", 0.6,  "NWell"),
    ((1, 0),   "#2e7d32", 0.8,  "Activ"),
    ((128, 0), "#ff8f00", 0.8,  "poly resistor"),
    ((5, 0),   "#d32f2f", 0.8,  "GatPoly"),
    ((8, 0),   "#1565c0", 0.35, "Metal1"),
    ((10, 0),  "#6a1b9a", 0.6,  "Metal2"),
    ((30, 0),  "#00838f", 0.6,  "Metal3"),
    ((50, 0),  "#5d4037", 0.6,  "Metal4"),
    ((36, 0),  "#9e9e9e", 0.12, "MIM plates"),
]

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------


# shapes of the drawn layers by (layer, datatype), and the top cell's box
def read_layout(path, top=TOP):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing; run make layout first")
    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        raise PlotError(f"{path} is not a readable GDS: {error}") from None

    cells = {cell.name: cell for cell in library.top_level()}
    if top not in cells:
        raise PlotError(f"{path} has no top cell {top}, only {', '.join(sorted(cells)) or 'none'}")
    cell = cells[top]

    drawn  = {key for key, *_ in LAYERS}
    shapes = {}
    for polygon in cell.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key in drawn:
            shapes.setdefault(key, []).append(polygon.points)
    if not shapes:
        raise PlotError(f"{path}: the cell {top} holds none of the drawn layers")
    return shapes, cell.bounding_box()


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def plot(shapes, box, layout, output):
    figure, axes = new_figure(size=(6.2, 7.0))
    for key, colour, alpha, name in LAYERS:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    (x1, y1), (x2, y2) = box
    axes.set_xlim(x1 - 2, x2 + 2)
    axes.set_ylim(y1 - 2, y2 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{TOP}, {x2 - x1:.1f} x {y2 - y1:.1f} um")
    axes.legend(loc="upper right", fontsize=7, framealpha=0.9)
    footnote(figure, f"drawn layout, {path_name(layout)} of make layout")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, output, PROGRAM)


def main():
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Draws the layout of the PTAT core.")
    parser.add_argument("layout", nargs="?", default=str(LAYOUT),
                        help="GDS of the core (default: build/layout/ptat_core.gds)")
    parser.add_argument("--pictures", default=str(DOC), help="folder for the picture (default: doc/)")
    arguments = parser.parse_args()
    if not Path(arguments.pictures).is_dir():
        raise PlotError(f"the folder {arguments.pictures} is missing")

    shapes, box = read_layout(arguments.layout)
    plot(shapes, box, arguments.layout, Path(arguments.pictures) / PICTURE)


if __name__ == "__main__":
    sys.exit(run_main(PROGRAM, main))
