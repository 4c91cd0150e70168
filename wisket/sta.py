"""OpenSTA runs of our scripts, each of which must stay free of any warning."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .cells import kinds
from .nets import case as cases

STA = Path(__file__).resolve().parents[1] / "sta"
TIMEOUT = 120
NOISE = re.compile(r"^(Warning|Error)\b")
LOAD = re.compile(r"^wisket load (\S+) total (\S+) pin (\S+) wire (\S+)$")
PI = re.compile(r"^wisket pi (\S+) (rise|fall) (min|max) c2 (\S+) r1 (\S+) c1 (\S+)$")
ELMORE = re.compile(r"^wisket elmore (\S+) (rise|fall) (min|max) (\S+) (\S+)$")
PATH = re.compile(r"^wisket path (\S+) (rise|fall) clock (\S+) driver (\S+) arrival (\S+) slew (\S+)$")
EDGES = ("rise", "fall")
BOUNDS = ("min", "max")
# paths.tcl writes the SDF to 1e-6 ns, and a path read back adds two delays rounded by up to 0.5 fs each
READ_BACK = 2e-15


class StaError(RuntimeError):
    """OpenSTA failed, printed a warning, or printed less than the script promises."""


def run(script, environment, label):
    """The lines that a script of sta/ prints, with -exit so that a Tcl error ends the run with a status."""
    command = ["sta", "-no_init", "-no_splash", "-exit", str(STA / script)]
    try:
        done = subprocess.run(command, env=dict(os.environ, **environment), capture_output=True, text=True,
                              timeout=TIMEOUT)
    except FileNotFoundError:
        raise StaError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"{label}: sta took longer than {TIMEOUT} s") from None
    lines = done.stdout.splitlines()
    noise = [line for line in lines if NOISE.match(line) or line.startswith("wisket failed")]
    noise += [line for line in done.stderr.splitlines() if line.strip()]
    if done.returncode != 0 or noise:
        raise StaError(f"{label}: sta ended with status {done.returncode}: " + "; ".join(noise or lines[-3:]))
    return lines


def _net_run(case_folder, spef_name, liberty, drivers, calculator=None):
    environment = {"WISKET_LIBERTY": str(liberty), "WISKET_CASE": str(case_folder), "WISKET_SPEF": spef_name,
                   "WISKET_DRIVERS": " ".join(drivers)}
    if calculator:
        environment["WISKET_CALCULATOR"] = calculator
    lines = run("net_load.tcl", environment, f"{case_folder}/{spef_name}")
    loads = {}
    for line in lines:
        found = LOAD.match(line)
        if found:
            loads[found.group(1)] = tuple(float(value) for value in found.group(2, 3, 4))
    missing = sorted({"victim", "aggressor"} - set(loads))
    if missing:
        raise StaError(f"{case_folder}/{spef_name}: sta printed no load of {' or '.join(missing)}")
    return lines, loads


def net_loads(case_folder, spef_name, liberty, drivers):
    """The total, pin and wire capacitance that each of the two nets puts on its driver, in F."""
    return _net_run(case_folder, spef_name, liberty, drivers)[1]


def net_models(case_folder, spef_name, liberty, drivers, calculator="dmp_ceff_elmore"):
    """What OpenSTA holds for each net after timing the case with a calculator: its loads as net_loads gives
    them, and by (net, edge, bound) its pi (C2 in F, R1 in ohm, C1 in F) and the Elmore delay in s to each load
    pin, named instance/pin."""
    lines, loads = _net_run(case_folder, spef_name, liberty, drivers, calculator)
    label = f"{case_folder}/{spef_name}"
    pis, elmore = {}, {}
    for line in lines:
        if found := PI.match(line):
            pis[found.group(1, 2, 3)] = _figures(found.group(4, 5, 6), line, label)
        elif found := ELMORE.match(line):
            elmore.setdefault(found.group(1, 2, 3), {})[found.group(4)] = _figures([found.group(5)], line, label)[0]
        elif line.startswith(("wisket pi ", "wisket elmore ")):
            raise StaError(f"{label}: cannot parse {line!r}")
    keys = [(name, edge, bound) for name in (cases.VICTIM, cases.AGGRESSOR) for edge in EDGES for bound in BOUNDS]
    missing = [" ".join(key) for key in keys if key not in pis]
    if missing:
        raise StaError(f"{label}: OpenSTA holds no pi for {', '.join(missing)}")
    return loads, pis, elmore


def _figures(words, line, label):
    try:
        values = tuple(float(word) for word in words)
    except ValueError:
        raise StaError(f"{label}: a figure of {line!r} is not a number") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise StaError(f"{label}: a figure of {line!r} is not above zero")
    return values


@dataclass(frozen=True)
class Arrival:
    """One edge at a receiving pin, in s: the delay from the launching clock pin, the slew, and the wire delay."""

    delay: float
    slew: float
    wire: float


@dataclass(frozen=True)
class Paths:
    """The arrivals of one run by receiver node and edge, and the SDF that the run wrote."""

    arrivals: dict
    sdf: Path


def launching_pin(cell):
    """The clock pin of a driver cell and the edge of it that launches Q."""
    try:
        return kinds.cell_kind(cell).launching
    except KeyError:
        raise StaError(f"{cell} is not one of our cells") from None


def _arrivals(lines, nodes, label):
    """Each receiver's rise and fall from the lines of paths.tcl, every one of them printed once."""
    arrivals = {}
    for line in lines:
        if not line.startswith("wisket path"):
            continue
        found = PATH.match(line)
        if not found:
            raise StaError(f"{label}: cannot parse {line!r}")
        instance, _, pin = found.group(1).rpartition("/")
        node, edge = f"{instance}:{pin}", found.group(2)
        try:
            clock, driver, arrival, slew = (float(value) for value in found.group(3, 4, 5, 6))
        except ValueError:
            raise StaError(f"{label}: a figure of {line!r} is not a number") from None
        if not all(math.isfinite(value) for value in (clock, driver, arrival, slew)):
            raise StaError(f"{label}: a figure of {line!r} is not finite")
        if node not in nodes:
            raise StaError(f"{label}: sta printed a path to {node}, which is no receiver of the case")
        if edge in arrivals.setdefault(node, {}):
            raise StaError(f"{label}: sta printed the {edge} of {node} twice")
        figure = Arrival(arrival - clock, slew, arrival - driver)
        if not (figure.delay > 0 and figure.slew > 0 and figure.wire >= 0):
            raise StaError(f"{label}: {node} {edge} has a delay of {figure.delay:.6g} s, a slew of "
                           f"{figure.slew:.6g} s and a wire delay of {figure.wire:.6g} s")
        arrivals[node][edge] = figure
    for node in nodes:
        missing = [edge for edge in EDGES if edge not in arrivals.get(node, {})]
        if missing:
            raise StaError(f"{label}: sta printed no {' or '.join(missing)} of {node}")
    return arrivals


def _setup(case_folder, liberty, files):
    """A case, its receiver nodes and the environment of paths.tcl, once every file it needs is there."""
    case_folder = Path(case_folder)
    for path in (Path(liberty), case_folder / "case.toml", case_folder / "top.v", case_folder / "top.sdc", *files):
        if not Path(path).is_file():
            raise StaError(f"{path} is missing")
    try:
        case = cases.read(case_folder / "case.toml")
    except cases.CaseError as error:
        raise StaError(str(error)) from None
    clock, opening = launching_pin(case.driver.cell)
    nodes = [receiver.node for receiver in case.receivers]
    environment = {"WISKET_LIBERTY": str(liberty), "WISKET_CASE": str(case_folder),
                   "WISKET_DRIVER": f"{case.driver.instance}/{case.driver.pin}",
                   "WISKET_CLOCK": f"{case.driver.instance}/{clock}", "WISKET_OPENING": opening,
                   "WISKET_RECEIVERS": " ".join(node.replace(":", "/") for node in nodes)}
    return case, nodes, environment


def read_back(case_folder, liberty, sdf):
    """The arrivals of a case timed from an SDF alone, which must annotate every arc without a warning."""
    _, nodes, environment = _setup(case_folder, liberty, [sdf])
    label = f"{sdf} read back"
    return _arrivals(run("paths.tcl", dict(environment, WISKET_READ_SDF=str(sdf)), label), nodes, label)


def victim_paths(case_folder, liberty, calculator, spef_name, out):
    """The path from the victim driver's launching clock pin to each receiver of one case, with one calculator.

    The run writes its SDF into out, and a second session reads that SDF back onto the design and must give the
    same delays."""
    case_folder, out = Path(case_folder), Path(out)
    case, nodes, environment = _setup(case_folder, liberty, [case_folder / spef_name])
    out.mkdir(parents=True, exist_ok=True)
    sdf = out / f"{case.name}_{calculator}_{Path(spef_name).stem}.sdf"
    sdf.unlink(missing_ok=True)
    label = f"{case_folder}/{spef_name} with {calculator}"
    lines = run("paths.tcl", dict(environment, WISKET_CALCULATOR=calculator, WISKET_SPEF=spef_name,
                                  WISKET_WRITE_SDF=str(sdf)), label)
    arrivals = _arrivals(lines, nodes, label)
    if not sdf.is_file():
        raise StaError(f"{label}: sta wrote no {sdf}")
    back = read_back(case_folder, liberty, sdf)
    for node in nodes:
        for edge in EDGES:
            moved = back[node][edge].delay - arrivals[node][edge].delay
            if abs(moved) > READ_BACK:
                raise StaError(f"{sdf} read back: the {edge} of {node} moved by {moved:.3g} s")
    return Paths(arrivals, sdf)
