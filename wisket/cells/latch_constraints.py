"""Setup, hold, recovery, removal and pulse width of a latch, each found by a search.

A latch is transparent before its closing edge, so no constraint is taken on
the gate-to-Q delay. Setup and recovery are taken on the delay from the
constrained pin to Q as that pin nears the closing edge, and pass while it
grows by no more than the pushout over a reference run that changes the pin
well inside the transparent phase. Hold and removal pass when a change of the
pin after the closing edge no longer moves Q by more than 10% of VDD.
"""

from .. import kit
from ..spice import measure
from ..spice.decks import Run, VoidPoint, simulate, void, voltage
from ..spice.stimulus import FAST_SLEW, Wave, ramp_time, settle_time
from .constraints import (CONSTRAINT_LOAD, GRID_RESOLUTION, PUSHOUT, SEARCH_REACH, SEARCH_STEP, captures, holds,
                          search_edge)
from .kinds import cell_kind

T_READY = 0.3e-9


def latch_span(ramp_pin, ramp_gate):
    """Half width of a bracket: the pin's ramp ends well clear of the closing ramp."""
    return ramp_pin / 2 + ramp_gate / 2 + 0.6e-9


def constraint_run(kind, cell, corner, netlist, check, edge, x, ramp_pin, ramp_gate, vdd, margin, reach=SEARCH_REACH):
    """Waves of one trial, the latch open from the start; x is the pin's lead on the closing edge, or its lag.

    Returns the run, the pin, its nominal crossing and the level Q starts at.
    """
    shut, open_ = kind.gate_level(vdd, False), kind.gate_level(vdd, True)
    t_close = T_READY + margin + ramp_pin / 2 + 0.1e-9
    gate = Wave(open_).ramp(t_close, shut, ramp_gate)
    t_pin = t_close - x if check in ("setup", "recovery") else t_close + x
    waves = {kind.gate: gate}
    if check in ("setup", "hold"):
        new = vdd if edge == "rise" else 0.0
        waves[kind.data] = Wave(vdd - new).ramp(t_pin, new, ramp_pin)
        if kind.clear:
            waves[kind.clear] = Wave(vdd)
        pin, start = kind.data, vdd - new
    elif check in ("recovery", "removal"):
        if kind.clear is None:
            raise VoidPoint(f"{cell} has no clear for a {check} check")
        if edge != kind.release:
            raise VoidPoint(f"{check} of {kind.clear} is taken on its release, a {kind.release} edge, not {edge}")
        # D high, so that a release before the latch shuts lets Q rise
        waves[kind.data] = Wave(vdd)
        waves[kind.clear] = Wave(0.0).ramp(t_pin, vdd, ramp_pin)
        pin, start = kind.clear, 0.0
    else:
        raise VoidPoint(f"no latch bench for a {check} check")
    stop = max(t_close + ramp_gate / 2, t_pin + ramp_pin / 2) + settle_time(CONSTRAINT_LOAD) + 0.8e-9
    run = Run(cell, corner, str(netlist), waves, {out: CONSTRAINT_LOAD * 1e-12 for out in kind.outputs}, stop,
              SEARCH_STEP, bench=f"latch_{check}_{edge}", reach=reach)
    return run, pin, t_pin, start


def pin_time(run, pin, edge, vdd, t_pin, ramp_pin):
    """The 50% crossing of the constrained pin's ramp."""
    t = measure.crossing(run.time, voltage(run, pin), vdd * kit.DELAY_LEVEL, edge, start=t_pin - ramp_pin / 2)
    if t is None:
        raise void(run, f"{pin} has no {edge} edge")
    return t


def latch_constraint(cell, corner, netlist, check, edge, slew_pin, slew_gate, guess=None,
                     resolution=GRID_RESOLUTION, pushout=PUSHOUT, margin=None, within=None):
    """Setup or hold of D, or recovery or removal of the clear, against the closing gate edge.

    margin is how far inside the transparent phase the reference run moves the
    pin, and the half width of the bracket; by default the pin's ramp ends
    0.6 ns clear of the closing ramp.
    """
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    ramp_pin, ramp_gate = ramp_time(slew_pin), ramp_time(slew_gate)
    margin = latch_span(ramp_pin, ramp_gate) if margin is None else margin
    moves = edge if check in ("setup", "hold") else kind.release

    def outcome(x, latest, reach):
        run, pin, t_pin, start = constraint_run(kind, cell, corner, netlist, check, edge, x, ramp_pin, ramp_gate,
                                                vdd, margin, reach)
        simulate(run, kind.outputs)
        if check in ("hold", "removal"):
            return holds(run, vdd, "Q", start, after=T_READY), None, run
        t_in = pin_time(run, pin, moves, vdd, t_pin, ramp_pin)
        passed, delay = captures(run, vdd, "Q", "fall" if start else "rise", t_in, latest)
        return passed, delay, run

    where = f"{check} {edge} of {cell} at {corner}, slews {slew_pin:.6g} and {slew_gate:.6g} ns"
    return search_edge(outcome, where, -margin, margin, guess, resolution, pushout, within,
                       holding=check in ("hold", "removal"))


def latch_pulse_width(cell, corner, netlist, pin, level, slew, side=0, guess=None,
                      resolution=GRID_RESOLUTION, pushout=PUSHOUT, within=None):
    """Least open pulse of the gate that passes D to Q and keeps it, or least low pulse of the clear.

    A gate pulse passes a 1 over a stored 0. A clear pulse clears a stored 1
    with the latch shut and D low (side 0) or high (side 1).
    """
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    shut, open_ = kind.gate_level(vdd, False), kind.gate_level(vdd, True)
    if pin == kind.gate and level != ("high" if open_ else "low"):
        raise VoidPoint(f"a pulse of {pin} {level} shuts the latch; its open level is the one to search")
    if pin not in (kind.gate, kind.clear):
        raise VoidPoint(f"{cell} has no pulse width on {pin}")

    def outcome(width, latest, reach):
        # the latch starts open and shuts on the stored bit, 0 for a gate pulse and 1 for a clear pulse
        t_shut = T_READY + fast / 2
        gate = Wave(open_).ramp(t_shut, shut, fast)
        t_edge = t_shut + 2 * fast + 0.4e-9 + ramp / 2
        if pin == kind.gate:
            data = Wave(0.0).ramp(t_shut + fast + 0.1e-9, vdd, fast)
            gate.pulse(t_edge, width, open_, ramp)
            expect = "rise"
        else:
            data = Wave(vdd)
            if side == 0:
                data.ramp(t_shut + fast + 0.1e-9, 0.0, fast)
            expect = "fall"
        waves = {kind.gate: gate, kind.data: data}
        if kind.clear:
            waves[kind.clear] = Wave(vdd)
            if pin == kind.clear:
                waves[kind.clear].pulse(t_edge, width, 0.0, ramp)
        stop = t_edge + max(width, 0) + ramp + settle_time(CONSTRAINT_LOAD) + 1.0e-9
        run = Run(cell, corner, str(netlist), waves, {out: CONSTRAINT_LOAD * 1e-12 for out in kind.outputs}, stop,
                  SEARCH_STEP, bench=f"latch_pulse_{pin}_{level}", reach=reach)
        simulate(run, kind.outputs)
        passed, delay = captures(run, vdd, "Q", expect, t_edge, latest)
        return passed, delay, run

    upper = ramp + 2.0e-9

    where = f"pulse width of {pin} {level} on {cell} at {corner}, slew {slew:.6g} ns, side {side}"
    return search_edge(outcome, where, 0.0, upper, guess, resolution, pushout, within)
