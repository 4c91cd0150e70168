"""Setup and hold of sg13g2_dfrbp_1 under several pass criteria, beside the kit's values.

Our setup and hold lie about 23% from the kit's tables, and this study measures
how much of that the pass criterion explains. It searches setup and hold of D
at two grid points under three shares of pushout, a fixed pushout and bare
capture, and reads the kit's value at the same points.
"""

import csv
import math
import statistics
import sys
import time
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from .. import kit, liberty
from ..spice import pool
from ..spice.decks import VoidPoint, extracted_netlist
from ..spice.ngspice import SpiceError
from . import constraints, search
from .constraints import Pushout

CELL = "sg13g2_dfrbp_1"
CORNER = "tt"
PIN, CLOCK = "D", "CLK"
CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")
# constrained pin transition, related pin transition (ns)
POINTS = ((0.0186, 0.0186), (0.51636, 0.51636))
CRITERIA = (
    Pushout(share=0.05),
    Pushout(share=0.10),
    Pushout(share=0.20),
    Pushout(fixed=10e-12),
    Pushout(any_delay=True),
)
# how close a point must be to an index entry to count as on it (ns)
INDEX_TOLERANCE = 1e-6
COLUMNS = ("check", "edge", "constrained_ns", "related_ns", "criterion", "ours_ps", "kit_ps", "difference_ps",
           "runs", "interval_ps")


class StudyError(RuntimeError):
    """The study cannot run: a missing or garbled input, or a point the kit's table does not hold."""


@dataclass(frozen=True)
class Case:
    check: str
    edge: str
    constrained: float
    related: float
    pushout: Pushout


def cases():
    """Every search of the study, criteria innermost."""
    return [Case(check, edge, constrained, related, pushout)
            for check, edge, (constrained, related), pushout in product(CHECKS, EDGES, POINTS, CRITERIA)]


def search_case(netlist, case):
    """One search over the whole bracket, run in a worker."""
    return constraints.constraint(CELL, CORNER, netlist, case.check, case.edge, case.constrained, case.related,
                                  guess=None, resolution=search.RESOLUTION, pushout=case.pushout)


def kit_tables(path, cell=CELL):
    try:
        return liberty.read_tables(path, cell)
    except liberty.LibertyError as error:
        raise StudyError(f"cannot read the kit's Liberty: {error}") from None


def _position(index, value, variable, what):
    for position, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=0.0, abs_tol=INDEX_TOLERANCE):
            return position
    listed = ", ".join(f"{entry:g}" for entry in index)
    raise StudyError(f"{value:g} ns is not on the {variable} index of the kit's {what} ({listed})")


def kit_value(tables, check, edge, constrained, related):
    """The kit's constraint at a point of its index, in ns.

    A point between or beyond the index entries fails instead of being
    interpolated. index_1 is the constrained pin's transition and index_2 the
    clock's, as in the kit's constraint template and in ours.
    """
    timing_type, name = f"{check}_rising", f"{edge}_constraint"
    what = f"{timing_type} {name} of {PIN} against {CLOCK}"
    found = [t for t in tables
             if (t["pin"], t["related_pin"], t["timing_type"], t["table"]) == (PIN, CLOCK, timing_type, name)]
    if not found:
        raise StudyError(f"the kit's Liberty has no {what}")
    if len(found) > 1:
        raise StudyError(f"the kit's Liberty has {len(found)} tables {what}")
    table = found[0]
    if table["index_2"] is None:
        raise StudyError(f"the kit's {what} has no related pin index")
    row = _position(table["index_1"], constrained, "constrained pin transition", what)
    column = _position(table["index_2"], related, "related pin transition", what)
    return table["values"][row][column]


def kit_values(tables, study):
    return [kit_value(tables, case.check, case.edge, case.constrained, case.related) for case in study]


def assemble(study, found, tables):
    """One row per search, with our value and the kit's in ps."""
    if len(found) != len(study):
        raise StudyError(f"{len(found)} search results for {len(study)} searches")
    rows = []
    for case, edge, kit_ns in zip(study, found, kit_values(tables, study)):
        ours, theirs = edge.value * 1e12, kit_ns * 1e3
        rows.append({
            "check": case.check,
            "edge": case.edge,
            "constrained_ns": case.constrained,
            "related_ns": case.related,
            "criterion": case.pushout.name,
            "ours_ps": ours,
            "kit_ps": theirs,
            "difference_ps": ours - theirs,
            "runs": edge.runs,
            "interval_ps": edge.interval * 1e12,
        })
    return rows


def median_shares(rows):
    """For each criterion, the median of |ours - kit| over |kit|."""
    shares = {}
    for row in rows:
        if row["kit_ps"] == 0:
            raise StudyError(f"the kit's {row['check']} {row['edge']} is zero at {row['constrained_ns']:g} ns, "
                             "so it gives no relative difference")
        shares.setdefault(row["criterion"], []).append(abs(row["difference_ps"]) / abs(row["kit_ps"]))
    return {name: statistics.median(values) for name, values in shares.items()}


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["check"], row["edge"], f"{row['constrained_ns']:g}", f"{row['related_ns']:g}",
                             row["criterion"], f"{row['ours_ps']:.3f}", f"{row['kit_ps']:.3f}",
                             f"{row['difference_ps']:.3f}", row["runs"], f"{row['interval_ps']:.3f}"])
    return path


def table_text(rows):
    """Our value under each criterion beside the kit's, one line per check, edge and point."""
    names = list(dict.fromkeys(row["criterion"] for row in rows))
    groups = {}
    for row in rows:
        key = (row["check"], row["edge"], row["constrained_ns"], row["related_ns"])
        groups.setdefault(key, {"kit": row["kit_ps"]})[row["criterion"]] = row["ours_ps"]
    header = ["check", "edge", "slews (ns)"] + names + ["kit"]
    body = [[check, edge, f"{constrained:g}, {related:g}"] + [f"{values[name]:.1f}" for name in names + ["kit"]]
            for (check, edge, constrained, related), values in groups.items()]
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    return "\n".join("  ".join(cell.rjust(width) if column > 2 else cell.ljust(width)
                               for column, (cell, width) in enumerate(zip(line, widths))).rstrip()
                     for line in [header] + body)


def run(build, out=sys.stdout):
    build = Path(build)
    netlist = extracted_netlist(CELL, build / "extracted")
    tables = kit_tables(kit.liberty_path(CORNER))
    study = cases()
    # every kit value is read before the first run, so a bad table costs no simulation
    kit_values(tables, study)
    start = time.monotonic()
    with pool.Pool(build / "run" / "definition") as workers:
        count = workers.count
        print(f"{len(study)} searches of {CELL} at {CORNER}, {count} workers", file=out, flush=True)
        found = workers.map(search_case, [(str(netlist), case) for case in study])
    seconds = time.monotonic() - start
    rows = assemble(study, found, tables)
    path = write_csv(build / "report" / "definition.csv", rows)
    print(f"setup and hold of {PIN} in ps, ours under each criterion and the kit's", file=out)
    print(table_text(rows), file=out)
    shares = median_shares(rows)
    print("median |ours - kit| / |kit|: " + ", ".join(f"{name} {share:.1%}" for name, share in shares.items()),
          file=out)
    print(f"{sum(row['runs'] for row in rows)} runs in {seconds:.1f} s on {count} workers", file=out)
    print(f"wrote {path}", file=out)
    return 0


def main(args):
    try:
        return run(args.build)
    except (StudyError, VoidPoint, SpiceError, FileNotFoundError) as error:
        print(f"definition study failed: {error}", file=sys.stderr)
        return 1
