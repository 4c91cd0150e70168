"""The open items of signoff/pending, and the rule that no accuracy row may stand there."""

import re
import sys
import tomllib
from pathlib import Path

# Accuracy gates: the constraint rows of each cell, the driver, path and delta delay rows, the glitch peak row,
# and the kit median
ACCURACY = re.compile(
    r"^wisket:(spec:(constraint_between(_sg13g2_\w+)?|driver_\S*|path_\S*|delta_\S*|glitch_peak)(:\S*)?"
    r"|reference(:\S*)?)$")
KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[A-Za-z0-9_./*-]+)+$")


class PendingError(ValueError):
    """signoff/pending is missing or does not parse."""


def read(path):
    """Rows of the pending list as (key, reason), in file order."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path} line {number} is not a key and a reason: {text}")
        rows.append((parts[0], parts[1]))
    return rows


def left_out_key(cell, corner, pin, timing_type, table):
    """The row of a table that missed and was left out of the Liberty."""
    return f"left_out:{cell}/{corner}/{pin}/{timing_type}/{table}"


def left_out_arc_key(cell, corner, pin, related_pin, timing_type):
    """The row of a delay arc whose delay or slew missed between points and was left out of the Liberty."""
    return f"left_out:{cell}/{corner}/{pin}/{related_pin}/{timing_type}"


def accuracy_rows(rows):
    return [key for key, _ in rows if ACCURACY.match(key)]


def corners_without_lib(limits, configuration):
    """The corners that the specification names and the configuration gives no lib."""
    named = [corner["name"] for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])]
    if not named:
        raise PendingError(f"{limits} names no corner")
    libs = {corner["name"] for corner in tomllib.loads(Path(configuration).read_text()).get("corner", [])
            if corner.get("lib")}
    return [name for name in named if name not in libs]


def open_corners(rows):
    return {key[len("unbuilt:corner_"):] for key, _ in rows if key.startswith("unbuilt:corner_")}


def corner_problems(rows, limits, configuration):
    """A corner with no lib must stand open, and a corner with its lib must not.

    signoff's liberty check stops failing a corner with no lib once the
    configuration holds a spec row, so this check stands in for it.
    """
    missing = corners_without_lib(limits, configuration)
    listed = open_corners(rows)
    problems = [f"corner {name} has no lib and no row unbuilt:corner_{name}" for name in missing if name not in listed]
    problems += [f"row unbuilt:corner_{name} stands, but corner {name} has its lib" for name in sorted(listed)
                 if name not in missing]
    return problems


def main(path="signoff/pending", out=sys.stdout, limits=None, configuration=None):
    try:
        rows = read(path)
        problems = corner_problems(rows, limits, configuration) if limits or configuration else []
    except (PendingError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"pending check failed: {error}", file=out)
        return 2
    print(f"{path}: {len(rows)} open items", file=out)
    for key, reason in rows:
        print(f"  {key}  {reason}", file=out)
    gates = accuracy_rows(rows)
    if gates:
        print("pending check failed: an accuracy gate may not stand on the list: " + ", ".join(gates), file=out)
        return 1
    if problems:
        print("pending check failed: " + "; ".join(problems), file=out)
        return 1
    return 0
