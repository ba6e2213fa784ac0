#!/usr/bin/env python3
# ============================================================================
# plot_blocks.py   block diagram of the thermometer
# ============================================================================

import argparse
import sys
from pathlib import Path

from matplotlib.patches import FancyBboxPatch

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_runs import DOC, PlotError, new_figure, run_main, save  # noqa: E402

PROGRAM = "plot_blocks"
PICTURE = "block_diagram.png"

WIDTH   = 14.2
HEIGHT  = 9.0

# ----------------------------------------------------------------------------
# Blocks: left, bottom, width, height, title, detail
# ----------------------------------------------------------------------------

BLOCKS = [
    (0.0, 6.0, 2.6, 1.6, "PTAT cores 1 to 3", "ptat_core at hotspots\nown VSS, own filter"),
    (0.0, 3.7, 2.6, 1.6, "PTAT core 0",       "ptat_core, channel 0\nsubthreshold MOS\n50 pF VTEMP filter"),
    (0.0, 1.0, 2.6, 1.6, "ramp generator",    "ramp_gen\nPMOS mirror from IREF\n16.3 pF MIM on GND_SEL"),
    (3.6, 3.7, 1.9, 3.9, "sense mux",         "sense_mux\nT-switch a\nchannel, guard\n\nground-sense\nswitches"),
    (6.3, 2.4, 1.9, 1.6, "comparator",        "comparator\ntwo stage\nPMOS input"),
    (9.1, 1.6, 2.4, 4.0, "control logic",     "thermometer_ctrl\nreset phase\nsynchroniser\ncounter\nchannel, sleep\nand wake"),
]

# ----------------------------------------------------------------------------
# Wires: points, label, label position, arrow at the end
# ----------------------------------------------------------------------------

WIRES = [
    ([(2.6, 7.1), (3.6, 7.1)],                               "VTEMP1-3",   (2.65, 7.2),  True),
    ([(2.6, 6.4), (3.6, 6.4)],                               "VSNS1-3",    (2.65, 6.5),  True),
    ([(2.6, 4.5), (3.6, 4.5)],                               "VTEMP",      (2.7, 4.6),   True),
    ([(3.1, 4.5), (3.1, 3.3)],                               "VTEMP pin",  (3.15, 3.35), True),
    ([(5.5, 5.0), (5.9, 5.0), (5.9, 3.6), (6.3, 3.6)],       "VTEMP_SEL",  (5.55, 5.1),  True),
    ([(4.55, 3.7), (4.55, 2.0), (2.6, 2.0)],                 "GND_SEL",    (3.0, 2.1),   True),
    ([(2.6, 1.6), (5.9, 1.6), (5.9, 2.8), (6.3, 2.8)],       "RAMP",       (3.0, 1.25),  True),
    ([(2.6, 1.2), (7.25, 1.2), (7.25, 2.4)],                 "VBP",        (6.2, 0.85),  True),
    ([(8.2, 3.2), (9.1, 3.2)],                               "CMP",        (8.3, 3.3),   True),
    ([(9.1, 1.9), (8.7, 1.9), (8.7, 0.45), (1.3, 0.45), (1.3, 1.0)],
                                                             "RAMP_RST, RAMP_FAST", (1.5, 0.05), True),
    ([(-0.9, 1.8), (0.0, 1.8)],                              "IREF",       (-0.9, 1.9),  False),
    ([(9.1, 5.3), (8.7, 5.3), (8.7, 8.1), (1.3, 8.1), (1.3, 7.6)], "PD1-3, START1-3", (1.45, 8.2), True),
    ([(8.7, 5.3), (6.0, 5.3), (6.0, 5.9), (5.5, 5.9)],       "SEL",        (6.1, 5.45),  True),
    ([(8.7, 5.0), (7.25, 5.0), (7.25, 4.0)],                 "AWAKE",      (7.35, 4.65), True),
    ([(9.1, 5.45), (8.95, 5.45), (8.95, 8.45), (-0.5, 8.45), (-0.5, 4.5), (0.0, 4.5)],
                                                             "PD0, START0", (-0.45, 8.55), True),
    ([(10.3, 7.3), (10.3, 5.6)],                             "CLK, RST_N, ENABLE,\nRANGE, CH, PD", (10.45, 6.8), True),
    ([(11.5, 3.6), (12.0, 3.6)],                             "",           (12.0, 3.6),  True),
]

OUTPUTS = "CODE[9:0]\nCODE_CH[1:0]\nVALID\nOVERFLOW\nUNDERFLOW"


def draw_block(axes, left, bottom, width, height, title, detail):
    axes.add_patch(FancyBboxPatch((left, bottom), width, height, boxstyle="round,pad=0.03",
                                  facecolor="#eef3f8", edgecolor="#34495e", linewidth=1.0))
    middle = left + width / 2
    axes.text(middle, bottom + height - 0.25, title, ha="center", va="top", fontsize=8,
              fontweight="bold")
    axes.text(middle, bottom + height - 0.7, detail, ha="center", va="top", fontsize=6.5,
              linespacing=1.3)


def draw_wire(axes, points, label, place, arrow):
    xs, ys = zip(*points)
    axes.plot(xs, ys, color="#34495e", linewidth=0.9)
    if arrow:
        (x1, y1), (x2, y2) = points[-2], points[-1]
        axes.annotate("", xy=(x2, y2), xytext=(x1 + 0.8 * (x2 - x1), y1 + 0.8 * (y2 - y1)),
                      arrowprops={"arrowstyle": "-|>", "color": "#34495e", "linewidth": 0.9})
    axes.text(*place, label, fontsize=6.5, family="monospace")


def plot(output):
    figure, axes = new_figure(size=(7.2, 4.3))
    axes.set_xlim(-1.0, WIDTH)
    axes.set_ylim(-0.1, HEIGHT)
    axes.set_aspect("equal")
    axes.axis("off")

    for left, bottom, width, height, title, detail in BLOCKS:
        draw_block(axes, left, bottom, width, height, title, detail)
    for points, label, place, arrow in WIRES:
        draw_wire(axes, points, label, place, arrow)

    axes.text(12.1, 3.6, OUTPUTS, fontsize=6.5, family="monospace", va="center", linespacing=1.4)
    axes.text(11.6, 1.3, "VDD, VSS: analog blocks\nVDDD, VSSD: logic", fontsize=6.5, va="top")
    figure.tight_layout(pad=0.2)
    save(figure, output, PROGRAM)


def main():
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Draws the block diagram.")
    parser.add_argument("--pictures", default=str(DOC), help="folder for the picture (default: doc/)")
    arguments = parser.parse_args()
    if not Path(arguments.pictures).is_dir():
        raise PlotError(f"the folder {arguments.pictures} is missing")
    plot(Path(arguments.pictures) / PICTURE)


if __name__ == "__main__":
    sys.exit(run_main(PROGRAM, main))
