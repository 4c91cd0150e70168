"""Reference runs over a whole constraint table, against the rule that shares them down a column.

A table shares one reference per related slew and scan state when the
references at the fastest and slowest constrained slews agree within 0.1 ps.
This study runs the reference at every point of the kit's index in every
setup, hold, recovery and removal table of a flip-flop, and reports how far
each column's delays and reaches spread, and any column that the rule would
share although a slew inside it lies further than 0.1 ps from the shared delay.
A table whose points each run their own reference shares none of its columns.
"""

import csv
import math
import sys
import time
from pathlib import Path

from .. import kit
from ..spice import pool
from ..spice.decks import VoidPoint, extracted_netlist
from ..spice.ngspice import SpiceError
from . import constraints
from .kinds import Latch, cell_kind

CORNER = "tt"
COLUMNS = ("table", "state", "related_ns", "delay_spread_ps", "reach_spread_ps", "rule_wrong", "shared", "wrong_share")


class SharingError(RuntimeError):
    """The study cannot judge a column: a reference missing or garbled, or a cell without flip-flop tables."""


def tables(cell):
    """(check, edge, pin) of each setup, hold, recovery and removal table of a flip-flop."""
    kind = cell_kind(cell)
    if isinstance(kind, Latch):
        raise SharingError(f"{cell} is a latch, whose references move with the constrained slew and are never shared")
    found = [(check, edge, pin) for pin in kind.data_pins for check in ("setup", "hold") for edge in ("rise", "fall")]
    return found + [(check, kind.release, pin) for pin in kind.forcing_pins for check in ("recovery", "removal")]


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SharingError(f"{name} is {value!r}, not a number")
    return float(value)


def column(name, references):
    """Spread of one column's references over its constrained slews, and whether the rule shares it wrongly.

    references runs along the constrained index, so the rule sees its first
    and last. It shares the smaller delay of those two, and a slew inside the
    column that lies more than 0.1 ps from that delay makes the share wrong.
    Holding references carry no delay and share the longer reach of the ends.
    """
    if len(references) < 2:
        raise SharingError(f"{name}: {len(references)} references where a column needs two or more")
    reaches = [_number(f"{name} reach", reference.reach.longest) for reference in references]
    holding = {reference.delay is None for reference in references}
    if len(holding) != 1:
        raise SharingError(f"{name}: references of a column that differ in kind")
    shared = constraints.shared(references[0], references[-1])
    reach_spread = max(reaches) - min(reaches)
    if holding == {True}:
        return {"delay_spread_ps": None, "reach_spread_ps": reach_spread * 1e12, "shared": True, "wrong_share": False}
    delays = [_number(f"{name} delay", reference.delay) for reference in references]
    wrong = shared is not None and any(abs(delay - shared.delay) > constraints.SHARED_DELAY for delay in delays)
    return {"delay_spread_ps": (max(delays) - min(delays)) * 1e12, "reach_spread_ps": reach_spread * 1e12,
            "shared": shared is not None, "wrong_share": wrong}


def _references(cell, netlist, check, edge, pin, slew_pin, slew_clock):
    return constraints.references(cell, CORNER, netlist, check, edge, slew_pin, slew_clock, pin)


def run(build, cell, workers, out=None):
    out = out or sys.stdout
    build = Path(build)
    netlist = str(extracted_netlist(cell, build / "extracted"))
    index = kit.SLEW_INDEX
    listed = tables(cell)
    jobs = [(cell, netlist, check, edge, pin, s, c) for check, edge, pin in listed for c in index for s in index]
    start = time.monotonic()
    with pool.Pool(build / "run_references", count=workers) as running:
        found = iter(running.map(_references, jobs))
    rows = []
    kind = cell_kind(cell)
    for check, edge, pin in listed:
        for c in index:
            states = list(zip(*[next(found) for _ in index]))
            for number, references in enumerate(states):
                name = f"{check} {edge} of {pin}"
                judged = column(f"{name}, state {number}, related {c:g} ns", list(references))
                # the rule's verdict, and what the characterisation does with it
                shares = constraints.shares_references(kind, pin)
                rows.append({"table": name, "state": number, "related_ns": c, **judged,
                             "rule_wrong": judged["wrong_share"], "shared": shares and judged["shared"],
                             "wrong_share": shares and judged["wrong_share"]})
    path = build / "report" / f"references_{cell}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            spread = "" if row["delay_spread_ps"] is None else f"{row['delay_spread_ps']:.4f}"
            writer.writerow([row["table"], row["state"], f"{row['related_ns']:g}", spread,
                             f"{row['reach_spread_ps']:.3f}", int(row["rule_wrong"]), int(row["shared"]),
                             int(row["wrong_share"])])
    for name in dict.fromkeys(row["table"] for row in rows):
        own = [row for row in rows if row["table"] == name]
        spreads = [row["delay_spread_ps"] for row in own if row["delay_spread_ps"] is not None]
        widest = f"{max(spreads):.4f} ps" if spreads else "none, a holding check"
        print(f"{name}: {sum(row['shared'] for row in own)} of {len(own)} columns shared, widest delay spread "
              f"{widest}, widest reach spread {max(row['reach_spread_ps'] for row in own):.2f} ps, "
              f"{sum(row['rule_wrong'] for row in own)} that the rule alone shares wrongly, "
              f"{sum(row['wrong_share'] for row in own)} shared wrongly", file=out)
    wrong = [row for row in rows if row["wrong_share"]]
    print(f"{len(jobs)} points of {cell} in {time.monotonic() - start:.0f} s on {workers} workers; wrote {path}",
          file=out)
    for row in wrong:
        print(f"miss: {row['table']}, state {row['state']}, related {row['related_ns']:g} ns, shared although its "
              f"delays spread {row['delay_spread_ps']:.4f} ps", file=out)
    return 1 if wrong else 0


def main(args):
    if args.workers < 1:
        print(f"references study failed: --workers {args.workers} is not a count of workers", file=sys.stderr)
        return 1
    try:
        return run(args.build, args.cell, args.workers)
    except (SharingError, VoidPoint, SpiceError, FileNotFoundError) as error:
        print(f"references study failed: {error}", file=sys.stderr)
        return 1
