"""OpenSTA runs of our scripts, each of which must stay free of any warning."""

import os
import re
import subprocess
from pathlib import Path

STA = Path(__file__).resolve().parents[1] / "sta"
TIMEOUT = 120
NOISE = re.compile(r"^(Warning|Error)\b")
LOAD = re.compile(r"^wisket load (\S+) total (\S+) pin (\S+) wire (\S+)$")


class StaError(RuntimeError):
    """OpenSTA failed, printed a warning, or printed less than the script promises."""


def run(script, environment, label):
    """The lines that a script of sta/ prints, with -exit so that a Tcl error ends the run with a status."""
    command = ["sta", "-no_init", "-no_splash", "-exit", str(STA / script)]
    try:
        done = subprocess.run(command, env=dict(os.environ, **environment), capture_output=True, text=True,
                              timeout=TIMEOUT)
    except FileNotFoundError:
        raise StaError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"{label}: sta took longer than {TIMEOUT} s") from None
    lines = done.stdout.splitlines()
    noise = [line for line in lines if NOISE.match(line) or line.startswith("wisket failed")]
    noise += [line for line in done.stderr.splitlines() if line.strip()]
    if done.returncode != 0 or noise:
        raise StaError(f"{label}: sta ended with status {done.returncode}: " + "; ".join(noise or lines[-3:]))
    return lines


def net_loads(case_folder, spef_name, liberty, drivers):
    """The total, pin and wire capacitance that each of the two nets puts on its driver, in F."""
    environment = {"WISKET_LIBERTY": str(liberty), "WISKET_CASE": str(case_folder), "WISKET_SPEF": spef_name,
                   "WISKET_DRIVERS": " ".join(drivers)}
    lines = run("net_load.tcl", environment, f"{case_folder}/{spef_name}")
    loads = {}
    for line in lines:
        found = LOAD.match(line)
        if found:
            loads[found.group(1)] = tuple(float(value) for value in found.group(2, 3, 4))
    missing = sorted({"victim", "aggressor"} - set(loads))
    if missing:
        raise StaError(f"{case_folder}/{spef_name}: sta printed no load of {' or '.join(missing)}")
    return loads
