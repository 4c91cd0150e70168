"""Deck templates of one cell and the runs made on them.

A worker loads each cell's deck once and reaches every point by altering its
sources and loads in place. Every input is a PWL source and every output
carries a load capacitor, and a run sets the corners of each source and the
value of each capacitor before its transient.
"""

import functools
import math
import string
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

import numpy as np

from .. import kit
from . import pool, steps
from .ngspice import SpiceError

# a golden thousandth
OFF_GRID = (3 - math.sqrt(5)) / 2 * 1e-3
SPICE_OPTIONS = "reltol=1e-4 method=gear trtol=0.3"


class VoidPoint(RuntimeError):
    """A point that could not be measured; the step stops."""


def extracted_netlist(cell, root="build/extracted"):
    path = Path(root) / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run `signoff extract signoff/wisket.toml` first")
    return path.resolve()


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise VoidPoint(f"{netlist} has no subcircuit {cell}")


@functools.lru_cache(maxsize=16)
def build_deck(cell, corner_name, netlist, outputs):
    corner = kit.CORNERS[corner_name]
    ports = subckt_ports(netlist, cell)
    inputs = [p for p in ports if p not in outputs and p not in ("VDD", "VSS")]
    # every run sets these in place before its transient
    sources = [f"V{pin} {pin} 0 pwl(0 0 1e-9 0)" for pin in inputs]
    loads = [f"CL{pin} {pin} 0 1e-15" for pin in outputs]
    template = string.Template(resources.files("wisket.spice").joinpath("decks/cell.sp").read_text())
    text = template.substitute(
        cell=cell,
        corner=corner_name,
        models=kit.model_library(),
        section=corner.mos_section,
        netlist=netlist,
        temp=corner.temp,
        vdd=corner.vdd,
        sources="\n".join(sources),
        loads="\n".join(loads),
        ports=" ".join(ports),
        options=SPICE_OPTIONS,
    )
    return text.splitlines(), inputs


@dataclass
class Run:
    """One transient of one cell: the waves in and the vectors out."""

    cell: str
    corner: str
    netlist: str
    waves: dict
    loads: dict
    stop: float
    step: float
    bench: str = ""
    # a run with a reach steps finely only in the windows of its input edges
    reach: float | None = None
    windows: list = field(default_factory=list, repr=False)
    # nodes inside the cell whose voltages are read with its pins
    probes: tuple = ()
    outputs: tuple = ()
    # why a windowed run was void and ran again with fine steps
    outside: str | None = None
    time: np.ndarray = field(default=None, repr=False)
    vectors: dict = field(default_factory=dict, repr=False)

    def describe(self):
        loads = ", ".join(f"{p}={c * 1e15:.4g}fF" for p, c in self.loads.items())
        return (f"deck cell.sp, bench {self.bench}, cell {self.cell}, corner {self.corner}, "
                f"loads {loads}, stop {self.stop:.4g} s")


def step_cap(step):
    """The largest step that ngspice may take for a run of this nominal step.

    ngspice cannot converge on a step shorter than about 4e-19 s, and it takes
    one where its march lands that close short of a PWL corner or the stop
    (design review P6). A quiet stretch steps at the cap from the corner
    before it, so a round cap and our round input times put whole numbers of
    steps between corners, and the march lands within its own rounding of the
    next one. With a cap a golden thousandth over the nominal 5 ps, every
    span of whole sixths of a picosecond up to 8,000 steps lies at least 6e-7
    of a step, 3e-18 s, off a whole, half, third or quarter number of steps.
    """
    if not step > 0:
        raise VoidPoint(f"a step of {step!r} s sets no step cap")
    return step * (1 + OFF_GRID)


def simulate(run, outputs):
    """Load the cell's deck once per worker, set the point and run one transient."""
    session = pool.session()
    key = (run.cell, run.corner, run.netlist)
    run.outputs = tuple(outputs)
    deck, inputs = build_deck(run.cell, run.corner, run.netlist, run.outputs)
    try:
        session.load(key, deck)
    except SpiceError as error:
        raise void(run, str(error)) from None
    devices = {}
    for pin in inputs:
        wave = run.waves.get(pin)
        if wave is None:
            raise VoidPoint(f"{run.describe()}: no wave for input {pin}")
        devices[source(pin)] = wave.corners(run.stop)
    for pin in outputs:
        devices[load(pin)] = run.loads.get(pin, 0.0) or 1e-18
    names = [f"v({p.lower()})" for p in list(inputs) + list(outputs)] + [f"i(v{p.lower()})" for p in inputs]
    names.append("i(vvdd)")
    names += [f"xdut.{node}".lower() for node in run.probes]
    vdd = kit.CORNERS[run.corner].vdd
    run.windows, run.outside = [], None
    if run.reach is not None and steps.policy == steps.WINDOWS:
        try:
            run.windows = steps.input_windows(run.waves, vdd, run.reach)
        except ValueError as error:
            raise void(run, str(error)) from None
    _transient(session, run, devices, names)
    if run.windows:
        try:
            steps.require_inside(run.time, {pin: voltage(run, pin) for pin in outputs}, run.windows, vdd)
        except ValueError as error:
            # An output that switches late, as a flip-flop near its removal edge may, is never
            # measured on coarse steps. That run is void and the point runs again at the fine step throughout.
            run.outside, run.windows = str(error), []
            steps.reruns += 1
            _transient(session, run, devices, names)
    return run


def source(pin):
    return f"@v{pin.lower()}[pwl]"


def load(pin):
    return f"cl{pin.lower()}"


def _transient(session, run, devices, names):
    fine = step_cap(run.step)
    largest = step_cap(steps.COARSE_STEP) if run.windows else fine
    try:
        session.alter(devices)
        run.time, run.vectors = session.transient(fine, run.stop, largest, names, run.windows, fine)
    except SpiceError as error:
        raise void(run, f"{error}; devices {_format(devices)}") from None


def _format(devices):
    def text(value):
        if isinstance(value, (list, tuple)):
            return "[" + " ".join(f"{v:.6g}" for v in value) + "]"
        return f"{value:.6g}"
    return " ".join(f"{name}={text(value)}" for name, value in sorted(devices.items()))


def voltage(run, pin):
    return run.vectors[f"v({pin.lower()})"]


def current(run, pin):
    return run.vectors[f"i(v{pin.lower()})"]


def supply_current(run):
    """Current drawn from VDD; ngspice gives a source's current into its + terminal, so it is negated."""
    return -run.vectors["i(vvdd)"]


def void(run, message):
    return VoidPoint(f"{run.describe()}: {message}")
