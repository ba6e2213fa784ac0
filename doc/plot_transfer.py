#!/usr/bin/env python3
# ============================================================================
# plot_transfer.py   datasheet plots of code against temperature
# ============================================================================

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                 # noqa: E402
import numpy as np                              # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
RUNS    = ROOT / "build" / "signoff" / "thermometer" / "spec"
CORNERS = ("slow", "tt", "fast")
STYLE   = {"slow": "v-", "tt": "o-", "fast": "^-"}

CODE_LINE = re.compile(r"^code_(m?)(\d+)c = (\d+)$", re.M)

# ----------------------------------------------------------------------------
# Nominal transfer
# ----------------------------------------------------------------------------

VTEMP_HOT = 0.480                               # V at 125 C
RAMP_FULL = 0.620                               # V at full count


def nominal_code(temperature, full_count):
    return full_count * VTEMP_HOT * (temperature + 273.15) / 398.15 / RAMP_FULL


# ----------------------------------------------------------------------------
# Codes from the last signoff run
# ----------------------------------------------------------------------------

def sweep_codes(bench, corner):
    log = RUNS / bench / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"plot_transfer: {log} is missing; run make test first")
    points = sorted((-int(value) if minus else int(value), int(code))
                    for minus, value, code in CODE_LINE.findall(log.read_text()))
    if len(points) < 2:
        raise SystemExit(f"plot_transfer: {log} holds no codes")
    return np.array(points, dtype=float).T


def plot(bench, full_count, title, output):
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    line = np.linspace(-40, 125, 50)
    axes.plot(line, nominal_code(line, full_count), "k:", label="nominal transfer")

    for corner in CORNERS:
        temperatures, codes = sweep_codes(bench, corner)
        axes.plot(temperatures, codes, STYLE[corner], markersize=4, label=corner)

    axes.set_xlabel("die temperature (C)")
    axes.set_ylabel("code")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / output)
    plt.close(figure)


def main():
    plot("fine_span", 1024, "Fine range, whole circuit, PTAT core extracted", "fine_transfer.png")
    plot("fast_sweep", 256, "Fast range, whole circuit, PTAT core extracted", "fast_transfer.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
