"""A random draw of points between the index points of one cell's constraint and pulse width tables.

At each point we run the constraint bench's direct search over the whole
bracket and hold the interpolated table to it. The worst error over the bound
is a score to compare libraries by and never a gate, so misses do not fail
the draw.
"""

import csv
import sys
import time
import zlib
from pathlib import Path

import numpy as np

from .. import kit, liberty
from ..spice import pool
from ..spice.decks import VoidPoint, extracted_netlist
from ..spice.ngspice import SpiceError
from . import constraint_bench
from .grid import error_ratio
from .kinds import cell_kind

PULSE = "min_pulse_width"


class DrawError(RuntimeError):
    """The draw cannot run: a missing or garbled input."""


def key(table):
    return (table["pin"], table["timing_type"], table["table"])


def label(table):
    return f"{table['timing_type']} {table['pin']} {table['table']}"


def select(tables, kind):
    """The constraint and pulse width tables of the cell, in the order of the tables it is expected to carry."""
    expected = constraint_bench.expected_tables(kind)
    chosen = {}
    for t in tables:
        if t["timing_type"] not in constraint_bench.CHECKS and t["timing_type"] != PULSE:
            continue
        if key(t) not in expected:
            raise DrawError(f"{label(t)} is not a table that {kind.name} carries")
        if key(t) in chosen:
            raise DrawError(f"{label(t)} stands twice in the Liberty")
        if (t["index_2"] is None) != (t["timing_type"] == PULSE):
            axes = 1 if t["index_2"] is None else 2
            raise DrawError(f"{label(t)} has {axes} index {'axis' if axes == 1 else 'axes'}")
        chosen[key(t)] = t
    if not chosen:
        raise DrawError(f"the Liberty holds no constraint or pulse width table of {kind.name}")
    return [chosen[k] for k in expected if k in chosen]


def generator(seed, cell):
    # the cell's name joins the seed, so that one seed gives each cell a draw of its own
    return np.random.default_rng([seed, zlib.crc32(cell.encode())])


def log_between(index, shares, name):
    """Slews at the given shares of the way from the first index point to the last, in log slew."""
    low, high = index[0], index[-1]
    if not 0 < low < high:
        raise DrawError(f"{name} runs from {low} to {high}, which cannot be drawn in log slew")
    slews = np.exp(np.log(low) + shares * (np.log(high) - np.log(low)))
    # exp of the log can land a rounding error past either end
    return [float(s) for s in np.clip(slews, low, high)]


def draw(kind, tables, seed, per_table):
    """The drawn points of each table, by (pin, timing type, table): slew pairs, or slews along a line."""
    found = {key(t): t for t in tables}
    shares = generator(seed, kind.name).random((len(constraint_bench.expected_tables(kind)), per_table, 2))
    drawn = {}
    # every expected table takes its shares, so that one the Liberty lacks moves no other
    for wanted, (first, second) in zip(constraint_bench.expected_tables(kind), shares.transpose(0, 2, 1)):
        t = found.get(wanted)
        if t is None:
            continue
        slews = log_between(t["index_1"], first, f"index_1 of {label(t)}")
        if t["index_2"] is None:
            drawn[wanted] = slews
        else:
            drawn[wanted] = list(zip(slews, log_between(t["index_2"], second, f"index_2 of {label(t)}")))
    return drawn


def summary(rows):
    """The count of points over the bound and the worst, (ratio, name, table value, direct value)."""
    misses = sum(error_ratio(table_value, value) > 1 for _, table_value, value in rows)
    return misses, constraint_bench.worst(rows)


def point_runs(planned, found):
    """The runs of each point's searches."""
    runs, position = [], 0
    for _, _, jobs in planned:
        runs.append(sum(edge.runs for edge in found[position:position + len(jobs)]))
        position += len(jobs)
    return runs


def write_csv(path, places, rows, runs):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["table", "constrained_ns", "related_ns", "table_ps", "direct_ps", "error_ratio", "runs"])
        for (name, point), (_, table_value, value), count in zip(places, rows, runs, strict=True):
            constrained, related = point if isinstance(point, tuple) else (point, None)
            writer.writerow([name, f"{constrained:.6g}", "" if related is None else f"{related:.6g}",
                             f"{table_value * 1e12:.3f}", f"{value * 1e12:.3f}",
                             f"{error_ratio(table_value, value):.4f}", count])


def report(rows, runs, seconds, workers, out):
    for (name, table_value, value), count in zip(rows, runs, strict=True):
        print(f"{name}: table {table_value * 1e12:.2f} ps, direct {value * 1e12:.2f} ps, "
              f"{error_ratio(table_value, value):.3f} of the bound, {count} runs", file=out)
    misses, (ratio, name, table_value, value) = summary(rows)
    print(f"{len(rows)} points, {sum(runs)} runs, {seconds:.0f} s on {workers} workers", file=out)
    print(f"{misses} points over the bound", file=out)
    print(f"worst: {name}, table {table_value * 1e12:.2f} ps against {value * 1e12:.2f} ps", file=out)
    print(f"error_ratio = {ratio:.4f}", file=out)
    return ratio


def run(cell, corner, lib, netlist, seed, per_table, build, workers, out=None):
    out = out or sys.stdout
    try:
        kind = cell_kind(cell)
    except KeyError as error:
        raise DrawError(error.args[0]) from None
    tables = select(liberty.read_tables(lib, cell), kind)
    netlist = Path(netlist) if netlist else extracted_netlist(cell)
    if not netlist.is_file():
        raise DrawError(f"{netlist} is missing")
    netlist = netlist.resolve()
    drawn = draw(kind, tables, seed, per_table)
    planned = constraint_bench.points(cell, corner, str(netlist), kind, tables, place=lambda t: drawn[key(t)])
    places = [(label(t), point) for t in tables for point in drawn[key(t)]]
    jobs = [job for _, _, point_jobs in planned for job in point_jobs]
    start = time.monotonic()
    with pool.Pool(Path(build) / "run" / f"offgrid_{cell}", count=workers) as running:
        found = running.map(constraint_bench.direct, jobs)
    seconds = time.monotonic() - start
    rows = constraint_bench.compare(planned, found)
    runs = point_runs(planned, found)
    path = Path(build) / "report" / f"offgrid_{cell}.csv"
    write_csv(path, places, rows, runs)
    report(rows, runs, seconds, workers, out)
    print(f"wrote {path}", file=out)
    return 0


def main(args):
    try:
        if args.corner not in kit.CORNERS:
            raise DrawError(f"corner {args.corner!r} is not one of {', '.join(kit.CORNERS)}")
        for option, value, least in (("--per-table", args.per_table, 1), ("--seed", args.seed, 0),
                                     ("--workers", args.workers, 1)):
            if value < least:
                raise DrawError(f"{option} {value} is below {least}")
        lib = Path(args.lib or f"lib/wisket_{args.corner}.lib")
        return run(args.cell, args.corner, lib, args.netlist, args.seed, args.per_table, args.build, args.workers)
    except (DrawError, constraint_bench.BenchError, liberty.LibertyError, VoidPoint, SpiceError,
            FileNotFoundError) as error:
        print(f"off-grid draw failed: {error}", file=sys.stderr)
        return 1
