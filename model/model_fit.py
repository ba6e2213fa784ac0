#!/usr/bin/env python3
# ============================================================================
# model_fit.py   model's fast codes against whole-circuit conversions
# ============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from block_runs import (ROOT, BlockError, ModelError, RunError,        # noqa: E402
                        run_core, run_crossings, signoff_inputs)
from thermometer_model import Thermometer                             # noqa: E402

import sweep                                                           # noqa: E402

# the fast_sweep bench's temperatures
TEMPERATURES_C = sweep.RANGES["fast"]["temperatures"]

# two conversions at a time, as in the sweeps
WORKERS = 2


def largest_difference(model_codes, circuit_codes):
    model_codes, circuit_codes = np.asarray(model_codes), np.asarray(circuit_codes)
    if model_codes.shape != circuit_codes.shape or model_codes.size == 0:
        raise BlockError(f"{model_codes.size} model codes against {circuit_codes.size} circuit codes")
    return int(np.max(np.abs(model_codes - circuit_codes)))


# ----------------------------------------------------------------------------
# Whole circuit, fast conversions on transistors
# ----------------------------------------------------------------------------

def circuit_codes(work, header, netlist):
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    body   = sweep.inline_project_files(sweep.conversion_body(sweep.TEMPLATE.read_text()), ROOT)
    sweep.check_cosim_images(body)

    decks = {temperature: sweep.build_deck(f"fast conversion at {temperature} C, corner {corner}",
                                           header, temperature, netlist, 1, body)
             for temperature in TEMPERATURES_C}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {temperature: pool.submit(sweep.convert,
                                         work / f"conversion_{sweep.temperature_label(temperature)}", deck)
                for temperature, deck in decks.items()}
        results = {temperature: run.result() for temperature, run in runs.items()}

    flagged = [temperature for temperature, (_, flags) in results.items() if flags]
    if flagged:
        raise BlockError(f"fast conversions flagged overflow or underflow at {flagged} C")
    return [results[temperature][0] for temperature in TEMPERATURES_C]


def main():
    try:
        header, netlist, work = signoff_inputs()
        core        = run_core(work, header, netlist)
        crossings   = run_crossings(work, header, netlist, core)
        thermometer = Thermometer(core, crossings)
        model, underflow, overflow = thermometer.codes(np.asarray(TEMPERATURES_C, dtype=float), "fast")
        if np.any(underflow | overflow):
            raise ModelError("the model flags overflow or underflow on the fast range")
        circuit = circuit_codes(work, header, netlist)
    except (RunError, ModelError, OSError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1

    print(f"max_code_diff = {largest_difference(model, circuit)}")
    for temperature, model_code, circuit_code in zip(TEMPERATURES_C, model, circuit):
        label = sweep.temperature_label(temperature)
        print(f"model_code_{label} = {model_code}")
        print(f"circuit_code_{label} = {circuit_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
