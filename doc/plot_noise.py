#!/usr/bin/env python3
# ============================================================================
# plot_noise.py   reading-noise spectrum referred to VTEMP, .noise estimate
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))

import noise                                                            # noqa: E402
from plot_runs import (COLOURS, CORNERS, PlotError, figure_of,          # noqa: E402
                       footnote, new_figure, one_source, parse_run, printed_figures,
                       run_folder, run_main, run_name, save)
from spice_run import RunError                                          # noqa: E402

PROGRAM = "plot_noise"
BENCH   = "noise"
PICTURE = "reading_noise.png"

# the bench prints four significant digits
MATCH_TOLERANCE = 0.01

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------


def spectrum(folder, name, columns=1):
    try:
        return noise.read_spectrum(folder / name, columns)
    except RunError as error:
        raise PlotError(f"{folder}: {error}") from None


# V^2/Hz at VTEMP of one reading, with the ramp's noise averaged over the
# time to the crossing as benches/noise.py does
def read_noise(folder):
    folder  = Path(folder)
    log     = folder / "command.log"
    deck    = folder / "noise" / "run.log"
    printed = printed_figures(log)
    spice   = printed_figures(deck)

    reading_c     = figure_of(printed, "reading_noise_c", log)
    gain_v_per_c  = figure_of(printed, "gain_mv_per_c", log) * 1e-3
    vtemp_v       = figure_of(spice, "vtemp_v", deck)
    ramp_current  = abs(figure_of(spice, "ramp_current_a", deck))
    if gain_v_per_c <= 0 or vtemp_v <= 0 or ramp_current <= 0:
        raise PlotError(f"{folder}: gain, VTEMP or ramp current is not positive")

    frequency, (vtemp,)    = spectrum(folder / "noise", "vtemp_noise.txt")
    ramp_frequency, (ramp,) = spectrum(folder / "noise", "ramp_noise.txt")
    compare_frequency, (output, inferred) = spectrum(folder / "noise", "comparator_noise.txt", 2)
    if not (np.array_equal(frequency, ramp_frequency) and np.array_equal(frequency, compare_frequency)):
        raise PlotError(f"{folder}: the three spectra do not share one frequency grid")
    if not inferred[0] > 0:
        raise PlotError(f"{folder}: the comparator's input-referred spectrum is not positive")

    window  = noise.crossing_time(vtemp_v)
    gain    = output[0] / inferred[0]
    density = (vtemp ** 2
               + (ramp / ramp_current) ** 2 * vtemp_v ** 2 * noise.sinc_squared(frequency, window)
               + (output / gain) ** 2)

    total_c = math.sqrt(noise.integrate(frequency, density, noise.LOW_HZ, noise.HIGH_HZ)) / gain_v_per_c
    if abs(total_c / reading_c - 1) > MATCH_TOLERANCE:
        raise PlotError(f"{folder}: the spectra give {total_c:.4g} C rms, "
                        f"but the bench printed reading_noise_c = {reading_c:.4g}")
    return {"frequency": frequency, "density": density, "reading_c": reading_c,
            "gain_v_per_c": gain_v_per_c}


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def plot(spectra, source, run, output):
    figure, axes = new_figure()
    for corner in CORNERS:
        spectrum_of = spectra[corner]
        axes.loglog(spectrum_of["frequency"], np.sqrt(spectrum_of["density"]) * 1e6,
                    color=COLOURS[corner], linewidth=1.2,
                    label=f"{corner}, {spectrum_of['reading_c']:.3f} C rms from 1 Hz")

    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at VTEMP (uV/sqrt(Hz))")
    axes.set_title("Reading noise referred to VTEMP, .noise estimate", fontsize=10)
    axes.grid(True, which="major", linewidth=0.4)
    axes.grid(True, which="minor", linewidth=0.2, alpha=0.5)
    axes.legend(fontsize=7, loc="lower left")
    footnote(figure, f"{BENCH} bench, {run_name(run)}, {source}, other blocks schematic")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output, PROGRAM)


def main():
    arguments = parse_run(PROGRAM, "Draws the reading-noise spectrum at the three corners.")
    folders = {corner: run_folder(arguments.run, BENCH, corner) for corner in CORNERS}
    spectra = {corner: read_noise(folder) for corner, folder in folders.items()}
    plot(spectra, one_source(folders.values()), arguments.run, Path(arguments.pictures) / PICTURE)


if __name__ == "__main__":
    sys.exit(run_main(PROGRAM, main))
