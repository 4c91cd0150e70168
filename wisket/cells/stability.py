"""The step policies side by side, on a fixed set of grid points and on the constraint benches.

Each point runs once with every step at its fine cap, as all runs did before
the windows, and once with the windows of wisket.spice.steps. Every searched edge
must agree within 0.5 ps, every delay and slew within 0.5 ps or 0.5%, and each
bench's error ratio must move by less than 0.05.
"""

import math
import sys
import time
from pathlib import Path

from .. import kit, liberty, pending
from ..spice import pool, steps
from ..spice.decks import VoidPoint, extracted_netlist
from ..spice.ngspice import SpiceError
from . import benches, constraint_bench, constraints
from .kinds import cell_kind
from .trials import FOUND_EDGES

EDGE_LIMIT = 0.5e-12
SHARE_LIMIT = 0.005
RATIO_LIMIT = 0.05
CELL = "sg13g2_dfrbp_1"
CORNER = "tt"
BENCH_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_dfrbp_2")
# (slew in ns, load in pF), and for RESET_B the levels of CLK and D
CLOCK_POINTS = ((0.0186, 0.001), (0.3294, 0.0648), (2.5074, 0.3))
CLEAR_POINTS = ((0.0186, 0.001, 0, 0), (0.6408, 0.039, 1, 1), (2.5074, 0.3, 0, 1))


class StabilityError(RuntimeError):
    """The comparison cannot be made: a point missing from one side, or a figure that is not a number."""


def grid_points(netlist):
    """The fixed list: (name, kind, function, arguments), delay points first, then searches from found edges."""
    listed = []
    for slew, load in CLOCK_POINTS:
        listed.append((f"CLK arcs at {slew:g} ns, {load * 1e3:g} fF", "delay", benches.clock_arcs,
                       (CELL, CORNER, netlist, slew, load)))
    for slew, load, clock, data in CLEAR_POINTS:
        listed.append((f"RESET_B arcs at {slew:g} ns, {load * 1e3:g} fF, CLK {clock}, D {data}", "delay",
                       benches.clear_arc, (CELL, CORNER, netlist, slew, load, clock, data)))
    for (cell, slew, check, edge), found in FOUND_EDGES.items():
        if cell != CELL or check not in ("setup", "hold", "pulse"):
            continue
        guess = found * 1e-12
        if check == "pulse":
            name = f"CLK {edge} pulse width at {slew:g} ns"
            arguments = (CELL, CORNER, netlist, "CLK", edge, slew, 0, guess)
            listed.append((name, "edge", constraints.pulse_width, arguments))
        else:
            name = f"{check} {edge} of D at {slew:g} ns"
            arguments = (CELL, CORNER, netlist, check, edge, slew, slew, guess)
            listed.append((name, "edge", constraints.constraint, arguments))
    return listed


def counted(policy, function, *arguments):
    """Call function under a policy; gives its result and how many windowed runs ran again with fine steps."""
    before = steps.reruns
    return steps.under(policy, function, *arguments), steps.reruns - before


def run_point(policy, kind, function, arguments):
    """One point under one policy: a delay bench gives its figures, a search its edge, each with its reruns."""
    found, reruns = counted(policy, function, *arguments)
    if kind == "delay":
        figures, _ = found
        return {name: value for name, value in figures.items() if not name.endswith("_power")}, reruns
    return {"edge": found.value}, reruns


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StabilityError(f"{name} is {value!r}, not a number")
    return float(value)


def misses(name, old, new):
    """Where the new figures leave the old: an edge by over 0.5 ps, a delay or slew by over 0.5 ps and 0.5%."""
    if set(old) != set(new):
        raise StabilityError(f"{name}: the policies give {sorted(old)} and {sorted(new)}")
    if not old:
        raise StabilityError(f"{name}: no figures to compare")
    found = []
    for figure in sorted(old):
        before, after = _number(f"{name} {figure}", old[figure]), _number(f"{name} {figure}", new[figure])
        # the share is taken of the smaller value, so that the order of the policies does not matter
        limit = EDGE_LIMIT if figure == "edge" else max(EDGE_LIMIT, SHARE_LIMIT * min(abs(before), abs(after)))
        if abs(after - before) > limit:
            found.append(f"{name} {figure}: {before * 1e12:.3f} ps with fine steps, {after * 1e12:.3f} ps "
                         f"with windows, {abs(after - before) * 1e12:.3f} ps apart against {limit * 1e12:.3f} ps")
    return found


def ratio_move(name, old, new):
    """A bench whose error ratio moves by 0.05 or more between the policies."""
    old, new = _number(f"{name} old ratio", old), _number(f"{name} new ratio", new)
    if abs(new - old) >= RATIO_LIMIT:
        return [f"{name}: error_ratio {old:.4f} with fine steps, {new:.4f} with windows"]
    return []


def compare_points(workers, listed):
    """Run every point under both policies; gives rows of (name, figure, old, new) and the misses."""
    jobs = [(policy, kind, function, arguments) for policy in (steps.FINE, steps.WINDOWS)
            for _, kind, function, arguments in listed]
    found = workers.map(run_point, jobs)
    reruns = sum(count for _, count in found)
    found = [figures for figures, _ in found]
    old, new = found[:len(listed)], found[len(listed):]
    rows, missed = [], []
    for (name, _, _, _), before, after in zip(listed, old, new):
        missed += misses(name, before, after)
        rows += [(name, figure, before[figure], after[figure]) for figure in sorted(before)]
    return rows, missed, reruns


def compare_bench(workers, cell, lib, pending_path, extracted):
    """The constraint bench of one cell under both policies: rows per point, the two ratios, and the misses."""
    kind = cell_kind(cell)
    listed = {key for key, _ in pending.read(pending_path)}
    tables = constraint_bench.select(liberty.read_tables(lib, cell), kind, CORNER, listed)
    planned = constraint_bench.points(cell, CORNER, str(extracted_netlist(cell, extracted)), kind, tables)
    jobs = [job for _, _, point_jobs in planned for job in point_jobs]
    results, reruns = {}, 0
    for policy in (steps.FINE, steps.WINDOWS):
        found = workers.map(counted, [(policy, constraint_bench.direct, *job) for job in jobs])
        reruns += sum(count for _, count in found)
        found = [edge for edge, _ in found]
        results[policy] = (constraint_bench.compare(planned, found), sum(edge.runs for edge in found))
    (old_rows, old_runs), (new_rows, new_runs) = results[steps.FINE], results[steps.WINDOWS]
    rows, missed = [], []
    for (name, table_value, before), (_, _, after) in zip(old_rows, new_rows):
        missed += misses(f"{cell} {name}", {"edge": before}, {"edge": after})
        rows.append((f"{cell} {name}", "edge", before, after))
    old_ratio, new_ratio = constraint_bench.worst(old_rows)[0], constraint_bench.worst(new_rows)[0]
    missed += ratio_move(f"bench of {cell}", old_ratio, new_ratio)
    return rows, (old_ratio, new_ratio, old_runs, new_runs, reruns), missed


def largest_move(rows):
    """The row of (point, figure, fine, windows) whose figure moves most between the two policies."""
    if not rows:
        raise StabilityError("no figures to compare")
    return max(rows, key=lambda row: abs(row[3] - row[2]))


def run(build, lib, pending_path, workers, with_benches, out=sys.stdout):
    build = Path(build)
    netlist = str(extracted_netlist(CELL, build / "extracted"))
    rows, missed, ratios = [], [], {}
    start = time.monotonic()
    with pool.Pool(build / "run_stability", count=workers) as running:
        found, point_misses, reruns = compare_points(running, grid_points(netlist))
        rows += found
        missed += point_misses
        if with_benches:
            for cell in BENCH_CELLS:
                found, ratios[cell], bench_misses = compare_bench(running, cell, lib, pending_path,
                                                                  build / "extracted")
                rows += found
                missed += bench_misses
    report = build / "report" / "stability.csv"
    report.parent.mkdir(parents=True, exist_ok=True)
    with open(report, "w") as handle:
        handle.write("point,figure,fine_ps,windows_ps,difference_ps\n")
        for name, figure, before, after in rows:
            handle.write(f"\"{name}\",{figure},{before * 1e12:.3f},{after * 1e12:.3f},{(after - before) * 1e12:.3f}\n")
    largest = largest_move(rows)
    print(f"{len(rows)} figures, largest move {abs(largest[3] - largest[2]) * 1e12:.3f} ps at {largest[0]} "
          f"{largest[1]}", file=out)
    print(f"the fixed points ran {reruns} windowed runs again with fine steps", file=out)
    for cell, (old_ratio, new_ratio, old_runs, new_runs, again) in ratios.items():
        print(f"bench of {cell}: error_ratio {old_ratio:.4f} in {old_runs} runs with fine steps, "
              f"{new_ratio:.4f} in {new_runs} runs with windows, of which {again} ran again with fine steps",
              file=out)
    print(f"{time.monotonic() - start:.0f} s on {workers} workers; wrote {report}", file=out)
    for line in missed:
        print(f"miss: {line}", file=out)
    return 1 if missed else 0


def main(args):
    if args.workers < 1:
        print(f"stability study failed: --workers {args.workers} is not a count of workers", file=sys.stderr)
        return 1
    try:
        return run(args.build, args.lib, args.pending, args.workers, not args.points_only)
    except (StabilityError, VoidPoint, SpiceError, constraint_bench.BenchError, liberty.LibertyError,
            pending.PendingError, FileNotFoundError) as error:
        print(f"stability study failed: {error}", file=sys.stderr)
        return 1
