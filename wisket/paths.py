"""Whole timed paths of the coupled net cases, OpenSTA against transistor level.

A case's victim path runs from the launching clock pin of its driver through
the distributed net to every receiving pin. OpenSTA times it with our Liberty
under each delay calculator, and one transistor-level run of the case, with
the aggressor held quiet by its own driver, is the reference.
"""

import csv
import math
import os
import shutil
import statistics
import sys
import tomllib
from pathlib import Path

from . import kit, liberty, sta
from .cells.constraint_bench import BenchError, check_header
from .cells.kinds import CELL_KINDS
from .nets import case as net_cases
from .nets import check, playback
from .spice import pool
from .spice.decks import VoidPoint
from .spice.ngspice import SpiceError

CASES = Path("tests/cases")
CI_CASES = CASES / "ci.toml"
# (delay calculator, SPEF of the case) of each OpenSTA run
RUNS = (("lumped_cap", "net_c1.spef"), ("dmp_ceff_elmore", "net_pi.spef"), ("arnoldi", "net_c0.spef"),
        ("arnoldi", "net_c1.spef"), ("arnoldi", "net_c2.spef"))
# the run that the path_delay row holds
GATED = ("dmp_ceff_elmore", "net_pi.spef")
EDGES = ("rise", "fall")
# the levels at which the quiet aggressor is held in the transistor-level runs; a timer knows neither
LEVELS = (0, 1)
COLUMNS = ("case", "corner", "aggressor_level", "calculator", "spef", "receiver", "edge", "sta_delay_ps",
           "spice_delay_ps", "delay_error_pct", "sta_slew_ps", "spice_slew_ps", "slew_error_pct")


class PathError(ValueError):
    """A path that cannot be compared: a receiver or edge missing on one side, or a figure that is no time."""


def error_pct(timed, reference):
    """The error of a timed figure against its transistor-level reference, in percent of the reference."""
    for name, value in (("timed", timed), ("reference", reference)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PathError(f"the {name} figure {value!r} is not a time")
    if not reference > 0:
        raise PathError(f"the reference {reference:.4g} s is not a positive time")
    return 100 * abs(timed - reference) / reference


def compare(case, corner, level, calculator, spef, timed, reference):
    """One row for each receiver and edge, holding OpenSTA's figures beside the transistor-level ones."""
    if set(timed) != set(reference):
        raise PathError(f"{case}: OpenSTA timed {sorted(timed)}, the transistor run {sorted(reference)}")
    rows = []
    for receiver in sorted(reference):
        for edge in EDGES:
            if edge not in timed[receiver] or edge not in reference[receiver]:
                raise PathError(f"{case}: {receiver} has no {edge} edge on both sides")
            (sta_delay, sta_slew), (spice_delay, spice_slew) = timed[receiver][edge], reference[receiver][edge]
            rows.append({"case": case, "corner": corner, "aggressor_level": level, "calculator": calculator,
                         "spef": spef,
                         "receiver": receiver, "edge": edge, "sta_delay": sta_delay, "spice_delay": spice_delay,
                         "delay_error_pct": error_pct(sta_delay, spice_delay), "sta_slew": sta_slew,
                         "spice_slew": spice_slew, "slew_error_pct": error_pct(sta_slew, spice_slew)})
    return rows


def worst(rows):
    """The row whose path delay is furthest from the transistor level."""
    if not rows:
        raise PathError("no paths to judge")
    return max(rows, key=lambda row: row["delay_error_pct"])


def summary(rows):
    """Worst and median delay error of each calculator and SPEF, in the order of RUNS."""
    found = {}
    for row in rows:
        found.setdefault((row["calculator"], row["spef"]), []).append(row["delay_error_pct"])
    if not found:
        raise PathError("no paths to summarise")
    order = [run for run in RUNS if run in found] + sorted(set(found) - set(RUNS))
    return [(calculator, spef, len(found[(calculator, spef)]), max(found[(calculator, spef)]),
             statistics.median(found[(calculator, spef)])) for calculator, spef in order]


def ci_cases(path=CI_CASES):
    """The case folders that the paths bench runs, from the fixed list of ci.toml."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing")
    try:
        names = tomllib.loads(path.read_text()).get("cases")
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{path}: {error}") from None
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise PathError(f"{path} gives no list of case names under cases")
    if len(set(names)) != len(names):
        raise PathError(f"{path} names a case twice")
    folders = [path.parent / name for name in names]
    for folder in folders:
        if not (folder / "case.toml").is_file():
            raise PathError(f"{path} names {folder.name}, which has no case.toml under {path.parent}")
    return folders


def netlist_folder(signoff_netlist, netlists, out):
    """A folder of one netlist per cell, each cell that signoff's netlist holds taken from it and the rest from
    the folder of extracted cells, so that the bench simulates the very circuit that signoff names."""
    signoff_netlist, netlists, out = Path(signoff_netlist), Path(netlists), Path(out)
    if not signoff_netlist.is_file():
        raise PathError(f"{signoff_netlist} is missing")
    text = signoff_netlist.read_text()
    named = {words[1] for words in (line.split() for line in text.splitlines())
             if len(words) > 1 and words[0].lower() == ".subckt"}
    if not named & set(CELL_KINDS):
        raise PathError(f"{signoff_netlist} holds none of our cells")
    out.mkdir(parents=True, exist_ok=True)
    for cell in CELL_KINDS:
        source = signoff_netlist if cell in named else netlists / f"{cell}.spice"
        if not source.is_file():
            raise PathError(f"{source} is missing")
        shutil.copyfile(source, out / f"{cell}.spice")
    return out, sorted(named & set(CELL_KINDS))


def reference(result):
    """The transistor-level delay and slew of each receiver and edge of a path run, less the driver's own pin."""
    driver = result.nodes[0]
    return {node: {edge: (result.delay[(node, edge)], result.slew[(node, edge)]) for edge in EDGES}
            for node in result.nodes if node != driver}


def timed(folder, lib, calculator, spef, out):
    """OpenSTA's path delay and slew of each receiver and edge, from a run whose SDF reads back the same."""
    found = sta.victim_paths(folder, lib, calculator, spef, out)
    return {node: {edge: (arrival.delay, arrival.slew) for edge, arrival in edges.items()}
            for node, edges in found.arrivals.items()}


def measure(folders, lib, runs, run_root, netlists, workers=None):
    """Every row of the cases under each OpenSTA run, against a transistor-level run of each case with the
    aggressor held at each level."""
    count = min(len(folders), workers or pool.workers())
    results = {level: playback.play_all(folders, netlists, level, root=run_root / "spice", count=count)
               for level in LEVELS}
    rows = []
    for number, folder in enumerate(folders):
        found = {run: timed(folder, lib, *run, run_root / "sdf") for run in runs}
        for level in LEVELS:
            result = results[level][number]
            if (result.case, result.aggressor_level) != (folder.name, level):
                raise PathError(f"the path run of {folder.name} held at {level} came back as {result.case} "
                                f"held at {result.aggressor_level}")
            for calculator, spef in runs:
                rows += compare(folder.name, result.corner, level, calculator, spef, found[(calculator, spef)],
                                reference(result))
    return rows


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["case"], row["corner"], row["aggressor_level"], row["calculator"], row["spef"],
                             row["receiver"], row["edge"],
                             f"{row['sta_delay'] * 1e12:.3f}", f"{row['spice_delay'] * 1e12:.3f}",
                             f"{row['delay_error_pct']:.3f}", f"{row['sta_slew'] * 1e12:.3f}",
                             f"{row['spice_slew'] * 1e12:.3f}", f"{row['slew_error_pct']:.3f}"])
    return path


def print_rows(rows, out):
    for row in rows:
        print(f"{row['case']} {row['receiver']} {row['edge']}, aggressor held at {row['aggressor_level']}: "
              f"{row['calculator']} on {row['spef']} "
              f"{row['sta_delay'] * 1e12:.2f} ps, ngspice {row['spice_delay'] * 1e12:.2f} ps, "
              f"{row['delay_error_pct']:.2f}%", file=out)


def bench(args, out=None):
    """The paths bench of signoff: the fixed CI cases under dmp_ceff_elmore on net_pi.spef."""
    out = out or sys.stdout
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if corner not in kit.CORNERS:
        print(f"paths bench failed: corner {corner!r} is not one of {', '.join(kit.CORNERS)}", file=sys.stderr)
        return 2
    lib = Path(args.lib or f"lib/wisket_{corner}.lib")
    run_root = Path(os.environ.get("SIGNOFF_DIR", "build")) / "run" / "paths"
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        if header:
            check_header(header, corner)
        folders = ci_cases(args.cases)
        netlists = Path(args.netlists)
        signoff_netlist = os.environ.get("SIGNOFF_NETLIST")
        if signoff_netlist:
            netlists, taken = netlist_folder(signoff_netlist, netlists, run_root / "netlists")
            print(f"{', '.join(taken)} from {signoff_netlist}, the other cells from {args.netlists}", file=out)
        for folder in folders:
            made = net_cases.read(folder / "case.toml").corner
            if made != corner:
                raise PathError(f"{folder.name} is written at {made}, not {corner}")
        rows = measure(folders, lib, [GATED], run_root, netlists)
        print_rows(rows, out)
        found = worst(rows)
        print(f"{len(rows)} path edges of {len(folders)} cases at both aggressor levels; worst {found['case']} "
              f"{found['receiver']} {found['edge']} held at {found['aggressor_level']}", file=out)
        print(f"delay_error_pct = {found['delay_error_pct']:.4f}", file=out)
        return 0
    except (PathError, BenchError, VoidPoint, SpiceError, sta.StaError, net_cases.CaseError, liberty.LibertyError,
            FileNotFoundError) as error:
        print(f"paths bench failed: {error}", file=sys.stderr)
        return 1


def study(args, out=None):
    """Every case at the corner it is written at, under every calculator, into build/report/paths.csv."""
    out = out or sys.stdout
    build = Path(args.build)
    try:
        folders = check.case_folders(args.cases)
        corners = sorted({net_cases.read(folder / "case.toml").corner for folder in folders})
        rows = []
        for corner in corners:
            chosen = [folder for folder in folders if net_cases.read(folder / "case.toml").corner == corner]
            lib = Path(args.lib_dir) / f"wisket_{corner}.lib"
            rows += measure(chosen, lib, RUNS, build / "run_paths", args.netlists, args.workers)
        path = write_csv(build / "report" / "paths.csv", rows)
        print(f"{len(folders)} cases at {', '.join(corners)}, {len(rows)} rows; wrote {path}", file=out)
        print("aggressor  calculator       spef          edges  worst %  median %", file=out)
        for level in LEVELS + (None,):
            chosen = [row for row in rows if level is None or row["aggressor_level"] == level]
            for calculator, spef, count, largest, middle in summary(chosen):
                print(f"{'both' if level is None else f'held {level}':<9}  {calculator:<16} {spef:<13} {count:>5}  "
                      f"{largest:7.2f}  {middle:8.2f}", file=out)
        return 0
    except (PathError, VoidPoint, SpiceError, sta.StaError, net_cases.CaseError, check.NetCheckError,
            liberty.LibertyError, FileNotFoundError) as error:
        print(f"paths study failed: {error}", file=sys.stderr)
        return 1
