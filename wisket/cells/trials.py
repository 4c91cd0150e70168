"""The cost of a fixed list of search trials, in CPU seconds and time points.

For each setup, hold, recovery, removal and pulse width search of a cell at
the fastest and slowest slew of the index, the study runs its reference, a
trial just past its edge and one just short of it. A search's three trials
run in one worker in that order, and the two others take their latest delay
and their reach from the reference, as in a search. The figures are the
yardstick that a change of step policy or of the session is measured against.
"""

import contextlib
import csv
import json
import os
import statistics
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..spice import decks, pool, steps
from ..spice.decks import VoidPoint, extracted_netlist
from ..spice.ngspice import SpiceError
from ..spice.stimulus import ramp_time
from . import constraints
from .kinds import cell_kind

CELLS = ("sg13g2_dfrbp_1", "sg13g2_sdfbbp_1")
CORNER = "tt"
SLEWS = (kit.SLEW_INDEX[0], kit.SLEW_INDEX[-1])
PINS = {"setup": "D", "hold": "D", "recovery": "RESET_B", "removal": "RESET_B", "pulse": "CLK"}
SEARCHES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"), ("recovery", "rise"),
            ("removal", "rise"), ("pulse", "high"), ("pulse", "low"))
# Edges in ps, each found by constraints.constraint or constraints.pulse_width
# over the whole bracket at 0.5 ps, with pin and clock at the same slew. The
# passing and failing trials lie MARGIN either side, inside the 8 ps half width
# that a grid search brackets its guess with, so they stand for the trials that a search makes most.
FOUND_EDGES = {
    ("sg13g2_dfrbp_1", 0.0186, "setup", "rise"): 166.69,
    ("sg13g2_dfrbp_1", 0.0186, "setup", "fall"): 149.43,
    ("sg13g2_dfrbp_1", 0.0186, "hold", "rise"): -15.71,
    ("sg13g2_dfrbp_1", 0.0186, "hold", "fall"): -30.50,
    ("sg13g2_dfrbp_1", 0.0186, "recovery", "rise"): 171.92,
    ("sg13g2_dfrbp_1", 0.0186, "removal", "rise"): -115.54,
    ("sg13g2_dfrbp_1", 0.0186, "pulse", "high"): 100.16,
    ("sg13g2_dfrbp_1", 0.0186, "pulse", "low"): 161.65,
    ("sg13g2_dfrbp_1", 2.5074, "setup", "rise"): 420.90,
    ("sg13g2_dfrbp_1", 2.5074, "setup", "fall"): 409.82,
    ("sg13g2_dfrbp_1", 2.5074, "hold", "rise"): -257.56,
    ("sg13g2_dfrbp_1", 2.5074, "hold", "fall"): -284.10,
    ("sg13g2_dfrbp_1", 2.5074, "recovery", "rise"): 464.66,
    ("sg13g2_dfrbp_1", 2.5074, "removal", "rise"): -430.24,
    ("sg13g2_dfrbp_1", 2.5074, "pulse", "high"): 607.19,
    ("sg13g2_dfrbp_1", 2.5074, "pulse", "low"): 453.69,
    ("sg13g2_sdfbbp_1", 0.0186, "setup", "rise"): 160.52,
    ("sg13g2_sdfbbp_1", 0.0186, "setup", "fall"): 205.51,
    ("sg13g2_sdfbbp_1", 0.0186, "hold", "rise"): -111.84,
    ("sg13g2_sdfbbp_1", 0.0186, "hold", "fall"): -120.78,
    ("sg13g2_sdfbbp_1", 0.0186, "recovery", "rise"): 69.32,
    ("sg13g2_sdfbbp_1", 0.0186, "removal", "rise"): -30.81,
    ("sg13g2_sdfbbp_1", 0.0186, "pulse", "high"): 100.66,
    ("sg13g2_sdfbbp_1", 0.0186, "pulse", "low"): 142.31,
    ("sg13g2_sdfbbp_1", 2.5074, "setup", "rise"): 447.74,
    ("sg13g2_sdfbbp_1", 2.5074, "setup", "fall"): 330.77,
    ("sg13g2_sdfbbp_1", 2.5074, "hold", "rise"): -424.70,
    ("sg13g2_sdfbbp_1", 2.5074, "hold", "fall"): -274.19,
    ("sg13g2_sdfbbp_1", 2.5074, "recovery", "rise"): 119.59,
    ("sg13g2_sdfbbp_1", 2.5074, "removal", "rise"): -82.26,
    ("sg13g2_sdfbbp_1", 2.5074, "pulse", "high"): 540.44,
    ("sg13g2_sdfbbp_1", 2.5074, "pulse", "low"): 488.01,
}
MARGIN = 4e-12
COLUMNS = ("cell", "slew_ns", "kind", "runs", "reruns", "median_seconds", "median_points", "seconds_per_1000_points")


class StudyError(RuntimeError):
    """The study cannot give its figures: no runs, a run without a time vector, or a trial on the wrong side."""


@dataclass(frozen=True)
class Trial:
    """One transient of the list; offset is the setup, hold, recovery or removal margin or the pulse width, in s."""

    cell: str
    slew: float
    check: str
    edge: str
    offset: float
    role: str

    @property
    def pin(self):
        return PINS[self.check]

    @property
    def kind(self):
        if self.check == "pulse":
            return f"CLK {self.edge} pulse"
        return f"{self.check} of {self.pin}"

    def describe(self):
        where = self.kind
        if self.check != "pulse":
            where += " rising" if self.edge == "rise" else " falling"
        return f"{self.cell}, {where}, {self.role} at {self.offset * 1e12:.2f} ps, slew {self.slew:g} ns"


@dataclass(frozen=True)
class Record:
    """What one trial cost, whether it passed and with what delay, and whether it ran again with fine steps."""

    trial: Trial
    seconds: float
    points: int
    load_seconds: float | None = None
    passed: bool | None = None
    delay: float | None = None
    rerun: bool = False


def reference_offset(check, slew):
    """Where a search runs its reference: the long end of its bracket, or the short end for removal."""
    ramp = ramp_time(slew)
    if check == "pulse":
        return ramp + 2.0e-9
    span = constraints.constraint_span(ramp, ramp)
    return -span if constraints.holding(check) else span


def searches(cells=CELLS):
    """The fixed list as searches of three trials each, reference first."""
    listed = []
    for cell in cells:
        if cell not in CELLS:
            raise StudyError(f"the study has no edges of {cell}; its cells are {', '.join(CELLS)}")
        for slew in SLEWS:
            for check, edge in SEARCHES:
                found = FOUND_EDGES[(cell, slew, check, edge)] * 1e-12
                listed.append((Trial(cell, slew, check, edge, reference_offset(check, slew), "reference"),
                               Trial(cell, slew, check, edge, found + MARGIN, "pass"),
                               Trial(cell, slew, check, edge, found - MARGIN, "fail")))
    return listed


def trials(cells=CELLS):
    return [trial for search in searches(cells) for trial in search]


def record(trial, run, seconds, load_seconds=None, passed=None, delay=None, rerun=False):
    """The figures of one run; a run with no time vector has no points to count and fails."""
    if run.time is None or np.ndim(run.time) != 1 or len(run.time) == 0:
        raise StudyError(f"{trial.describe()}: the run has no time vector, so its time points cannot be counted")
    if not seconds >= 0:
        raise StudyError(f"{trial.describe()}: {seconds!r} s is not a duration")
    return Record(trial, float(seconds), len(run.time), load_seconds, passed, delay, rerun)


def median(values):
    values = list(values)
    if not values:
        raise StudyError("no values to take a median of")
    return statistics.median(values)


def rerun_count(records):
    """How many windowed runs ran again with fine steps."""
    return sum(item.rerun for item in records)


def group(records):
    """Records by cell, slew and kind, in the order that each group first appears."""
    if not records:
        raise StudyError("no runs to group")
    groups = {}
    for item in records:
        groups.setdefault((item.trial.cell, item.trial.slew, item.trial.kind), []).append(item)
    return groups


def summary(records):
    """One row per cell, slew and kind: runs, reruns, median CPU seconds and points, seconds per 1000 points."""
    rows = []
    for (cell, slew, kind), items in group(records).items():
        rows.append({
            "cell": cell,
            "slew_ns": slew,
            "kind": kind,
            "runs": len(items),
            "reruns": rerun_count(items),
            "median_seconds": median([item.seconds for item in items]),
            "median_points": median([item.points for item in items]),
            "seconds_per_1000_points": median([1000 * item.seconds / item.points for item in items]),
        })
    return rows


def judge(records):
    """Each reference must set up its search, and each other trial land on its own side of the edge.

    A reference captures, but for removal, whose reference is the short end
    where the clock still captures through the release.
    """
    misses = []
    for item in records:
        trial = item.trial
        wanted = not constraints.holding(trial.check) if trial.role == "reference" else trial.role == "pass"
        if item.passed is None or bool(item.passed) != wanted:
            outcome = "gives no outcome" if item.passed is None else ("passes" if item.passed else "fails")
            misses.append(f"{trial.describe()} {outcome}")
    if misses:
        raise StudyError("trials on the wrong side of their edge, so FOUND_EDGES no longer holds: "
                         + "; ".join(misses))


def load_deck(cell, netlist):
    """Load the cell's deck unless this worker holds it already, and give the seconds that took."""
    session = pool.session()
    key = (cell, CORNER, str(netlist))
    if session.current == key:
        return None
    start = time.process_time()
    deck, _ = decks.build_deck(cell, CORNER, str(netlist), cell_kind(cell).outputs)
    session.load(key, deck)
    return time.process_time() - start


@contextlib.contextmanager
def timed_simulate():
    """Time every transient of the searches in CPU seconds and keep its run, then put simulate back."""
    taken = []

    def simulate(run, outputs):
        start = time.process_time()
        decks.simulate(run, outputs)
        taken.append((run, time.process_time() - start))
        return run

    saved = constraints.simulate
    constraints.simulate = simulate
    try:
        yield taken
    finally:
        constraints.simulate = saved


def _run_trial(netlist, trial, latest, reach):
    kind = cell_kind(trial.cell)
    vdd = kit.CORNERS[CORNER].vdd
    ramp = ramp_time(trial.slew)
    if trial.check == "pulse":
        return constraints.pulse_trial(kind, trial.cell, CORNER, netlist, trial.pin, trial.edge, trial.offset, ramp,
                                       0, vdd, latest, reach)
    return constraints.constraint_trial(kind, trial.cell, CORNER, netlist, trial.check, trial.edge, trial.offset,
                                        ramp, ramp, vdd, trial.pin, None, latest, reach)


def measure(netlists, search, policy=steps.WINDOWS):
    """Run one search's trials in this worker under a step policy and time each transient alone."""
    return steps.under(policy, _measure, netlists, search)


def _measure(netlists, search):
    session = pool.session()
    records, latest, reach = [], None, constraints.REFERENCE_REACH
    for trial in search:
        netlist = netlists[trial.cell]
        load_seconds = load_deck(trial.cell, netlist)
        loads, reruns = session.loads, steps.reruns
        with timed_simulate() as taken:
            passed, delay, run = _run_trial(netlist, trial, latest, reach)
        if session.loads != loads:
            raise StudyError(f"{trial.describe()}: the deck was loaded again inside the trial, so its seconds "
                             "hold the load")
        if len(taken) != 1:
            raise StudyError(f"{trial.describe()}: {len(taken)} transients where one was expected")
        if trial.role == "reference":
            reach = constraints.trial_reach(run)
            latest = None if delay is None else constraints.PUSHOUT.latest(delay)
        records.append(record(trial, run, taken[0][1], load_seconds, passed, delay, steps.reruns > reruns))
    return records


def write_list(path, listed):
    """The list as plain data, a search of three trials at a time, for a run of other code."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([[{**asdict(trial), "pin": trial.pin} for trial in search] for search in listed],
                               indent=1) + "\n")
    return path


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["cell"], f"{row['slew_ns']:g}", row["kind"], row["runs"], row["reruns"],
                             f"{row['median_seconds']:.4f}", f"{row['median_points']:g}",
                             f"{row['seconds_per_1000_points']:.4f}"])
    return path


def table_text(rows):
    header = ["cell", "slew (ns)", "kind", "runs", "reruns", "median s", "median points", "s per 1000 points"]
    body = [[row["cell"], f"{row['slew_ns']:g}", row["kind"], str(row["runs"]), str(row["reruns"]),
             f"{row['median_seconds']:.3f}", f"{row['median_points']:g}", f"{row['seconds_per_1000_points']:.3f}"]
            for row in rows]
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) if column < 3 else cell.rjust(width)
                               for column, (cell, width) in enumerate(zip(line, widths))).rstrip()
                     for line in [header] + body)


def _workers(count):
    return f"{count} worker" if count == 1 else f"{count} workers"


def _load_average():
    return "/".join(f"{value:.2f}" for value in os.getloadavg())


def run(build, cells, workers, command, policy=steps.WINDOWS, listing=None, out=None):
    out = out or sys.stdout
    build = Path(build)
    listed = searches(cells)
    if listing is not None:
        print(f"wrote {write_list(listing, listed)}, {len(listed)} searches", file=out)
        return 0
    netlists = {cell: str(extracted_netlist(cell, build / "extracted")) for cell in cells}
    print(f"command: {command}", file=out)
    print(f"{3 * len(listed)} trial transients of {', '.join(cells)} at {CORNER}, {policy} steps, "
          f"{_workers(workers)}, {time.strftime('%d %B %Y %H:%M %Z')}, {os.cpu_count()} cores with load average "
          f"{_load_average()}", file=out, flush=True)
    start = time.monotonic()
    with pool.Pool(build / "run_trials", count=workers) as running:
        found = running.map(measure, [(netlists, search, policy) for search in listed])
    seconds = time.monotonic() - start
    records = [item for search in found for item in search]
    judge(records)
    rows = summary(records)
    path = write_csv(build / "report" / "trials.csv", rows)
    print(table_text(rows), file=out)
    loads = [item.load_seconds for item in records if item.load_seconds is not None]
    print("deck loads: " + ", ".join(f"{value:.3f} s" for value in loads), file=out)
    print(f"{len(records)} runs, {sum(item.seconds for item in records):.1f} CPU s in transients, "
          f"{seconds:.1f} s wall on {_workers(workers)}, load average {_load_average()} at the end; "
          f"{rerun_count(records)} windowed runs ran again with fine steps", file=out)
    print(f"wrote {path}", file=out)
    return 0


def main(args):
    if args.workers < 1:
        print(f"trials study failed: --workers {args.workers} is not a count of workers", file=sys.stderr)
        return 1
    try:
        return run(args.build, args.cell or list(CELLS), args.workers, args.command_line, args.steps, args.list)
    except (StudyError, VoidPoint, SpiceError, FileNotFoundError) as error:
        print(f"trials study failed: {error}", file=sys.stderr)
        return 1
