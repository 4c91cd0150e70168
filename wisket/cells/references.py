"""Reference runs over whole constraint tables, and the tables whose points may share them.

This study runs the reference at every point of the kit's index in every
setup, hold, recovery and removal table of a flip-flop, and reports how far
each column's delays and reaches spread over the constrained slews. A table
whose delays stay within 0.1 ps in every column may share one reference per
column, and a removal table, whose references carry only a reach, always may.
The list of those tables is written to models/shared_references_CORNER.json,
which the characterisation reads. It also counts the columns that the rule at
the ends alone, references agreeing within 0.1 ps, would share wrongly.
"""

import csv
import json
import math
import sys
import time
from pathlib import Path

from .. import kit
from ..spice import pool
from ..spice.decks import VoidPoint, extracted_netlist
from ..spice.ngspice import SpiceError
from . import constraints
from .kinds import CELL_KINDS, Latch, cell_kind, checked_tables

CORNER = "tt"
MODELS = Path("models")
COLUMNS = ("table", "state", "related_ns", "delay_spread_ps", "reach_spread_ps", "rule_shares", "rule_wrong")


class SharingError(RuntimeError):
    """The study cannot judge a column: a reference missing or garbled, or a cell without flip-flop tables."""


def tables_of(cell):
    """(check, edge, pin) of each setup, hold, recovery and removal table of a flip-flop."""
    kind = cell_kind(cell)
    if isinstance(kind, Latch):
        raise SharingError(f"{cell} is a latch, whose references move with the constrained slew and are never shared")
    return checked_tables(kind)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SharingError(f"{name} is {value!r}, not a number")
    return float(value)


def column(name, references):
    """Spread of one column's references over its constrained slews, and what the rule at its ends makes of it.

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
        return {"delay_spread_ps": None, "reach_spread_ps": reach_spread * 1e12, "rule_shares": True,
                "rule_wrong": False}
    delays = [_number(f"{name} delay", reference.delay) for reference in references]
    wrong = shared is not None and any(abs(delay - shared.delay) > constraints.SHARED_DELAY for delay in delays)
    return {"delay_spread_ps": (max(delays) - min(delays)) * 1e12, "reach_spread_ps": reach_spread * 1e12,
            "rule_shares": shared is not None, "rule_wrong": wrong}


def verdict(name, columns):
    """Whether a table's points may share references: every column's delays within 0.1 ps, or a holding check."""
    if not columns:
        raise SharingError(f"{name}: no columns to judge")
    spreads = [row["delay_spread_ps"] for row in columns]
    if all(spread is None for spread in spreads):
        return {"widest_delay_spread_ps": None, "shares": True}
    if any(spread is None for spread in spreads):
        raise SharingError(f"{name}: columns that differ in kind")
    widest = max(_number(f"{name} spread", spread) for spread in spreads)
    return {"widest_delay_spread_ps": widest, "shares": widest <= constraints.SHARED_DELAY * 1e12}


def shared_path(corner, root=MODELS):
    return Path(root) / f"shared_references_{corner}.json"


def write_shared(path, corner, cell, tables, command):
    """Set one cell's tables in the corner's list, keeping the other cells it holds."""
    path = Path(path)
    record = {"written_by": {}, "note": "generated; do not edit", "corner": corner, "cells": {}}
    if path.exists():
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise SharingError(f"{path}: {error}") from None
        if (not isinstance(record, dict) or record.get("corner") != corner
                or not isinstance(record.get("cells"), dict) or not isinstance(record.get("written_by"), dict)):
            raise SharingError(f"{path} is not a list of shared references at {corner}")
    record["written_by"][cell] = command
    record["cells"][cell] = tables
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return path


def shared_tables(corner, root=MODELS):
    """(check, edge, pin) of each table of each cell whose points may share references, or None with no list."""
    path = shared_path(corner, root)
    if not path.exists():
        return None
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SharingError(f"{path}: {error}") from None
    if not isinstance(record, dict) or record.get("corner") != corner or not isinstance(record.get("cells"), dict):
        raise SharingError(f"{path} is not a list of shared references at {corner}")
    found = {}
    for cell, tables in record["cells"].items():
        if cell not in CELL_KINDS or not isinstance(tables, list):
            raise SharingError(f"{path}: {cell!r} is not a cell with a list of tables")
        known = set(tables_of(cell))
        chosen = set()
        for table in tables:
            key = (table.get("check"), table.get("edge"), table.get("pin")) if isinstance(table, dict) else None
            if key not in known or not isinstance(table.get("shares"), bool):
                raise SharingError(f"{path}: {table!r} is not a table of {cell} with a verdict")
            if table["shares"]:
                chosen.add(key)
        found[cell] = chosen
    return found


def _references(cell, netlist, check, edge, pin, slew_pin, slew_clock):
    return constraints.references(cell, CORNER, netlist, check, edge, slew_pin, slew_clock, pin)


def run(build, cell, workers, command, listing=None, out=None):
    out = out or sys.stdout
    build = Path(build)
    netlist = str(extracted_netlist(cell, build / "extracted"))
    index = kit.SLEW_INDEX
    listed = tables_of(cell)
    jobs = [(cell, netlist, check, edge, pin, s, c) for check, edge, pin in listed for c in index for s in index]
    start = time.monotonic()
    with pool.Pool(build / "run_references", count=workers) as running:
        found = iter(running.map(_references, jobs))
    rows = []
    for check, edge, pin in listed:
        for c in index:
            states = list(zip(*[next(found) for _ in index]))
            for number, references in enumerate(states):
                name = f"{check} {edge} of {pin}"
                rows.append({"table": name, "state": number, "related_ns": c,
                             **column(f"{name}, state {number}, related {c:g} ns", list(references))})
    report = build / "report" / f"references_{cell}.csv"
    report.parent.mkdir(parents=True, exist_ok=True)
    with open(report, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            spread = "" if row["delay_spread_ps"] is None else f"{row['delay_spread_ps']:.4f}"
            writer.writerow([row["table"], row["state"], f"{row['related_ns']:g}", spread,
                             f"{row['reach_spread_ps']:.3f}", int(row["rule_shares"]), int(row["rule_wrong"])])
    tables = []
    for check, edge, pin in listed:
        name = f"{check} {edge} of {pin}"
        own = [row for row in rows if row["table"] == name]
        judged = verdict(name, own)
        tables.append({"check": check, "edge": edge, "pin": pin, **judged})
        widest = judged["widest_delay_spread_ps"]
        print(f"{name}: widest delay spread {'none, a holding check' if widest is None else f'{widest:.4f} ps'}, "
              f"widest reach spread {max(row['reach_spread_ps'] for row in own):.2f} ps, "
              f"{'shares' if judged['shares'] else 'one reference per point'}; the rule at the ends alone shares "
              f"{sum(row['rule_shares'] for row in own)} of {len(own)} columns, "
              f"{sum(row['rule_wrong'] for row in own)} wrongly", file=out)
    print(f"{len(jobs)} points of {cell} in {time.monotonic() - start:.0f} s on {workers} workers; wrote {report}",
          file=out)
    if listing is not None:
        print(f"wrote {write_shared(listing, CORNER, cell, tables, command)}", file=out)
    return 0


def main(args):
    if args.workers < 1:
        print(f"references study failed: --workers {args.workers} is not a count of workers", file=sys.stderr)
        return 1
    try:
        listing = shared_path(CORNER) if args.write else None
        return run(args.build, args.cell, args.workers, args.command_line, listing)
    except (SharingError, VoidPoint, SpiceError, FileNotFoundError) as error:
        print(f"references study failed: {error}", file=sys.stderr)
        return 1
