# ============================================================================
# spice_run.py   ngspice runs for the command benches
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# hang guard only, far above the longest run of a bench
RUN_TIMEOUT_S = 1800

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|\berror:|unable to open|timestep too small|"
    r"simulation\(s\) aborted|^\s*Message: .*(failed|cannot|mismatched)", re.I | re.M)


class RunError(Exception):
    pass


class RunTimeout(RunError):
    pass


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"${name} is not set")
    return value


def ngspice_errors(output):
    return [line.strip() for line in output.split("\n") if NGSPICE_ERROR.search(line)]


def run_ngspice(folder, deck):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    # stdout and stderr are read apart, because a pipe shared by both can
    # split a printed line
    # ROOT for the decks' own $ROOT in .control, as signoff gives its decks
    environment = os.environ | {"PDK_ROOT": str(pdk_root), "PDK": "ihp-sg13g2", "ROOT": str(ROOT)}
    log = folder / "run.log"
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, text=True,
                             errors="replace", capture_output=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as expired:
        log.write_text("\n".join(text.decode(errors="replace") if isinstance(text, bytes) else text
                                 for text in (expired.stdout or "", expired.stderr or "")))
        raise RunTimeout(f"ngspice ran past {RUN_TIMEOUT_S} s, log in {log}") from None

    log.write_text(f"{run.stdout}\n* ---- stderr\n{run.stderr}")
    errors = ngspice_errors(run.stdout + "\n" + run.stderr)
    if run.returncode != 0 or errors:
        first = f", first error '{errors[0]}'" if errors else ""
        raise RunError(f"ngspice exit status {run.returncode}{first}, log in {log}")
    return run.stdout


# one 'name = number' line of a run's echo, exactly once and finite
def printed_value(name, output, error=RunError):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise error(f"the run printed {len(found)} lines of {name}, not exactly one")
    try:
        value = float(found[0])
    except ValueError:
        raise error(f"{name} is not a number: '{found[0]}'") from None
    if not math.isfinite(value):
        raise error(f"{name} is {found[0]}")
    return value
