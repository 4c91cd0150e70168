"""Leakage of each cell in three static states, and the energy of a switching window.

A leakage run stores the state's bit with fast edges, holds every input still
and takes the mean current from VDD over a closing window, once the outputs
hold the state and the current has settled. The energy of a window is what
VDD delivers over it, less the leakage.
"""

from dataclasses import dataclass

import numpy as np

from .. import kit
from ..spice import measure
from ..spice.decks import Run, VoidPoint, simulate, supply_current, void
from ..spice.stimulus import FAST_SLEW, Wave, ramp_time, with_idle
from .benches import require_level
from .kinds import Latch, cell_kind

T_RELEASE = 0.1e-9
# Nodes that only leakage drives keep drifting for about 100 us after the last
# edge and move the supply current by a few percent, so we hold for 200 us and
# average the second half. Steps of 100 ns gave the leakage of 1 ns steps
# within 0.01%, since every input is still.
HOLD = 200e-6
WINDOW = 100e-6
HOLD_STEP = 100e-9
# largest gap between the halves
SETTLE_SHARE = 0.01


@dataclass(frozen=True)
class LeakageState:
    """A static state: the Liberty condition, the logic level of every input and the stored bit."""

    when: str
    levels: dict
    stored: int


def output_levels(kind, stored):
    return {pin: 1 - stored if pin.endswith("_N") else stored for pin in kind.outputs}


def when(kind, levels, stored, leave_out=None):
    """The condition over every input, in name order, then every output, as the kit writes it."""
    terms = [(pin, levels[pin]) for pin in sorted(kind.inputs) if pin != leave_out]
    terms += list(output_levels(kind, stored).items())
    return "&".join(pin if level else f"!{pin}" for pin, level in terms)


def _gate(kind):
    """The clock or gate pin and the logic level that opens it."""
    if isinstance(kind, Latch):
        return kind.gate, int(kind.opening == "rise")
    return kind.clock, 1


def leakage_states(kind):
    """Stored 0 and stored 1 with the cell shut, then the clear asserted, or an open latch passing a 1."""
    gate, open_ = _gate(kind)
    shut = 1 - open_
    base = dict(getattr(kind, "idle", {}))
    base[gate] = shut
    if kind.clear:
        base[kind.clear] = 1
    cases = [({kind.data: 0}, 0), ({kind.data: 1}, 1)]
    if kind.clear:
        cases.append(({kind.data: 0, kind.clear: 0}, 0))
    else:
        cases.append(({kind.data: 1, gate: open_}, 1))
    states = []
    for change, stored in cases:
        levels = {**base, **change}
        states.append(LeakageState(when(kind, levels, stored), levels, stored))
    return tuple(states)


def captured_bit(kind, state):
    """The bit that the clock or gate stores before the inputs settle: a 1 for the clear to take away."""
    if kind.clear and state.levels[kind.clear] == 0:
        return 1
    return state.stored


def leakage_run(cell, corner, netlist, state):
    """The run of one state, and a time by which the outputs show the captured bit.

    The clock or gate pulses open to store the bit, D then moves to its level
    and last the gate or clear does. The clear state first stores a 1, so that
    it is the clear that empties the cell rather than the operating point.
    """
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    fast = ramp_time(FAST_SLEW)
    gate, open_ = _gate(kind)
    levels = state.levels
    captured = captured_bit(kind, state)
    t_open = T_RELEASE + 2 * fast + 0.2e-9
    t_shut = t_open + 0.4e-9
    t_data = t_shut + 0.3e-9
    t_last = t_data + 0.3e-9
    waves = {
        gate: Wave(vdd * (1 - open_)).ramp(t_open, vdd * open_, fast).ramp(t_shut, vdd * (1 - open_), fast),
        kind.data: Wave(vdd * captured).ramp(t_data, vdd * levels[kind.data], fast),
    }
    if levels[gate] == open_:
        waves[gate].ramp(t_last, vdd * open_, fast)
    if kind.clear:
        waves[kind.clear] = Wave(0.0).ramp(T_RELEASE, vdd, fast).ramp(t_last, vdd * levels[kind.clear], fast)
    waves = with_idle(kind, waves, vdd)
    for pin in kind.inputs:
        if waves[pin].level != vdd * levels[pin]:
            raise VoidPoint(f"{cell}: the leakage bench leaves {pin} at {waves[pin].level} V, "
                            f"the state {state.when} needs it at {vdd * levels[pin]} V")
    run = Run(cell, corner, str(netlist), waves, {}, t_last + fast + HOLD, HOLD_STEP,
              bench=f"leakage {state.when}")
    return run, t_last - fast


def leakage(cell, corner, netlist, index):
    """Leakage power of one state of leakage_states, in watts, and the runs it took."""
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    state = leakage_states(kind)[index]
    run, t_captured = leakage_run(cell, corner, netlist, state)
    simulate(run, kind.outputs)
    for output, level in output_levels(kind, captured_bit(kind, state)).items():
        require_level(run, vdd, output, vdd * level, t_captured)
    # ngspice may end a few units in the last place short of the stop, so the window closes on the last sample
    end = run.time[-1]
    start = end - WINDOW
    for output, level in output_levels(kind, state.stored).items():
        require_level(run, vdd, output, vdd * level, start)
        require_level(run, vdd, output, vdd * level, end)
    return vdd * settled_current(run, start, end), 1


def settled_current(run, start, end):
    """Mean supply current over [start, end], voided unless both halves agree within SETTLE_SHARE."""
    try:
        current = supply_current(run)
    except KeyError:
        raise void(run, "the run recorded no supply current") from None
    middle = (start + end) / 2
    first = measure.integral(run.time, current, start, middle) / (middle - start)
    second = measure.integral(run.time, current, middle, end) / (end - middle)
    mean = (first + second) / 2
    if not mean > 0:
        raise void(run, f"supply current {mean:.4g} A over {start:.4g} to {end:.4g} s is not positive")
    if abs(first - second) > SETTLE_SHARE * mean:
        raise void(run, f"supply current has not settled, {first:.4g} A then {second:.4g} A "
                        f"over the halves of {start:.4g} to {end:.4g} s")
    return mean


def energy(time, supply, vdd, start, end):
    """Energy in joules that VDD delivers over [start, end], less leakage.

    The leakage is VDD times the supply current at the end of the window,
    drawn over the whole window, so the window must end with the cell quiet.
    """
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"vdd {vdd!r} is not a number") from None
    if not (np.isfinite(vdd) and vdd > 0):
        raise measure.MeasureError(f"vdd is {vdd}")
    drawn = measure.integral(time, supply, start, end)
    samples = np.asarray(time, dtype=float)
    if not np.any((samples >= start) & (samples <= end)):
        raise measure.MeasureError(f"no sample lies in {start:.6g} to {end:.6g} s")
    leaking = measure.value_at(time, supply, end)
    return vdd * (drawn - leaking * (end - start))
