"""The cost of a trial transient of sg13g2_dfrbp_1, in seconds and time points.

The study runs a fixed list of search trials and CLK to Q runs at the fastest
and slowest slew of the index and times each transient alone. A worker loads
the deck before its first trial and reports that load apart. The figures are
the yardstick that a change of step policy is measured against.
"""

import contextlib
import csv
import os
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..spice import decks, pool, steps
from ..spice.decks import VoidPoint, extracted_netlist
from ..spice.ngspice import SpiceError
from ..spice.stimulus import ramp_time
from . import benches, constraints
from .kinds import cell_kind

CELL = "sg13g2_dfrbp_1"
CORNER = "tt"
SLEWS = (kit.SLEW_INDEX[0], kit.SLEW_INDEX[-1])
CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")
LEVELS = ("high", "low")
DELAY_LOADS = (0.001, 0.3)  # pF
# A delay run has no offset to vary, so each is run three times for a median of its seconds.
DELAY_REPEATS = 3
# Edges in ps, from constraints.constraint and constraints.pulse_width over the
# whole bracket at 0.5 ps, with pin and clock at the same slew. The passing and
# failing trials lie MARGIN either side, inside the 8 ps half width that a grid
# search brackets its guess with, so they stand for the trials that a search makes most.
FOUND_EDGES = {
    (0.0186, "setup", "rise"): 166.69,
    (0.0186, "setup", "fall"): 149.43,
    (0.0186, "hold", "rise"): -15.71,
    (0.0186, "hold", "fall"): -30.50,
    (0.0186, "pulse", "high"): 100.16,
    (0.0186, "pulse", "low"): 161.65,
    (2.5074, "setup", "rise"): 420.90,
    (2.5074, "setup", "fall"): 409.82,
    (2.5074, "hold", "rise"): -257.56,
    (2.5074, "hold", "fall"): -284.10,
    (2.5074, "pulse", "high"): 607.19,
    (2.5074, "pulse", "low"): 453.69,
}
MARGIN = 4e-12
COLUMNS = ("slew_ns", "kind", "runs", "median_seconds", "median_points", "seconds_per_1000_points")


class StudyError(RuntimeError):
    """The study cannot give its figures: no runs, a run without a time vector, or a trial on the wrong side."""


@dataclass(frozen=True)
class Trial:
    """One transient of the list; offset is the setup or hold margin or the pulse width, in s."""

    slew: float
    check: str
    edge: str = ""
    offset: float | None = None
    role: str = "delay"
    load: float = constraints.CONSTRAINT_LOAD

    @property
    def kind(self):
        if self.check in CHECKS:
            return f"{self.check} of D"
        if self.check == "pulse":
            return f"CLK {self.edge} pulse"
        return f"CLK to Q, {self.load * 1e3:g} fF"

    def describe(self):
        where = self.kind
        if self.check in CHECKS:
            where += " rising" if self.edge == "rise" else " falling"
        at = "" if self.offset is None else f" at {self.offset * 1e12:.2f} ps"
        return f"{where}, {self.role}{at}, slew {self.slew:g} ns"


@dataclass(frozen=True)
class Record:
    """What one trial cost, and for a search trial whether it captured and with what delay."""

    trial: Trial
    seconds: float
    points: int
    load_seconds: float | None = None
    captured: bool | None = None
    delay: float | None = None
    # a windowed run that ran again with fine steps
    rerun: bool = False


def long_end(check, slew):
    """The long end of a search's bracket, where its reference trial runs."""
    ramp = ramp_time(slew)
    if check == "pulse":
        return ramp + 2.0e-9
    return constraints.constraint_span(ramp, ramp)


def trials():
    """The fixed list, in the order that one worker runs it: each reference before its other trials."""
    listed = []
    for slew in SLEWS:
        for check, edges in (("setup", EDGES), ("hold", EDGES), ("pulse", LEVELS)):
            for edge in edges:
                found = FOUND_EDGES[(slew, check, edge)] * 1e-12
                listed += [Trial(slew, check, edge, long_end(check, slew), "reference"),
                           Trial(slew, check, edge, found + MARGIN, "pass"),
                           Trial(slew, check, edge, found - MARGIN, "fail")]
        for load in DELAY_LOADS:
            listed += [Trial(slew, "delay", load=load)] * DELAY_REPEATS
    return listed


def record(trial, run, seconds, load_seconds=None, captured=None, delay=None, rerun=False):
    """The figures of one run; a run with no time vector has no points to count and fails."""
    if run.time is None or np.ndim(run.time) != 1 or len(run.time) == 0:
        raise StudyError(f"{trial.describe()}: the run has no time vector, so its time points cannot be counted")
    if not seconds >= 0:
        raise StudyError(f"{trial.describe()}: {seconds!r} s is not a duration")
    return Record(trial, float(seconds), len(run.time), load_seconds, captured, delay, rerun)


def median(values):
    values = list(values)
    if not values:
        raise StudyError("no values to take a median of")
    return statistics.median(values)


def rerun_count(records):
    """How many windowed runs ran again with fine steps."""
    return sum(item.rerun for item in records)


def group(records):
    """Records by slew and kind, in the order that each group first appears."""
    if not records:
        raise StudyError("no runs to group")
    groups = {}
    for item in records:
        groups.setdefault((item.trial.slew, item.trial.kind), []).append(item)
    return groups


def summary(records):
    """One row per slew and kind: runs, median seconds, median points, and seconds per 1000 points."""
    rows = []
    for (slew, kind), items in group(records).items():
        rows.append({
            "slew_ns": slew,
            "kind": kind,
            "runs": len(items),
            "median_seconds": median([item.seconds for item in items]),
            "median_points": median([item.points for item in items]),
            "seconds_per_1000_points": median([1000 * item.seconds / item.points for item in items]),
        })
    return rows


def judge(records):
    """Each passing and failing trial must land on its side of the edge, with the reference's pushout."""
    searches = {}
    for item in records:
        if item.trial.role != "delay":
            trial = item.trial
            searches.setdefault((trial.slew, trial.check, trial.edge), []).append(item)
    misses = []
    for items in searches.values():
        references = [item for item in items if item.trial.role == "reference"]
        if len(references) != 1 or not references[0].captured:
            misses.append(f"{items[0].trial.describe()}: no single reference that captures")
            continue
        latest = constraints.PUSHOUT.latest(references[0].delay)
        for item in items:
            if item.trial.role == "reference":
                continue
            passed = bool(item.captured) and item.delay <= latest
            if passed != (item.trial.role == "pass"):
                misses.append(f"{item.trial.describe()} {'passes' if passed else 'fails'}")
    if misses:
        raise StudyError("trials on the wrong side of their edge, so FOUND_EDGES no longer holds: "
                         + "; ".join(misses))


def load_deck(netlist):
    """Load the cell's deck unless this worker holds it already, and give the seconds that took."""
    session = pool.session()
    key = (CELL, CORNER, str(netlist))
    if session.current == key:
        return None
    start = time.perf_counter()
    deck, _ = decks.build_deck(CELL, CORNER, str(netlist), cell_kind(CELL).outputs)
    session.load(key, deck)
    return time.perf_counter() - start


@contextlib.contextmanager
def timed_simulate():
    """Time every transient of the benches for the span of one trial and keep its run.

    clock_arcs keeps its run to itself, so the study swaps a timing simulate
    into both bench modules and puts theirs back afterwards.
    """
    taken = []

    def simulate(run, outputs):
        start = time.perf_counter()
        decks.simulate(run, outputs)
        taken.append((run, time.perf_counter() - start))
        return run

    saved = constraints.simulate, benches.simulate
    constraints.simulate = benches.simulate = simulate
    try:
        yield taken
    finally:
        constraints.simulate, benches.simulate = saved


def _run_trial(netlist, trial):
    kind = cell_kind(CELL)
    vdd = kit.CORNERS[CORNER].vdd
    ramp = ramp_time(trial.slew)
    if trial.check in CHECKS:
        captured, delay, _ = constraints.constraint_trial(kind, CELL, CORNER, netlist, trial.check, trial.edge,
                                                          trial.offset, ramp, ramp, vdd, None, None, None)
    elif trial.check == "pulse":
        captured, delay, _ = constraints.pulse_trial(kind, CELL, CORNER, netlist, kind.clock, trial.edge,
                                                     trial.offset, ramp, 0, vdd, None)
    else:
        benches.clock_arcs(CELL, CORNER, netlist, trial.slew, trial.load)
        captured, delay = None, None
    return captured, delay


def measure(netlist, trial, policy=steps.WINDOWS):
    """Run one trial in this worker under a step policy and time its transient alone."""
    return steps.under(policy, _measure, str(netlist), trial)


def _measure(netlist, trial):
    session = pool.session()
    load_seconds = load_deck(netlist)
    loads, reruns = session.loads, steps.reruns
    with timed_simulate() as taken:
        captured, delay = _run_trial(netlist, trial)
    if session.loads != loads:
        raise StudyError(f"{trial.describe()}: the deck was loaded again inside the trial, so its seconds "
                         "hold the load")
    if len(taken) != 1:
        raise StudyError(f"{trial.describe()}: {len(taken)} transients where one was expected")
    run, seconds = taken[0]
    return record(trial, run, seconds, load_seconds, captured, delay, steps.reruns > reruns)


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row['slew_ns']:g}", row["kind"], row["runs"], f"{row['median_seconds']:.4f}",
                             f"{row['median_points']:g}", f"{row['seconds_per_1000_points']:.4f}"])
    return path


def table_text(rows):
    header = ["slew (ns)", "kind", "runs", "median s", "median points", "s per 1000 points"]
    body = [[f"{row['slew_ns']:g}", row["kind"], str(row["runs"]), f"{row['median_seconds']:.3f}",
             f"{row['median_points']:g}", f"{row['seconds_per_1000_points']:.3f}"] for row in rows]
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) if column < 2 else cell.rjust(width)
                               for column, (cell, width) in enumerate(zip(line, widths))).rstrip()
                     for line in [header] + body)


def _workers(count):
    return f"{count} worker" if count == 1 else f"{count} workers"


def _load_average():
    return "/".join(f"{value:.2f}" for value in os.getloadavg())


def run(build, workers, command, policy=steps.WINDOWS, out=sys.stdout):
    build = Path(build)
    netlist = extracted_netlist(CELL, build / "extracted")
    study = trials()
    print(f"command: {command}", file=out)
    print(f"{len(study)} trial transients of {CELL} at {CORNER} on {netlist}, {policy} steps, {_workers(workers)}, "
          f"{time.strftime('%d %B %Y %H:%M %Z')}, {os.cpu_count()} cores with load average {_load_average()}",
          file=out, flush=True)
    start = time.monotonic()
    with pool.Pool(build / "run_trials", count=workers) as running:
        records = running.map(measure, [(str(netlist), trial, policy) for trial in study])
    seconds = time.monotonic() - start
    judge(records)
    rows = summary(records)
    path = write_csv(build / "report" / "trials.csv", rows)
    print(table_text(rows), file=out)
    loads = [item.load_seconds for item in records if item.load_seconds is not None]
    print("deck load, once per worker: " + ", ".join(f"{value:.3f} s" for value in loads), file=out)
    print(f"{len(records)} runs in {seconds:.1f} s wall on {_workers(workers)}, load average {_load_average()} "
          f"at the end; {rerun_count(records)} windowed runs ran again with fine steps", file=out)
    print(f"wrote {path}", file=out)
    return 0


def main(args):
    if args.workers < 1:
        print(f"trials study failed: --workers {args.workers} is not a count of workers", file=sys.stderr)
        return 1
    try:
        return run(args.build, args.workers, args.command_line, args.steps)
    except (StudyError, VoidPoint, SpiceError, FileNotFoundError) as error:
        print(f"trials study failed: {error}", file=sys.stderr)
        return 1
