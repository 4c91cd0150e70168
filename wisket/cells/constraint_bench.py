"""The constraint bench: our setup, hold, recovery, removal and pulse width tables against direct searches.

signoff runs it once per corner. It reads that corner's Liberty and, at fixed
points between the index points of each table, runs a search over the whole
bracket to 0.5 ps with the characteriser's pass criterion. It prints the
worst error over the bound, the larger of 5% and 2 ps, as error_ratio.
"""

import os
import sys
from pathlib import Path

from .. import kit, liberty, pending
from ..spice import pool
from ..spice.decks import VoidPoint, extracted_netlist
from . import constraints, latch_constraints
from .grid import between_points, error_ratio, interpolate, interpolate_line, widest
from .kinds import Latch, cell_kind

RESOLUTION = 0.5e-12
CHECKS = {f"{check}_{edge}": check
          for check in ("setup", "hold", "recovery", "removal") for edge in ("rising", "falling")}
SEARCHES = {"constraint": constraints.constraint, "pulse": constraints.pulse_width,
            "latch_constraint": latch_constraints.latch_constraint, "latch_pulse": latch_constraints.latch_pulse_width}


class BenchError(RuntimeError):
    """The bench cannot run: a missing or garbled input."""


def expected_tables(kind):
    """(pin, timing type, table) of every constraint and pulse width table a flip-flop or latch carries."""
    if isinstance(kind, Latch):
        closing = "falling" if kind.closing == "fall" else "rising"
        pulses = [(kind.gate, "min_pulse_width", f"{kind.opening}_constraint")]
    else:
        closing = "rising"
        pulses = [(kind.clock, "min_pulse_width", "rise_constraint"), (kind.clock, "min_pulse_width", "fall_constraint")]
    expected = []
    for pin in kind.data_pins:
        for check in ("setup", "hold"):
            expected += [(pin, f"{check}_{closing}", f"{edge}_constraint") for edge in ("rise", "fall")]
    for pin in kind.forcing_pins:
        for check in ("recovery", "removal"):
            expected.append((pin, f"{check}_{closing}", "rise_constraint"))
        pulses.append((pin, "min_pulse_width", "fall_constraint"))
    return expected + pulses


def select(tables, kind, corner, listed):
    """The constraint tables of the cell; a missing one must stand in the pending list."""
    found = {(t["pin"], t["timing_type"], t["table"]): t for t in tables}
    chosen = []
    for key in expected_tables(kind):
        if key in found:
            chosen.append(found[key])
        elif pending.left_out_key(kind.name, corner, *key) not in listed:
            raise BenchError(f"{' '.join(key)} is missing from the Liberty and not listed as left out")
    return chosen


def direct(search, arguments, keywords):
    """One direct search of the bench, over the whole bracket."""
    return SEARCHES[search](*arguments, **keywords)


def fixed_points(table):
    """The bench's own points between the index points of a table."""
    return between_points(table["index_1"], table.get("index_2"))


def points(cell, corner, netlist, kind, tables, place=fixed_points):
    """Each point: its name, the table's value there, and the searches whose widest gives the direct value.

    place gives the points of a table, as (constrained, related) slew pairs of
    a constraint table and as single slews of a pulse width table.
    """
    prefix = "latch_" if isinstance(kind, Latch) else ""
    result = []
    for t in tables:
        name = f"{t['timing_type']} {t['pin']} {t['table']}"
        edge = t["table"].split("_")[0]
        if t["timing_type"] in CHECKS:
            for s, c in place(t):
                value = interpolate(t["index_1"], t["index_2"], t["values"], s, c) * 1e-9
                check = CHECKS[t["timing_type"]]
                # a flip-flop's search names its pin, a latch's has one pin for each check
                keywords = {} if prefix else {"pin": t["pin"]}
                jobs = [(f"{prefix}constraint", (cell, corner, netlist, check, edge, s, c, None, RESOLUTION), keywords)]
                result.append((f"{name} at {s:.4g}, {c:.4g} ns", value, jobs))
        elif t["timing_type"] == "min_pulse_width":
            level = "high" if edge == "rise" else "low"
            sides = (0, 1) if t["pin"] in kind.forcing_pins else (0,)
            for s in place(t):
                value = interpolate_line(t["index_1"], t["values"], s) * 1e-9
                jobs = [(f"{prefix}pulse", (cell, corner, netlist, t["pin"], level, s, side, None, RESOLUTION), {})
                        for side in sides]
                result.append((f"{name} at {s:.4g} ns", value, jobs))
        else:
            raise BenchError(f"{name} is not a constraint table")
    return result


def worst(rows):
    """The row of the largest error ratio; rows are (name, table value, direct value)."""
    if not rows:
        raise BenchError("no point was compared")
    ratios = [(error_ratio(table_value, value), name, table_value, value) for name, table_value, value in rows]
    return max(ratios, key=lambda row: row[0])


def check_header(path, corner):
    """signoff's header must name our corner's models, temperature and supply, and no other."""
    settings = kit.CORNERS[corner]
    models, temperatures, supplies = set(), set(), set()
    try:
        for words in (line.split() for line in Path(path).read_text().splitlines()):
            if len(words) == 3 and words[0].lower() == ".lib":
                models.add((Path(words[1]).resolve(), words[2]))
            elif len(words) == 2 and words[0].lower() == ".temp":
                temperatures.add(float(words[1]))
            elif len(words) == 2 and words[0].lower() == ".param" and words[1].lower().startswith("vdd="):
                supplies.add(float(words[1][4:]))
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if (kit.model_library().resolve(), settings.mos_section) not in models:
        raise BenchError(f"{path} does not load the models of corner {corner}, {settings.mos_section}")
    if temperatures != {settings.temp}:
        raise BenchError(f"{path} gives the temperature {sorted(temperatures)}, not {settings.temp:g} of corner {corner}")
    if supplies != {settings.vdd}:
        raise BenchError(f"{path} gives the supply {sorted(supplies)}, not {settings.vdd:g} V of corner {corner}")


def compare(planned, found):
    """Rows of (name, table value, direct value) from the planned points and their searches, in order."""
    if len(found) != sum(len(jobs) for _, _, jobs in planned):
        raise BenchError(f"{len(found)} searches came back for {sum(len(jobs) for _, _, jobs in planned)} planned")
    rows, position = [], 0
    for name, table_value, jobs in planned:
        edges = found[position:position + len(jobs)]
        position += len(jobs)
        if max(edge.interval for edge in edges) > RESOLUTION:
            raise BenchError(f"{name}: a search ended wider than {RESOLUTION * 1e12:g} ps")
        rows.append((name, table_value, widest([edge.value for edge in edges])))
    return rows


def report(rows, runs, out):
    for name, table_value, value in rows:
        print(f"{name}: table {table_value * 1e12:.2f} ps, direct {value * 1e12:.2f} ps, "
              f"{error_ratio(table_value, value):.3f} of the bound", file=out)
    ratio, name, table_value, value = worst(rows)
    print(f"{len(rows)} points, {runs} runs", file=out)
    print(f"worst: {name}, table {table_value * 1e12:.2f} ps against {value * 1e12:.2f} ps", file=out)
    print(f"error_ratio = {ratio:.4f}", file=out)
    return ratio


def run(cell, corner, lib, netlist, pending_path, run_dir, out=sys.stdout):
    kind = cell_kind(cell)
    listed = {key for key, _ in pending.read(pending_path)}
    tables = select(liberty.read_tables(lib, cell), kind, corner, listed)
    planned = points(cell, corner, str(netlist), kind, tables)
    jobs = [job for _, _, point_jobs in planned for job in point_jobs]
    with pool.Pool(run_dir) as workers:
        found = workers.map(direct, jobs)
    report(compare(planned, found), sum(edge.runs for edge in found), out)
    return 0


def main(args):
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if corner not in kit.CORNERS:
        print(f"constraint bench failed: corner {corner!r} is not one of {', '.join(kit.CORNERS)}", file=sys.stderr)
        return 2
    lib = Path(args.lib or f"lib/wisket_{corner}.lib")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build")) / "run" / "constraints"
    try:
        if header:
            check_header(header, corner)
        netlist = Path(netlist) if netlist else extracted_netlist(args.cell)
        if not netlist.is_file():
            raise BenchError(f"{netlist} is missing")
        return run(args.cell, corner, lib, netlist.resolve(), args.pending, run_dir)
    except (BenchError, VoidPoint, liberty.LibertyError, pending.PendingError, FileNotFoundError, KeyError) as error:
        print(f"constraint bench failed: {error}", file=sys.stderr)
        return 1
