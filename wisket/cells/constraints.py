"""Setup, hold, recovery, removal and pulse width benches, each found by a search.

A trial is one transient. A capture trial passes when the output reaches the
captured bit, stays there and arrives no later than the pushout allows over a
reference run at the long end of the whole bracket. A removal trial passes
when the output never leaves the rail that the clear or preset holds it at.
The reference run also sets how far past each input edge the trials step
finely. Every search of a grid point ends within 0.5 ps, and the written value
is the passing end.
"""

import math
from dataclasses import dataclass

from .. import kit
from ..spice import measure, steps
from ..spice.decks import Run, VoidPoint, simulate, void, voltage
from ..spice.stimulus import FAST_SLEW, Wave, ramp_time, settle_time, with_idle
from . import search
from .benches import GLITCH_BAND
from .search import Reference
from .grid import tolerance
from .kinds import cell_kind

CONSTRAINT_LOAD = 0.001  # pF
# half width of a bracket around a guess, a little over the error of a neighbour's guess
SEED_HALF_WIDTH = 8e-12
# Grid searches end within half a picosecond, so that a table read against a
# direct search at the 2 ps floor of the bound is not lost in the search's own step.
GRID_RESOLUTION = 0.5e-12
# Every trial steps at most 5 ps. A step that follows the ramps moved the edge
# by up to 1 ps between neighbouring grid points.
SEARCH_STEP = 5e-12
# A reference, and a trial run on its own, steps finely at least this long past
# the 80% point of each input edge. Near the setup edge at 18.6 ps, Q of
# sg13g2_dfrbp_1 into 1 fF passed 90% at most 0.194 ns after the clock's 50% crossing.
SEARCH_REACH = 0.25e-9
# A passing trial may answer up to the pushout later than its reference, with a
# slower edge, so each edge that an output answered in the reference steps finely
# in the search's other trials to 1.3 times as long after its 50% crossing.
REACH_GROWTH = 1.3
# an unanswered edge steps finely this far past its band, for the cell's inner nodes
QUIET_REACH = 50e-12
# A reference steps finely to 0.5 ns past the 50% point of each input edge. Q of
# sg13g2_sdfbbp_1 into 1 fF answers latest where the clock's 80% point does not
# already hold it, 0.465 ns after the clock's 50% crossing at a 0.6408 ns slew.
REFERENCE_REACH = steps.Reach(QUIET_REACH, every=0.5e-9)
# references of one column share while their delays stay this close
SHARED_DELAY = 0.1e-12


@dataclass(frozen=True)
class Pushout:
    """How much later than the reference delay a captured output may arrive."""

    share: float = 0.0
    fixed: float = 0.0
    any_delay: bool = False

    def latest(self, reference):
        if self.any_delay:
            return None
        return reference * (1 + self.share) + self.fixed

    @property
    def name(self):
        if self.any_delay:
            return "capture"
        if self.fixed:
            return f"{self.fixed * 1e12:g} ps"
        return f"{self.share * 100:g}%"


PUSHOUT = Pushout(share=0.10)


def trial_reach(run):
    """The reach of each input edge in a search's trials, from the outputs of its reference run."""
    vdd = kit.CORNERS[run.corner].vdd
    try:
        found = steps.answers(run.time, {pin: voltage(run, pin) for pin in run.outputs}, run.waves, vdd)
    except ValueError as error:
        raise void(run, str(error)) from None
    return steps.Reach(QUIET_REACH, tuple(sorted((edge, REACH_GROWTH * after) for edge, after in found.items())))


def shared(first, second, limit=SHARED_DELAY):
    """One reference for a column of a table from those at its two ends, or None where they differ.

    The shared delay is the smaller one, so that no trial passes late on the
    strength of the other, and each edge takes the longer of its two reaches.
    """
    for reference in (first, second):
        if reference.delay is not None and not math.isfinite(reference.delay) or not reference.reach.valid():
            raise VoidPoint(f"reference {reference} holds no delay or reach")
    if (first.delay is None) != (second.delay is None):
        raise VoidPoint(f"references {first} and {second} of one column differ in kind")
    reach = first.reach.longer(second.reach)
    if first.delay is None:
        return Reference(None, reach)
    if abs(first.delay - second.delay) > limit:
        return None
    return Reference(min(first.delay, second.delay), reach)


def captures(run, vdd, output, edge, t_clock, latest=None):
    """A search trial: the output reaches its new rail, stays there, and arrives by the latest delay."""
    t = run.time
    wave = voltage(run, output)
    t_out = measure.crossing(t, wave, vdd * kit.DELAY_LEVEL, edge, start=t_clock)
    if t_out is None:
        return False, None
    if measure.crossing(t, wave, vdd * kit.DELAY_LEVEL, measure.opposite(edge), start=t_out) is not None:
        return False, None
    if not measure.settled(t, wave, vdd, edge == "rise", after=t[-1] - 1e-12):
        return False, None
    delay = t_out - t_clock
    if latest is not None and delay > latest:
        return False, delay
    return True, delay


def holds(run, vdd, output, level, after):
    """A search trial that passes when the output never leaves its rail by more than 10% of VDD."""
    excursion = measure.peak(run.time, voltage(run, output), level, start=after)
    return abs(excursion) <= GLITCH_BAND * vdd


def constraint_span(ramp_pin, ramp_clock):
    """Half width of a constraint bracket: the constrained edge ends well clear of the clock ramp."""
    return ramp_pin / 2 + ramp_clock / 2 + 0.6e-9


def constrained_pin(kind, check, pin=None):
    """The pin of a check; D by default for setup and hold, the clear for recovery and removal."""
    if check in ("setup", "hold"):
        pins = kind.data_pins
    elif check in ("recovery", "removal"):
        pins = kind.forcing_pins
    else:
        raise VoidPoint(f"no bench for a {check} check")
    if pin is None:
        return pins[0]
    if pin not in kind.inputs:
        raise VoidPoint(f"{pin} is not an input of {kind.name}")
    if pin not in pins:
        raise VoidPoint(f"{kind.name} has no {check} bench for {pin}")
    return pin


def scan_states(kind, pin):
    """Levels of the other mux pins in each search of a pin; the idle levels cover the rest."""
    if pin == kind.scan_enable:
        # D and SCD apart, so that SCE moves the stored bit in both directions
        return ({kind.data: 0, kind.scan_data: 1}, {kind.data: 1, kind.scan_data: 0})
    if pin == kind.scan_data:
        return ({kind.scan_enable: 1, kind.data: 0},)
    return ({},)


def forced_bit(kind, pin):
    """The bit that the clear or the preset holds while it is low."""
    return 1 if pin == kind.preset else 0


def constraint_run(kind, cell, corner, netlist, check, edge, x, ramp_pin, ramp_clock, vdd, pin=None, state=None,
                   reach=SEARCH_REACH):
    """Waves of one setup, hold, recovery or removal trial; x is the constrained edge's offset.

    state gives the levels of the other mux pins, by default those of the
    pin's first search.
    """
    pin = constrained_pin(kind, check, pin)
    state = scan_states(kind, pin)[0] if state is None else state
    levels = {**kind.idle, **state}
    waves = {other: Wave(vdd * level) for other, level in state.items()}
    fast = ramp_time(FAST_SLEW)
    span = constraint_span(ramp_pin, ramp_clock)
    t_release = 0.1e-9
    t_init = t_release + fast + 0.3e-9
    clk = Wave(0.0)
    if check in ("setup", "hold"):
        new = 1 if edge == "rise" else 0
        old = 1 - new
        # a setup trial stores the bit of the old level and captures that of the new one, a hold trial the reverse
        first, last = (old, new) if check == "setup" else (new, old)
        stored = kind.next_state({**levels, pin: first})
        captured = kind.next_state({**levels, pin: last})
        if stored == captured:
            raise VoidPoint(f"{pin} moves no bit of {cell} with {levels}")
        moving = Wave(vdd * first)
        # a fast first edge stores the opposite of the bit under test
        clk.ramp(t_init, vdd, fast).ramp(t_init + 0.5e-9, 0.0, fast)
        t_ready = t_init + 0.8e-9
        if check == "hold":
            moving.ramp(t_ready, vdd * old, fast)
            t_ready += 0.2e-9
        t_clock = t_ready + span + ramp_pin / 2 + 0.1e-9
        t_pin = t_clock - x if check == "setup" else t_clock + x
        moving.ramp(t_pin, vdd * new, ramp_pin)
        clk.ramp(t_clock, vdd, ramp_clock)
        waves.update({kind.clock: clk, pin: moving, kind.clear: Wave(0.0).ramp(t_release, vdd, fast)})
        expect = "rise" if captured else "fall"
    else:
        if edge != kind.release:
            raise VoidPoint(f"{check} of {pin} is taken on its release, a {kind.release} edge, not {edge}")
        # the pin held and released around the clock edge, D against the bit that it forces
        released = vdd if kind.release == "rise" else 0.0
        forced = forced_bit(kind, pin)
        levels[kind.data] = 1 - forced
        if kind.next_state(levels) == forced:
            raise VoidPoint(f"the clock stores the bit that {pin} forces, with {levels}")
        data = Wave(vdd * levels[kind.data])
        held = Wave(vdd - released)
        t_clock = t_release + span + ramp_pin / 2 + 0.1e-9
        t_pin = t_clock - x if check == "recovery" else t_clock + x
        held.ramp(t_pin, released, ramp_pin)
        clk.ramp(t_clock, vdd, ramp_clock)
        # the clear stays released while the preset is under test
        waves.update({kind.clock: clk, kind.data: data, kind.clear: Wave(released)})
        waves[pin] = held
        expect = ("rise" if kind.next_state(levels) else "fall") if check == "recovery" else None
    stop = max(t_clock + ramp_clock / 2, t_pin + ramp_pin / 2) + settle_time(CONSTRAINT_LOAD) + 0.8e-9
    run = Run(cell, corner, str(netlist), with_idle(kind, waves, vdd),
              {out: CONSTRAINT_LOAD * 1e-12 for out in kind.outputs}, stop, SEARCH_STEP, bench=f"{check}_{edge}_{pin}",
              reach=reach)
    return run, t_clock, expect


def clock_time(run, kind, vdd, t_clock, ramp_clock):
    """The 50% crossing of the capturing clock edge.

    The search starts where that ramp starts. An earlier start reaches back to
    the edge that stored the first bit once the clock ramp is slow.
    """
    t = measure.crossing(run.time, voltage(run, kind.clock), vdd * kit.DELAY_LEVEL, "rise",
                         start=t_clock - ramp_clock / 2)
    if t is None:
        raise void(run, f"{kind.clock} does not rise")
    return t


def reference_of(outcome, lower, upper, holding=False, reach_of=trial_reach):
    """The reference of a search from its run at the long end, or for a holding check at the short end."""
    end = lower if holding else upper
    passed, delay, run = outcome(end, None, REFERENCE_REACH)
    if passed == holding:
        side = "short end" if holding else "long end"
        raise void(run, f"the {side}, {end:.4g} s, {'passes' if holding else 'does not pass'}")
    return Reference(None if holding else delay, reach_of(run))


def against(outcome, reference, pushout):
    """A trial at x that passes or fails, with the reference's reach and latest delay."""
    latest = None if reference.delay is None else pushout.latest(reference.delay)
    return lambda x: outcome(x, latest, reference.reach)[0]


def search_edge(outcome, where, lower, upper, guess, resolution, pushout, within=None, reference=None,
                holding=False, reach_of=trial_reach):
    """Run the reference, then search from the guess or over the whole bracket.

    outcome(x, latest, reach) runs one trial and gives whether it passed, its
    delay and the run. The reference sets the reach of every other trial and,
    for a check taken on a delay, the latest delay. It runs at the long end,
    or for a holding check, one that passes while the output stays on its
    rail, at the short end, where the output switches. A reference given by
    the caller, shared by the points of a table, takes the place of that run.
    With within, a share of the bound, the search checks a table value given
    as the guess and ends as soon as its bracket is no wider than the
    tolerance of that share either side of it.
    """
    taken, ends = 0, {}
    try:
        if reference is None:
            reference = reference_of(outcome, lower, upper, holding, reach_of)
            taken, ends = 1, {"short_end_failed": True} if holding else {"long_end_passed": True}
        trial = against(outcome, reference, pushout)
        if guess is None:
            found = search.bisect(trial, lower, upper, resolution, **ends)
        elif within is not None:
            half = tolerance(guess, within)
            found = search.bracket(trial, guess, half, lower, upper, 2 * half * (1 + 1e-9))
        else:
            found = search.bracket(trial, guess, SEED_HALF_WIDTH, lower, upper, resolution)
    except VoidPoint as error:
        raise VoidPoint(f"{where}: {error}") from None
    return search.Edge(found.value, found.interval, found.runs + taken)


def constraint_trial(kind, cell, corner, netlist, check, edge, x, ramp_pin, ramp_clock, vdd, pin, state, latest,
                     reach=SEARCH_REACH):
    """One trial at offset x: whether it passed, the output's delay from the clock edge, and the run."""
    output = kind.outputs[0]
    run, t_clock, expect = constraint_run(kind, cell, corner, netlist, check, edge, x, ramp_pin, ramp_clock, vdd,
                                          pin, state, reach)
    simulate(run, kind.outputs)
    if expect is None:
        rail = vdd * forced_bit(kind, constrained_pin(kind, check, pin))
        return holds(run, vdd, output, rail, after=t_clock - ramp_clock), None, run
    passed, delay = captures(run, vdd, output, expect, clock_time(run, kind, vdd, t_clock, ramp_clock), latest)
    return passed, delay, run


def holding(check):
    """A check whose trials pass while the output stays on its rail."""
    return check == "removal"


def constraint(cell, corner, netlist, check, edge, slew_pin, slew_clock, guess=None,
               resolution=GRID_RESOLUTION, pushout=PUSHOUT, pin=None, within=None, references=None):
    """Setup or hold of D, SCD or SCE, or recovery or removal of RESET_B or SET_B, against CLK rising.

    SCE is searched in both scan states and gives the greater value, with the
    runs of both searches. references holds a shared reference for each scan
    state, or None where a state runs its own.
    """
    kind = cell_kind(cell)
    pin = constrained_pin(kind, check, pin)
    vdd = kit.CORNERS[corner].vdd
    ramp_pin, ramp_clock = ramp_time(slew_pin), ramp_time(slew_clock)
    span = constraint_span(ramp_pin, ramp_clock)
    states = scan_states(kind, pin)
    references = (None,) * len(states) if references is None else tuple(references)
    if len(references) != len(states):
        raise VoidPoint(f"{len(references)} references for the {len(states)} scan states of {pin}")

    def one(state, reference):
        def outcome(x, latest, reach):
            return constraint_trial(kind, cell, corner, netlist, check, edge, x, ramp_pin, ramp_clock, vdd, pin,
                                    state, latest, reach)

        others = "".join(f", {other} at {level}" for other, level in state.items())
        where = (f"{check} {edge} of {pin}{others} on {cell} at {corner}, "
                 f"slews {slew_pin:.6g} and {slew_clock:.6g} ns")
        return search_edge(outcome, where, -span, span, guess, resolution, pushout, within, reference,
                           holding(check))

    edges = [one(state, reference) for state, reference in zip(states, references)]
    greatest = max(edges, key=lambda found: found.value)
    return search.Edge(greatest.value, greatest.interval, sum(found.runs for found in edges))


def references(cell, corner, netlist, check, edge, slew_pin, slew_clock, pin=None):
    """The reference of each scan state of a check at one point, each from its own run."""
    kind = cell_kind(cell)
    pin = constrained_pin(kind, check, pin)
    vdd = kit.CORNERS[corner].vdd
    ramp_pin, ramp_clock = ramp_time(slew_pin), ramp_time(slew_clock)
    span = constraint_span(ramp_pin, ramp_clock)
    found = []
    for state in scan_states(kind, pin):
        def outcome(x, latest, reach, state=state):
            return constraint_trial(kind, cell, corner, netlist, check, edge, x, ramp_pin, ramp_clock, vdd, pin,
                                    state, latest, reach)

        found.append(reference_of(outcome, -span, span, holding(check)))
    return tuple(found)


def column_references(cell, corner, netlist, check, edge, ends, slew_clock, pin=None):
    """The references of one column of a table, for each scan state shared where those at both ends agree.

    ends are the fastest and slowest constrained slews of the table's index.
    """
    first, last = (references(cell, corner, netlist, check, edge, slew, slew_clock, pin) for slew in ends)
    return tuple(shared(a, b) for a, b in zip(first, last))


def check_pulse(kind, pin, level):
    """A pulse width is taken of the clock either way, and of the clear or preset low."""
    if pin not in kind.inputs:
        raise VoidPoint(f"{pin} is not an input of {kind.name}")
    if not (pin == kind.clock and level in ("high", "low") or pin in kind.forcing_pins and level == "low"):
        raise VoidPoint(f"{kind.name} has no pulse width of {pin} {level}")


def pulse_run(kind, cell, corner, netlist, pin, level, width, ramp, side, vdd, reach=SEARCH_REACH):
    """Waves of one pulse width trial, with the output's expected edge and the time it is taken from."""
    check_pulse(kind, pin, level)
    fast = ramp_time(FAST_SLEW)
    t_release = 0.1e-9
    t0 = t_release + fast + ramp + 0.6e-9
    waves = {kind.clear: Wave(0.0).ramp(t_release, vdd, fast)}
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
        # store the bit that the pin does not force, set CLK to the side level, then pulse the pin low
        forced = forced_bit(kind, pin)
        clk = Wave(0.0).ramp(t0, vdd, fast)
        if side == 0:
            clk.ramp(t0 + 0.6e-9, 0.0, fast)
        data = Wave(vdd * (1 - forced))
        t_edge = t0 + 1.0e-9 + ramp
        waves.setdefault(pin, Wave(vdd)).pulse(t_edge, width, 0.0, ramp)
        expect = "rise" if forced else "fall"
    waves.update({kind.clock: clk, kind.data: data})
    stop = t_edge + max(width, 0) + ramp + settle_time(CONSTRAINT_LOAD) + 1.0e-9
    run = Run(cell, corner, str(netlist), with_idle(kind, waves, vdd),
              {out: CONSTRAINT_LOAD * 1e-12 for out in kind.outputs}, stop, SEARCH_STEP, bench=f"pulse_{pin}_{level}",
              reach=reach)
    return run, t_edge, expect


def pulse_trial(kind, cell, corner, netlist, pin, level, width, ramp, side, vdd, latest, reach=SEARCH_REACH):
    """One pulse of the given width: whether it passed, the output's delay, and the run."""
    run, t_edge, expect = pulse_run(kind, cell, corner, netlist, pin, level, width, ramp, side, vdd, reach)
    simulate(run, kind.outputs)
    passed, delay = captures(run, vdd, kind.outputs[0], expect, t_edge, latest)
    return passed, delay, run


def pulse_width(cell, corner, netlist, pin, level, slew, side=0, guess=None,
                resolution=GRID_RESOLUTION, pushout=PUSHOUT, within=None):
    """Least pulse width of CLK high or low, or of RESET_B or SET_B low with CLK low (side 0) or high (side 1)."""
    kind = cell_kind(cell)
    check_pulse(kind, pin, level)
    vdd = kit.CORNERS[corner].vdd
    ramp = ramp_time(slew)

    def outcome(width, latest, reach):
        return pulse_trial(kind, cell, corner, netlist, pin, level, width, ramp, side, vdd, latest, reach)

    where = f"pulse width of {pin} {level} on {cell} at {corner}, slew {slew:.6g} ns, side {side}"
    return search_edge(outcome, where, 0.0, ramp + 2.0e-9, guess, resolution, pushout, within)
