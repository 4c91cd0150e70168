"""The open items of signoff/pending, and the rule that no accuracy row may stand there."""

import re
import sys
from pathlib import Path

# Accuracy gates: the constraint, driver, path and delta delay rows, the glitch peak row, and the kit median
ACCURACY = re.compile(
    r"^wisket:(spec:(constraint_between|driver_\S*|path_\S*|delta_\S*|glitch_peak)(:\S*)?|reference(:\S*)?)$")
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


def accuracy_rows(rows):
    return [key for key, _ in rows if ACCURACY.match(key)]


def main(path="signoff/pending", out=sys.stdout):
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending check failed: {error}", file=out)
        return 2
    print(f"{path}: {len(rows)} open items", file=out)
    for key, reason in rows:
        print(f"  {key}  {reason}", file=out)
    gates = accuracy_rows(rows)
    if gates:
        print("pending check failed: an accuracy gate may not stand on the list: " + ", ".join(gates), file=out)
        return 1
    return 0
