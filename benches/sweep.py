#!/usr/bin/env python3
# ============================================================================
# sweep.py   whole-thermometer conversions across die temperature
# ============================================================================
# Benches fast_sweep (row fast_monotonic) and fine_span (rows fine_sensitivity,
# fine_code_min and fine_code_max). With the core extracted, the fine sweep at
# the slow corner took 8.6 minutes of CPU (signoff sim fine_span, slow, before
# KLU was tried and left off, design notes 17.5).

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice_run import RunError, RunTimeout, environment_value, run_ngspice  # noqa: E402

ROOT     = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "single_conversion.sp"

RANGES = {
    "fast": {"fast": 1, "temperatures": list(range(-40, 126, 15))},
    "fine": {"fast": 0, "temperatures": [-40, 0, 25, 50, 85, 105, 125]},
}

TRIM_POINTS = (0, 85)

# signoff gives a command bench one of its cores, and the fine sweep at the
# slow corner, two runs at a time, set the tail of the whole CI run. Every
# temperature now runs at once, one ngspice thread each, up to the cores of
# the machine: parallel runs cost no more CPU, and the tail's idle cores take
# them.
def workers(count):
    return max(1, min(count, len(os.sched_getaffinity(0))))

CODE_LIMIT        = 1023
INTEGER_TOLERANCE = 0.05


class SweepError(RunError):
    pass


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

TEMP_LINE    = re.compile(r"^[ \t]*\.temp\b.*$", re.I | re.M)
FAST_PARAM   = re.compile(r"^\s*\.param\s+fast\s*=\s*\S+\s*$", re.I)
PARAM_LINE   = re.compile(r"^\s*\.param\b", re.I)
FAST_NAME    = re.compile(r"\bfast\s*=", re.I)
INCLUDE_LINE = re.compile(r"""^\s*\.inc(?:lude)?\s+(['"]?)(\S+?)\1\s*$""", re.I)
ROOT_WORD    = re.compile(r"\$ROOT\b|\$\{ROOT\}")
COSIM_IMAGE  = re.compile(r"""sim_args\s*=\s*\[\s*"([^"]+)""", re.I)


def temperature_label(temperature):
    return f"m{-temperature}c" if temperature < 0 else f"{temperature}c"


def with_temperature(header, temperature):
    found = TEMP_LINE.findall(header)
    if len(found) != 1:
        raise SweepError(f"the header holds {len(found)} .temp lines, not exactly one")
    return TEMP_LINE.sub(f".temp {temperature}", header)


def conversion_body(template):
    lines = template.split("\n")[1:]
    body  = []
    for line in lines:
        if FAST_PARAM.match(line):
            continue
        if PARAM_LINE.match(line) and FAST_NAME.search(line):
            raise SweepError(f"the conversion deck sets fast among other parameters: '{line.strip()}'")
        body.append(line)
    return "\n".join(body)


# ngspice expands no $ROOT inside an included file's d_cosim arguments, so the
# project's own files are read into the deck with $ROOT replaced in each.
def inline_project_files(text, root, parents=()):
    text  = ROOT_WORD.sub(str(root), text)
    lines = []
    for line in text.split("\n"):
        match = INCLUDE_LINE.match(line)
        if not match:
            lines.append(line)
            continue

        path = Path(match[2])
        if not path.is_absolute():
            path = (parents[-1].parent if parents else Path(root)) / path
        path = path.resolve()
        if not path.is_relative_to(Path(root).resolve()):
            lines.append(line)
            continue

        if path in parents:
            raise SweepError(f"{path} includes itself")
        if not path.is_file():
            raise SweepError(f"included file {path} is missing")
        lines.append(f"* included from {path}")
        lines.append(inline_project_files(path.read_text(errors="replace"), root, (*parents, path)))
    return "\n".join(lines)


def build_deck(title, header, temperature, netlist, fast, body):
    return "\n".join([
        title,
        with_temperature(header, temperature).rstrip("\n"),
        f'.include "{netlist}"',
        f".param fast = {fast}",
        body,
    ]) + "\n"


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

# ngspice's own measure report pads the name to a column ("code     =  1.2e+02"),
# so only the bench's echo matches these single-spaced patterns.
CODE_LINE  = re.compile(r"^code = (.*)$", re.M)
FLAGS_LINE = re.compile(r"^flags = (.*)$", re.M)

def whole_number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{name} is not a number: '{text.strip()}'")
    if not math.isfinite(value):
        raise SweepError(f"{name} is {text.strip()}")
    if abs(value - round(value)) > INTEGER_TOLERANCE:
        raise SweepError(f"{name} is not a whole number: {value}")
    return int(round(value))


# code, and flags as overflow plus underflow
def parse_conversion(output):
    codes = CODE_LINE.findall(output)
    flags = FLAGS_LINE.findall(output)
    if len(codes) != 1:
        raise SweepError(f"the run printed {len(codes)} code lines, not exactly one")
    if len(flags) != 1:
        raise SweepError(f"the run printed {len(flags)} flags lines, not exactly one")

    code = whole_number("code", codes[0])
    if not 0 <= code <= CODE_LIMIT:
        raise SweepError(f"code {code} is outside 0 to {CODE_LIMIT}")
    return code, whole_number("flags", flags[0])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def min_step(codes):
    if len(codes) < 2:
        raise SweepError("a step needs two codes or more")
    return min(later - earlier for earlier, later in zip(codes, codes[1:]))


# least codes per degree between neighbours
def sensitivity(temperatures, codes):
    if len(codes) != len(temperatures) or len(codes) < 2:
        raise SweepError(f"{len(codes)} codes for {len(temperatures)} temperatures")
    slopes = []
    for (cold, code_cold), (hot, code_hot) in zip(zip(temperatures, codes), zip(temperatures[1:], codes[1:])):
        if hot <= cold:
            raise SweepError(f"temperatures do not rise at {cold} and {hot} C")
        slopes.append((code_hot - code_cold) / (hot - cold))
    return min(slopes)


# largest departure from the line through the two trim points, in C
def trim_residual(temperatures, codes, trim_points=TRIM_POINTS):
    if len(codes) != len(temperatures):
        raise SweepError(f"{len(codes)} codes for {len(temperatures)} temperatures")
    by_temperature = dict(zip(temperatures, codes))
    cold, hot = trim_points
    if cold not in by_temperature or hot not in by_temperature:
        raise SweepError(f"no code at the trim points {cold} and {hot} C")

    gain = (by_temperature[hot] - by_temperature[cold]) / (hot - cold)
    if gain <= 0:
        raise SweepError(f"the code does not rise from {cold} to {hot} C")
    readings = [cold + (code - by_temperature[cold]) / gain for code in codes]
    return max(abs(reading - temperature) for reading, temperature in zip(readings, temperatures))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# ngspice waits forever, rather than stopping, when a d_cosim image is
# missing, so the images are checked before the first run.
def check_cosim_images(deck):
    for image in COSIM_IMAGE.findall(deck):
        if not Path(image).is_file():
            raise SweepError(f"the d_cosim image {image} is missing (make rtl)")


def convert(folder, deck):
    return parse_conversion(run_ngspice(folder, deck))


def sweep(range_name):
    setting = RANGES[range_name]
    header  = Path(environment_value("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment_value("SIGNOFF_NETLIST")).resolve()
    work    = Path(environment_value("SIGNOFF_DIR")).resolve()
    corner  = os.environ.get("SIGNOFF_CORNER", "unnamed")
    body    = inline_project_files(conversion_body(TEMPLATE.read_text()), ROOT)
    check_cosim_images(body)

    decks = {}
    for temperature in setting["temperatures"]:
        title = f"{range_name} conversion at {temperature} C, corner {corner}"
        decks[temperature] = build_deck(title, header, temperature, netlist, setting["fast"], body)

    codes, failed = {}, False
    with ThreadPoolExecutor(max_workers=workers(len(decks))) as pool:
        runs = {temperature: pool.submit(convert, work / f"{range_name}_{temperature_label(temperature)}", deck)
                for temperature, deck in decks.items()}
        for temperature, run in runs.items():
            if run.cancelled():
                continue
            try:
                code, flags = run.result()
            except RunError as error:
                print(f"sweep {range_name}: {temperature} C: {error}", file=sys.stderr)
                failed = True

                # a hung run would likely hang again at every other temperature
                if isinstance(error, RunTimeout):
                    for waiting in runs.values():
                        waiting.cancel()
                continue

            codes[temperature] = code
            if flags != 0:
                print(f"sweep {range_name}: {temperature} C: code {code} came with flags {flags} "
                      f"(overflow or underflow)", file=sys.stderr)
                failed = True
    return codes, failed


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Convert at each temperature of one range.")
    parser.add_argument("range", choices=sorted(RANGES))
    range_name = parser.parse_args().range

    try:
        codes, failed = sweep(range_name)
    except (RunError, OSError) as error:
        print(f"sweep {range_name}: {error}", file=sys.stderr)
        return 1

    # figures of the range only from a complete sweep
    if not failed:
        temperatures = RANGES[range_name]["temperatures"]
        ordered      = [codes[temperature] for temperature in temperatures]
        if range_name == "fast":
            print(f"min_step_codes = {min_step(ordered)}")
        else:
            print(f"sensitivity_codes_per_c = {sensitivity(temperatures, ordered):.4f}")
            print(f"code_min = {min(ordered)}")
            print(f"code_max = {max(ordered)}")
            print(f"trim_residual_c = {trim_residual(temperatures, ordered):.3f}")

    # every code obtained, even when the sweep fails
    for temperature, code in codes.items():
        print(f"code_{temperature_label(temperature)} = {code}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
