"""Delay, slew, constraint and pin capacitance measurement of the sequential cells.

Every bench drives the extracted netlist of one cell through straight-ramp PWL
sources whose corners are deck parameters, so a worker loads each cell's deck
once and reaches every point by alterparam and reset. Outcomes are read from
the waveforms by measure.py. A search may see a trial fail to capture, and
any other failure voids the point and stops the step.
"""

import functools
import string
import time as clock
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

import numpy as np

from . import kit, measure, pool
from .ngspice import SpiceError

PWL_POINTS = 12
SEARCH_ITERATIONS = 10
PUSHOUT = 0.10
GLITCH_BAND = 0.10
CONSTRAINT_LOAD = 0.001  # pF
PIN_CAP_SLEW = 0.0966  # ns
FAST_SLEW = kit.SLEW_INDEX[0]
ARC_ERROR_PCT = 5.0
ARC_ERROR_S = 2e-12
REFINE_TARGET = 0.5
REFINE_PASSES = 2
SPICE_OPTIONS = "reltol=1e-4 method=gear trtol=0.3"


class VoidPoint(RuntimeError):
    """A point that could not be measured; the step stops."""


# Cell descriptions
@dataclass(frozen=True)
class FlipFlop:
    name: str
    clock: str = "CLK"
    data: str = "D"
    clear: str = "RESET_B"
    outputs: tuple = ("Q", "Q_N")
    load_index: tuple = kit.LOAD_INDEX

    def inverted(self, pin):
        return pin.endswith("_N")


CELL_KINDS = {
    "sg13g2_dfrbp_1": FlipFlop("sg13g2_dfrbp_1"),
}


def cell_kind(name):
    if name not in CELL_KINDS:
        raise KeyError(f"{name} has no characterisation bench yet")
    return CELL_KINDS[name]


# Stimulus
class Wave:
    """A piecewise-linear input: a level, then straight ramps timed at their 50% points."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    @property
    def end(self):
        return self.points[-1][0]

    def ramp(self, t50, level, ramp):
        start = t50 - ramp / 2
        if start <= self.end:
            raise VoidPoint(f"ramp at {t50:.4g} s starts before the wave's last corner at {self.end:.4g} s")
        if level != self.level:
            self.points += [(start, self.level), (start + ramp, level)]
        return self

    def pulse(self, t50, width, level, ramp):
        """A pulse to level and back, width between 50% points; narrower than the ramp it stays short of level."""
        base = self.level
        if width > ramp:
            self.ramp(t50, level, ramp)
            return self.ramp(t50 + width, base, ramp)
        start = t50 - ramp / 2
        if start <= self.end:
            raise VoidPoint(f"pulse at {t50:.4g} s starts before the wave's last corner")
        if width <= 0:
            return self
        top = base + (level - base) * (0.5 + width / (2 * ramp))
        self.points += [(start, base), (t50 + width / 2, top), (t50 + width + ramp / 2, base)]
        return self

    def params(self, pin, stop):
        if len(self.points) > PWL_POINTS:
            raise VoidPoint(f"{pin} needs {len(self.points)} PWL corners, the deck has {PWL_POINTS}")
        points = list(self.points)
        # unused corners wait past the stop time, where they set no breakpoint
        while len(points) < PWL_POINTS:
            points.append((max(points[-1][0], stop) + 1e-9, points[-1][1]))
        values = {}
        for index, (t, v) in enumerate(points):
            values[f"{pin}_t{index}".lower()] = t
            values[f"{pin}_v{index}".lower()] = v
        return values


def ramp_time(slew_ns):
    """Full-swing ramp, in seconds, of a 20-80% slew given in ns."""
    return slew_ns * 1e-9 / (kit.SLEW_HIGH - kit.SLEW_LOW)


def settle_time(load_pf):
    """Generous time for an output to settle into a load."""
    return 0.4e-9 + 10e-12 * load_pf * 1e3


def max_step(ramp, ceiling=10e-12):
    """Largest time step of a run, tied to the input ramp.

    Output edges into 1 fF take about 20 ps however slow the input is, and a
    ceiling of 10 ps keeps their slews within 0.5 ps of a 0.5 ps step run.
    """
    return min(max(ramp / 8, 2e-12), ceiling)


def search_step(ramp):
    """Largest time step of a search trial, which compares delays only."""
    return min(max(ramp / 8, 10e-12), 40e-12)


# Decks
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
    params, sources, loads = [], [], []
    for pin in inputs:
        names = []
        for index in range(PWL_POINTS):
            t, v = f"{pin}_t{index}".lower(), f"{pin}_v{index}".lower()
            params.append(f".param {t}={index}e-12 {v}=0")
            names.append(f"{{{t}}} {{{v}}}")
        sources.append(f"V{pin} {pin} 0 pwl({' '.join(names)})")
    for pin in outputs:
        params.append(f".param cl_{pin.lower()}=1e-15")
        loads.append(f"CL{pin} {pin} 0 {{cl_{pin.lower()}}}")
    template = string.Template(resources.files("wisket").joinpath("decks/cell.sp").read_text())
    text = template.substitute(
        cell=cell,
        corner=corner_name,
        models=kit.model_library(),
        section=corner.mos_section,
        netlist=netlist,
        temp=corner.temp,
        vdd=corner.vdd,
        params="\n".join(params),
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
    time: np.ndarray = field(default=None, repr=False)
    vectors: dict = field(default_factory=dict, repr=False)

    def describe(self):
        loads = ", ".join(f"{p}={c * 1e15:.4g}fF" for p, c in self.loads.items())
        return (f"deck cell.sp, bench {self.bench}, cell {self.cell}, corner {self.corner}, "
                f"loads {loads}, stop {self.stop:.4g} s")


def simulate(run, kind):
    """Load the cell's deck once per worker, set the point and run one transient."""
    session = pool.session()
    key = (run.cell, run.corner, run.netlist)
    deck, inputs = build_deck(run.cell, run.corner, run.netlist, tuple(kind.outputs))
    try:
        session.load(key, deck)
    except SpiceError as error:
        raise void(run, str(error)) from None
    params = {}
    for pin in inputs:
        wave = run.waves.get(pin)
        if wave is None:
            raise VoidPoint(f"{run.describe()}: no wave for input {pin}")
        params.update(wave.params(pin, run.stop))
    for pin in kind.outputs:
        params[f"cl_{pin.lower()}"] = run.loads.get(pin, 0.0) or 1e-18
    names = [f"v({p.lower()})" for p in list(inputs) + list(kind.outputs)] + [f"i(v{p.lower()})" for p in inputs]
    try:
        session.alter(params)
        run.time, run.vectors = session.transient(run.step, run.stop, run.step, names)
    except SpiceError as error:
        raise void(run, f"{error}; parameters {_format(params)}") from None
    return run


def _format(params):
    return " ".join(f"{name}={value:.6g}" for name, value in sorted(params.items()))


def voltage(run, pin):
    return run.vectors[f"v({pin.lower()})"]


def current(run, pin):
    return run.vectors[f"i(v{pin.lower()})"]


def void(run, message):
    return VoidPoint(f"{run.describe()}: {message}")


# Measurements outside a search: any missing crossing voids the point
def edge_delay(run, vdd, input_pin, input_edge, output_pin, output_edge, start):
    t = run.time
    d = measure.delay(t, voltage(run, input_pin), voltage(run, output_pin), vdd, input_edge, output_edge, start=start)
    t_in = measure.crossing(t, voltage(run, input_pin), vdd * kit.DELAY_LEVEL, input_edge, start=start)
    s = None
    if d is not None:
        s = measure.slew(t, voltage(run, output_pin), vdd, output_edge, start=t_in)
    if d is None or s is None:
        raise void(run, f"{output_pin} has no {output_edge} edge after {input_pin} {input_edge} at {start:.4g} s")
    return d, s


def _other(edge):
    return "fall" if edge == "rise" else "rise"


# Benches
def clock_arcs(cell, corner, netlist, slew, load):
    """CLK to both outputs, both edges, from one run: capture 1, then 0.

    Both outputs carry the load of the point, so each table holds the
    other output at the same load.
    """
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    gap = ramp + settle_time(load)
    t_release = 0.1e-9
    t1 = t_release + fast + ramp + 0.3e-9
    t_low = t1 + gap
    t_data = t_low + gap
    t3 = t_data + 0.5e-9 + ramp
    clk = Wave(0.0).ramp(t1, vdd, ramp).ramp(t_low, 0.0, ramp).ramp(t3, vdd, ramp)
    data = Wave(vdd).ramp(t_data, 0.0, fast)
    clear = Wave(0.0).ramp(t_release, vdd, fast)
    run = Run(cell, corner, str(netlist), {kind.clock: clk, kind.data: data, kind.clear: clear},
              {out: load * 1e-12 for out in kind.outputs}, t3 + gap, max_step(ramp), bench="clock_arcs")
    simulate(run, kind)
    results = {}
    for output in kind.outputs:
        first = "fall" if kind.inverted(output) else "rise"
        for t_edge, edge in ((t1, first), (t3, _other(first))):
            delay, slew = edge_delay(run, vdd, kind.clock, "rise", output, edge, start=t_edge - ramp)
            results[f"{output}/cell_{edge}"], results[f"{output}/{edge}_transition"] = delay, slew
    return results, 1


def clear_arc(cell, corner, netlist, slew, load, clock_level, data_level):
    """RESET_B falling to both outputs, from a stored 1, in one side state of CLK and D."""
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    settle = settle_time(load)
    t_release = 0.1e-9
    t1 = t_release + 2 * fast + 0.3e-9
    clk = Wave(0.0).ramp(t1, vdd, fast)
    t_side = t1 + 0.6e-9 + settle
    if clock_level == 0:
        clk.ramp(t_side, 0.0, fast)
    data = Wave(vdd)
    if data_level == 0:
        data.ramp(t_side + 0.3e-9, 0.0, fast)
    t_clear = t_side + 0.6e-9 + ramp / 2
    clear = Wave(0.0).ramp(t_release, vdd, fast).ramp(t_clear, 0.0, ramp)
    run = Run(cell, corner, str(netlist), {kind.clock: clk, kind.data: data, kind.clear: clear},
              {out: load * 1e-12 for out in kind.outputs}, t_clear + ramp / 2 + settle, max_step(ramp),
              bench="clear_arc")
    simulate(run, kind)
    results = {}
    for output in kind.outputs:
        require_level(run, vdd, output, 0.0 if kind.inverted(output) else vdd, t_clear - ramp / 2)
        edge = "rise" if kind.inverted(output) else "fall"
        delay, slew = edge_delay(run, vdd, kind.clear, "fall", output, edge, start=t_clear - ramp)
        results[f"{output}/cell_{edge}"], results[f"{output}/{edge}_transition"] = delay, slew
    return results, 1


def captures(run, vdd, output, edge, t_clock, reference=None):
    """A search trial: the output reaches its new rail, stays there, and is late by at most 10%."""
    t = run.time
    wave = voltage(run, output)
    t_out = measure.crossing(t, wave, vdd * kit.DELAY_LEVEL, edge, start=t_clock)
    if t_out is None:
        return False, None
    if measure.crossing(t, wave, vdd * kit.DELAY_LEVEL, _other(edge), start=t_out) is not None:
        return False, None
    if not measure.settled(t, wave, vdd, edge == "rise", after=t[-1] - 1e-12):
        return False, None
    delay = t_out - t_clock
    if reference is not None and delay > reference * (1 + PUSHOUT):
        return False, delay
    return True, delay


def holds(run, vdd, output, level, after):
    """A search trial that passes when the output never leaves its rail by more than 10% of VDD."""
    t = run.time
    wave = voltage(run, output)
    excursion = measure.peak(t, wave, level, start=after)
    return abs(excursion) <= GLITCH_BAND * vdd


def bisect(trial, x_fail, x_pass, iterations=SEARCH_ITERATIONS):
    """Find the least passing x between a failing and a passing end, both simulated first.

    trial(x) returns (passed, runs). The long end must pass and the short end must
    fail, or the point is void.
    """
    runs = 0
    passed, used = trial(x_pass)
    runs += used
    if not passed:
        raise VoidPoint(f"the long end of the bracket, {x_pass:.4g} s, does not pass")
    passed, used = trial(x_fail)
    runs += used
    if passed:
        raise VoidPoint(f"the short end of the bracket, {x_fail:.4g} s, passes")
    for _ in range(iterations):
        middle = (x_fail + x_pass) / 2
        passed, used = trial(middle)
        runs += used
        if passed:
            x_pass = middle
        else:
            x_fail = middle
    return x_pass, runs


def constraint_span(ramp_pin, ramp_clock):
    """Half width of a constraint bracket: the constrained edge ends well clear of the clock ramp."""
    return ramp_pin / 2 + ramp_clock / 2 + 0.6e-9


def _constraint_run(kind, cell, corner, netlist, check, edge, x, ramp_pin, ramp_clock, vdd):
    """Waves of one setup, hold, recovery or removal trial; x is the constrained edge's offset."""
    fast = ramp_time(FAST_SLEW)
    span = constraint_span(ramp_pin, ramp_clock)
    t_release = 0.1e-9
    t_init = t_release + fast + 0.3e-9
    clk = Wave(0.0)
    clear = Wave(0.0).ramp(t_release, vdd, fast)
    if check in ("setup", "hold"):
        # the captured bit and the stored one before it
        new = vdd if edge == "rise" else 0.0
        old = vdd - new
        captured = new if check == "setup" else old
        stored = vdd - captured
        data = Wave(stored)
        # a fast first edge stores the opposite of the bit under test
        clk.ramp(t_init, vdd, fast).ramp(t_init + 0.5e-9, 0.0, fast)
        t_ready = t_init + 0.8e-9
        if check == "hold":
            data.ramp(t_ready, old, fast)
            t_ready += 0.2e-9
        t_clock = t_ready + span + ramp_pin / 2 + 0.1e-9
        t_pin = t_clock - x if check == "setup" else t_clock + x
        data.ramp(t_pin, new, ramp_pin)
        clk.ramp(t_clock, vdd, ramp_clock)
        waves = {kind.clock: clk, kind.data: data, kind.clear: clear}
        expect = "rise" if captured == vdd else "fall"
    else:
        # RESET_B held low and released around the clock edge, D high
        data = Wave(vdd)
        clear = Wave(0.0)
        t_clock = t_release + span + ramp_pin / 2 + 0.1e-9
        t_pin = t_clock - x if check == "recovery" else t_clock + x
        clear.ramp(t_pin, vdd, ramp_pin)
        clk.ramp(t_clock, vdd, ramp_clock)
        waves = {kind.clock: clk, kind.data: data, kind.clear: clear}
        expect = "rise" if check == "recovery" else None
    stop = max(t_clock + ramp_clock / 2, t_pin + ramp_pin / 2) + settle_time(CONSTRAINT_LOAD) + 0.8e-9
    run = Run(cell, corner, str(netlist), waves, {out: CONSTRAINT_LOAD * 1e-12 for out in kind.outputs}, stop,
              search_step(min(ramp_pin, ramp_clock)), bench=f"{check}_{edge}")
    return run, t_clock, expect


def constraint(cell, corner, netlist, check, edge, slew_pin, slew_clock):
    """Setup or hold of D, or recovery or removal of RESET_B, against CLK rising, by bisection."""
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    ramp_pin, ramp_clock = ramp_time(slew_pin), ramp_time(slew_clock)
    output = kind.outputs[0]
    reference = {}

    def trial(x):
        run, t_clock, expect = _constraint_run(kind, cell, corner, netlist, check, edge, x, ramp_pin, ramp_clock, vdd)
        simulate(run, kind)
        if expect is None:
            return holds(run, vdd, output, 0.0, after=t_clock - ramp_clock), 1
        passed, delay = captures(run, vdd, output, expect, _clock_time(run, kind, vdd, t_clock, ramp_clock),
                                 reference.get("delay"))
        if "delay" not in reference:
            if not passed:
                raise void(run, f"{check} {edge}: the long end does not capture")
            reference["delay"] = delay
        return passed, 1

    span = constraint_span(ramp_pin, ramp_clock)
    try:
        value, runs = bisect(trial, -span, span)
    except VoidPoint as error:
        raise VoidPoint(f"{check} {edge} of {cell} at {corner}, slews {slew_pin} and {slew_clock} ns: {error}") from None
    return value, runs


def _clock_time(run, kind, vdd, t_clock, ramp_clock):
    t = measure.crossing(run.time, voltage(run, kind.clock), vdd * kit.DELAY_LEVEL, "rise", start=t_clock - ramp_clock)
    if t is None:
        raise void(run, "CLK does not rise")
    return t


def pulse_width(cell, corner, netlist, pin, level, slew, side=0):
    """Least pulse width of CLK high or low, or RESET_B low, by bisection."""
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    output = kind.outputs[0]
    t_release = 0.1e-9
    reference = {}

    def trial(width):
        t0 = t_release + fast + ramp + 0.6e-9
        clear = Wave(0.0).ramp(t_release, vdd, fast)
        if pin == kind.clock and level == "high":
            clk = Wave(0.0).pulse(t0 + 0.3e-9, width, vdd, ramp)
            data = Wave(vdd)
            t_edge, expect = t0 + 0.3e-9, "rise"
        elif pin == kind.clock:
            # store 0, raise D while CLK is high, then a low pulse lets the master take it
            clk = Wave(0.0).ramp(t0, vdd, ramp)
            data = Wave(0.0).ramp(t0 + ramp + 0.3e-9, vdd, fast)
            t_low = t0 + 1.5 * ramp + 0.6e-9
            clk.pulse(t_low, width, 0.0, ramp)
            t_edge, expect = t_low + width, "rise"
        else:
            # store 1, set CLK to the side level, then pulse RESET_B low
            clk = Wave(0.0).ramp(t0, vdd, fast)
            if side == 0:
                clk.ramp(t0 + 0.6e-9, 0.0, fast)
            data = Wave(vdd)
            t_edge = t0 + 1.0e-9 + ramp
            clear.pulse(t_edge, width, 0.0, ramp)
            expect = "fall"
        stop = t_edge + max(width, 0) + ramp + settle_time(CONSTRAINT_LOAD) + 1.0e-9
        run = Run(cell, corner, str(netlist), {kind.clock: clk, kind.data: data, kind.clear: clear},
                  {out: CONSTRAINT_LOAD * 1e-12 for out in kind.outputs}, stop, search_step(ramp), bench=f"pulse_{pin}_{level}")
        simulate(run, kind)
        passed, delay = captures(run, vdd, output, expect, t_edge, reference.get("delay"))
        if "delay" not in reference:
            if not passed:
                raise void(run, f"pulse of {pin} {level}: the long end does not work")
            reference["delay"] = delay
        return passed, 1

    try:
        value, runs = bisect(trial, 0.0, ramp + 2.0e-9)
    except VoidPoint as error:
        raise VoidPoint(f"pulse width of {pin} {level} on {cell} at {corner}, slew {slew} ns: {error}") from None
    return value, runs


def pin_capacitance(cell, corner, netlist, pin, slew=PIN_CAP_SLEW):
    """Charge over swing of one input, rising and falling, with no stored state changing."""
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    t_release = 0.1e-9
    t_rise = t_release + fast + ramp / 2 + 1.0e-9
    t_fall = t_rise + ramp + 1.5e-9
    window = ramp / 2 + 1.0e-9
    clk, data = Wave(0.0), Wave(0.0)
    clear = Wave(0.0).ramp(t_release, vdd, fast)
    waves = {kind.clock: clk, kind.data: data, kind.clear: clear}
    if pin == kind.clear:
        # RESET_B swings from high with Q already 0
        waves[pin] = Wave(0.0).ramp(t_release, vdd, fast).ramp(t_rise, 0.0, ramp).ramp(t_fall, vdd, ramp)
        order = ("fall", "rise")
    else:
        waves[pin] = Wave(0.0).ramp(t_rise, vdd, ramp).ramp(t_fall, 0.0, ramp)
        order = ("rise", "fall")
    run = Run(cell, corner, str(netlist), waves, {}, t_fall + window + 0.2e-9, max_step(ramp), bench=f"pin_cap_{pin}")
    simulate(run, kind)
    result = {}
    for edge, t_edge in zip(order, (t_rise, t_fall)):
        charge = measure.integral(run.time, current(run, pin), t_edge - ramp / 2 - 0.05e-9, t_edge + window)
        try:
            result[edge] = capacitance_from_charge(charge, edge, vdd)
        except ValueError as error:
            raise void(run, f"{pin}: {error}") from None
    return result, 1


def capacitance_from_charge(charge, edge, vdd):
    """Charge from the pin's source over the swing; a charge of the wrong sign is refused."""
    # the source current flows into its + terminal, so charging the pin reads negative
    value = (-charge if edge == "rise" else charge) / vdd
    if not value > 0:
        raise ValueError(f"{edge} capacitance is {value:.4g} F")
    return value


def require_level(run, vdd, output, level, t):
    """Void the point unless the output lies within 10% of VDD of the level at time t."""
    held = measure.value_at(run.time, voltage(run, output), t)
    if abs(held - level) > GLITCH_BAND * vdd:
        raise void(run, f"{output} holds {held:.3f} V at {t:.4g} s, not {level:.2f} V")


def widest(widths):
    """The pulse width that every side state needs."""
    if not widths:
        raise VoidPoint("no side state was measured")
    return max(widths)


# Delay grids
def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation in a table, as a timer reads it; x and y must lie inside the index."""
    for name, index, point in (("index_1", index_1, x), ("index_2", index_2, y)):
        if not index[0] <= point <= index[-1]:
            raise ValueError(f"{point} lies outside {name} {index[0]} to {index[-1]}")
    i = min(max(int(np.searchsorted(index_1, x, side="right")) - 1, 0), len(index_1) - 2)
    j = min(max(int(np.searchsorted(index_2, y, side="right")) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    w = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - w) * values[i][j] + u * (1 - w) * values[i + 1][j]
            + (1 - u) * w * values[i][j + 1] + u * w * values[i + 1][j + 1])


def arc_error_ratio(table_value, measured):
    """Error over the arcs bound, the larger of 5% and 2 ps."""
    bound = max(ARC_ERROR_PCT / 100 * abs(measured), ARC_ERROR_S)
    return abs(table_value - measured) / bound


class DelayGrid:
    """One output's delay and slew tables over input slew and load, with points added where they miss.

    point(slew, load) gives the jobs of one grid point, and reduce(results)
    their table entries. A cell of the grid is refined when a direct run at its
    centre lies further from the interpolated tables than half the arcs bound;
    a one-axis run at the middle of each of its edges decides which index
    gains the point.
    """

    def __init__(self, name, function, point, reduce, slews, loads):
        self.name, self.function, self.point, self.reduce = name, function, point, reduce
        self.slews, self.loads = list(slews), list(loads)
        self.values = {}
        self.runs = 0
        self.misses = []

    def evaluate(self, workers, points):
        points = [p for p in dict.fromkeys(points) if p not in self.values]
        jobs = [(p, job) for p in points for job in self.point(*p)]
        results = workers.map(self.function, [job for _, job in jobs])
        grouped = {}
        for (p, _), (entries, runs) in zip(jobs, results):
            grouped.setdefault(p, []).append(entries)
            self.runs += runs
        for p, entries in grouped.items():
            self.values[p] = self.reduce(entries)

    def table(self, name):
        return [[self.values[(s, c)][name] for c in self.loads] for s in self.slews]

    def worst(self, point):
        """Largest error ratio, over the tables, of the interpolated grid at a point run directly."""
        measured = self.values[point]
        ratios = []
        for name, value in measured.items():
            table_value = interpolate(self.slews, self.loads, self.table(name), *point)
            ratios.append((arc_error_ratio(table_value, value), name, table_value, value))
        return max(ratios)

    def centres(self, cells):
        return {(i, j): ((self.slews[i] + self.slews[i + 1]) / 2, (self.loads[j] + self.loads[j + 1]) / 2)
                for i, j in cells}

    def fill(self, workers):
        self.evaluate(workers, [(s, c) for s in self.slews for c in self.loads])

    def refine(self, workers, passes=REFINE_PASSES):
        cells = [(i, j) for i in range(len(self.slews) - 1) for j in range(len(self.loads) - 1)]
        for _ in range(passes):
            centres = self.centres(cells)
            self.evaluate(workers, centres.values())
            failing = [cell for cell, point in centres.items() if self.worst(point)[0] > REFINE_TARGET]
            if not failing:
                return
            edges = {}
            for i, j in failing:
                s0, s1, c0, c1 = self.slews[i], self.slews[i + 1], self.loads[j], self.loads[j + 1]
                edges[(i, j)] = ((s0, (c0 + c1) / 2), ((s0 + s1) / 2, c0))
            self.evaluate(workers, [p for pair in edges.values() for p in pair])
            new_slews, new_loads = set(), set()
            for (i, j), (along_load, along_slew) in edges.items():
                load_miss = self._one_axis(along_load, i, j, axis="load") > REFINE_TARGET
                slew_miss = self._one_axis(along_slew, i, j, axis="slew") > REFINE_TARGET
                # a miss at the centre alone splits both intervals
                if load_miss or not slew_miss:
                    new_loads.add((self.loads[j] + self.loads[j + 1]) / 2)
                if slew_miss or not load_miss:
                    new_slews.add((self.slews[i] + self.slews[i + 1]) / 2)
            old_slews, old_loads = self.slews, self.loads
            self.slews = sorted(set(self.slews) | new_slews)
            self.loads = sorted(set(self.loads) | new_loads)
            self.fill(workers)
            cells = [(i, j) for i in range(len(self.slews) - 1) for j in range(len(self.loads) - 1)
                     if self.slews[i] not in old_slews or self.slews[i + 1] not in old_slews
                     or self.loads[j] not in old_loads or self.loads[j + 1] not in old_loads]
        centres = self.centres(cells)
        self.evaluate(workers, centres.values())
        for cell, point in centres.items():
            ratio, name, table_value, value = self.worst(point)
            if ratio > 1:
                self.misses.append({"grid": self.name, "table": name, "slew_ns": point[0], "load_pf": point[1],
                                    "table_ps": table_value * 1e12, "ngspice_ps": value * 1e12,
                                    "error_ratio": round(ratio, 3)})

    def _one_axis(self, point, i, j, axis):
        """Error ratio at the middle of one edge of a cell, interpolated along that edge alone."""
        measured = self.values[point]
        worst = 0.0
        for name, value in measured.items():
            if axis == "load":
                a, b = self.values[(self.slews[i], self.loads[j])][name], self.values[(self.slews[i], self.loads[j + 1])][name]
            else:
                a, b = self.values[(self.slews[i], self.loads[j])][name], self.values[(self.slews[i + 1], self.loads[j])][name]
            worst = max(worst, arc_error_ratio((a + b) / 2, value))
        return worst


# Steps
def slowest(results):
    """For each output, its entries from the side state in which its delay is longest."""
    if not results:
        raise VoidPoint("no side state was measured")
    picked = {}
    for output in sorted({name.split("/")[0] for name in results[0]}):
        def delay(entries, output=output):
            return next(v for k, v in entries.items() if k.startswith(f"{output}/cell_"))
        worst = max(results, key=delay)
        picked.update({k: v for k, v in worst.items() if k.startswith(f"{output}/")})
    return picked


def _grid_tables(grid, output, scale):
    names = sorted(name for name in next(iter(grid.values.values())) if name.startswith(f"{output}/"))
    return {name.split("/", 1)[1]: _table(grid.slews, grid.loads, grid.table(name), scale) for name in names}


def _grid(values, rows, columns):
    return [[values[(i, j)] for j in range(columns)] for i in range(rows)]


def _table(index_1, index_2, values, scale):
    if index_2 is None:
        return {"index_1": list(index_1), "values": [v * scale for v in values]}
    return {"index_1": list(index_1), "index_2": list(index_2),
            "values": [[v * scale for v in row] for row in values]}


class Step:
    """Counts the runs and time of one characterisation step."""

    def __init__(self, log, name):
        self.log, self.name = log, name

    def __enter__(self):
        self.start = clock.monotonic()
        self.runs = 0
        return self

    def __exit__(self, *exc):
        if exc[0] is None:
            seconds = clock.monotonic() - self.start
            self.log.append({"step": self.name, "runs": self.runs, "seconds": round(seconds, 1)})
            print(f"  {self.name}: {self.runs} runs in {seconds:.0f} s", flush=True)


def characterize_flip_flop(cell, corner, workers, netlist):
    """Every arc and constraint of a D flip-flop with clear, as Liberty-ready tables."""
    kind = cell_kind(cell)
    slews, loads, constraint_slews = kit.SLEW_INDEX, kind.load_index, kit.CONSTRAINT_INDEX
    netlist = str(netlist)
    log, arcs, pins, misses = [], [], {}, []
    ns, pf = 1e9, 1e12

    sides = [(0, 0), (0, 1), (1, 0), (1, 1)]
    clock_grid = DelayGrid(f"outputs from {kind.clock}", clock_arcs,
                           lambda s, c: [(cell, corner, netlist, s, c)], lambda entries: entries[0], slews, loads)
    clear_grid = DelayGrid(f"outputs from {kind.clear}", clear_arc,
                           lambda s, c: [(cell, corner, netlist, s, c, ck, d) for ck, d in sides],
                           slowest, slews, loads)
    for grid in (clock_grid, clear_grid):
        with Step(log, f"{grid.name}, grid and centres") as step:
            grid.fill(workers)
            grid.refine(workers)
            step.runs = grid.runs
        misses += grid.misses
    for out in kind.outputs:
        # an arc that misses between points stays out of the library
        missed = {miss["grid"] for miss in misses if miss["table"].startswith(f"{out}/")}
        if clock_grid.name not in missed:
            arcs.append({"pin": out, "related_pin": kind.clock, "timing_type": "rising_edge",
                         "timing_sense": "non_unate", "tables": _grid_tables(clock_grid, out, ns)})
        if clear_grid.name not in missed:
            arcs.append({"pin": out, "related_pin": kind.clear,
                         "timing_type": "preset" if kind.inverted(out) else "clear",
                         "timing_sense": "negative_unate" if kind.inverted(out) else "positive_unate",
                         "tables": _grid_tables(clear_grid, out, ns)})

    checks = [("setup", kind.data, ("rise", "fall")), ("hold", kind.data, ("rise", "fall")),
              ("recovery", kind.clear, ("rise",)), ("removal", kind.clear, ("rise",))]
    for check, pin, edges in checks:
        with Step(log, f"{check} of {pin}") as step:
            jobs = [(cell, corner, netlist, check, edge, sp, sc) for edge in edges
                    for sp in constraint_slews for sc in constraint_slews]
            results = workers.map(constraint, jobs)
            step.runs = sum(r[1] for r in results)
        values = {job[4:]: result[0] for job, result in zip(jobs, results)}
        tables = {}
        for edge in edges:
            grid = {(i, j): values[(edge, sp, sc)] for i, sp in enumerate(constraint_slews)
                    for j, sc in enumerate(constraint_slews)}
            n = len(constraint_slews)
            tables[f"{edge}_constraint"] = _table(constraint_slews, constraint_slews, _grid(grid, n, n), ns)
        arcs.append({"pin": pin, "related_pin": kind.clock, "timing_type": f"{check}_rising", "tables": tables})

    with Step(log, "pulse width") as step:
        jobs = [(cell, corner, netlist, kind.clock, level, s, 0) for level in ("high", "low") for s in constraint_slews]
        jobs += [(cell, corner, netlist, kind.clear, "low", s, side) for s in constraint_slews for side in (0, 1)]
        results = workers.map(pulse_width, jobs)
        step.runs = sum(r[1] for r in results)
    widths = {}
    for job, result in zip(jobs, results):
        widths.setdefault(job[3:6], []).append(result[0])
    for pin, levels in ((kind.clock, ("high", "low")), (kind.clear, ("low",))):
        tables = {}
        for level in levels:
            edge = "rise" if level == "high" else "fall"
            tables[f"{edge}_constraint"] = _table(
                constraint_slews, None, [widest(widths[(pin, level, s)]) for s in constraint_slews], ns)
        arcs.append({"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width", "tables": tables})

    with Step(log, "pin capacitance") as step:
        inputs = (kind.clock, kind.data, kind.clear)
        results = workers.map(pin_capacitance, [(cell, corner, netlist, pin) for pin in inputs])
        step.runs = sum(r[1] for r in results)
    for pin, (caps, _) in zip(inputs, results):
        pins[pin] = {"rise_capacitance": caps["rise"] * pf, "fall_capacitance": caps["fall"] * pf}

    return {"cell": cell, "corner": corner, "pins": pins, "arcs": arcs, "steps": log, "misses": misses}
