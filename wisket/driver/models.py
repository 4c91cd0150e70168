"""The committed quiet model of the Q pins: how many ohms hold each cell's quiet Q at 0 and at 1."""

import json
import math
from pathlib import Path

from ..cells.kinds import CELL_KINDS

PIN = "Q"
# the glitch band of a quiet pin, the same 10% that a held level may leave its rail by
SHARE = 0.10
MODELS = Path("models")


class QuietError(ValueError):
    """A quiet resistance that cannot be measured or read: a cell that loses its level, or a garbled file."""


def write(path, corner, table, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    record = {"written_by": command, "note": "generated; do not edit", "corner": corner, "pin": PIN,
              "share_of_vdd": SHARE, "ohms": table}
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return path


def model_path(corner, root=MODELS):
    return Path(root) / f"quiet_{corner}.json"


def read(corner, root=MODELS):
    """The quiet resistance of each cell's Q at 0 and at 1, in ohm, from the committed model of a corner."""
    path = model_path(corner, root)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise QuietError(f"{path} is missing; run `wisket quiet --corner {corner}`") from None
    except (OSError, json.JSONDecodeError) as error:
        raise QuietError(f"{path}: {error}") from None
    if not isinstance(record, dict) or record.get("corner") != corner or record.get("pin") != PIN:
        raise QuietError(f"{path} is not the quiet model of {PIN} at {corner}")
    table = record.get("ohms")
    if not isinstance(table, dict):
        raise QuietError(f"{path} holds no ohms")
    found = {}
    for cell in CELL_KINDS:
        levels = table.get(cell)
        if not isinstance(levels, dict) or set(levels) != {"0", "1"}:
            raise QuietError(f"{path} gives {cell} no resistance at both levels")
        for level, ohms in levels.items():
            if isinstance(ohms, bool) or not isinstance(ohms, (int, float)) or not (math.isfinite(ohms) and ohms > 0):
                raise QuietError(f"{path}: {cell} at {level} holds {ohms!r}, which is no resistance")
        found[cell] = {int(level): float(ohms) for level, ohms in levels.items()}
    return found
