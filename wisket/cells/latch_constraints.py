"""Setup, hold, recovery, removal and pulse width of a latch, each found by a search.

A latch is transparent before its closing edge, so no constraint is taken on
the gate-to-Q delay. Setup and recovery are taken on the delay from the
constrained pin to Q as that pin nears the closing edge, and pass while it
grows by no more than the pushout over a reference run that changes the pin
well inside the transparent phase. Hold and removal pass when a change of the
pin after the closing edge no longer moves Q by more than 10% of VDD.

The nodes of the feedback path that float while the latch is open keep what
the latch did before, so each of these checks is searched from three starts
and gives the greatest edge. Pulse widths start from a bit that D passed.
"""

from .. import kit
from ..spice import measure
from ..spice.decks import Run, VoidPoint, simulate, void, voltage
from ..spice.stimulus import FAST_SLEW, Wave, ramp_time, settle_time
from . import search
from .benches import require_level
from .constraints import (CONSTRAINT_LOAD, GRID_RESOLUTION, PUSHOUT, SEARCH_REACH, SEARCH_STEP, against, captures,
                          holds, reference_of, search_edge, trial_reach)
from .kinds import cell_kind

# The starts of a trial, and the time from which Q holds the bit it starts
# from. idle is the operating point, a latch left open on that bit. passed
# has D pass the bit over the opposite one at T_PASS, and for recovery and
# removal pass a 1 that a clear at T_CLEAR forces to 0. reopened then stores
# it through a shut phase from T_SHUT to T_OPEN. On sg13g2_dlhq_1 net9, between
# the NMOS of gate_b and of qint_b, sits at +0.05 V after idle and at -0.20 V
# after passed, which lengthens the hold of D falling.
READY = {"idle": 0.3e-9, "passed": 1.2e-9, "reopened": 2.4e-9}
T_PASS, T_CLEAR, T_SHUT, T_OPEN = 0.3e-9, 0.6e-9, 1.2e-9, 1.8e-9
# the start that most often gives the greatest edge first, so that the others mostly cost two runs
ORDER = {"setup": ("idle", "reopened", "passed"), "recovery": ("idle", "reopened", "passed"),
         "hold": ("passed", "reopened", "idle"), "removal": ("passed", "reopened", "idle")}


def latch_span(ramp_pin, ramp_gate):
    """Half width of a bracket: the pin's ramp ends well clear of the closing ramp."""
    return ramp_pin / 2 + ramp_gate / 2 + 0.6e-9


def constraint_run(kind, cell, corner, netlist, check, edge, x, ramp_pin, ramp_gate, vdd, margin, reach=SEARCH_REACH,
                   start="passed"):
    """Waves of one trial, the latch open at its closing edge; x is the pin's lead on that edge, or its lag.

    Returns the run, the pin, its nominal crossing and the level that Q holds
    from the start's READY time.
    """
    if start not in READY:
        raise VoidPoint(f"no latch start {start!r}")
    shut, open_ = kind.gate_level(vdd, False), kind.gate_level(vdd, True)
    fast = ramp_time(FAST_SLEW)
    t_close = READY[start] + margin + ramp_pin / 2 + 0.1e-9
    gate = Wave(open_)
    if start == "reopened":
        gate.ramp(T_SHUT, shut, fast).ramp(T_OPEN, open_, fast)
    gate.ramp(t_close, shut, ramp_gate)
    t_pin = t_close - x if check in ("setup", "recovery") else t_close + x
    waves = {kind.gate: gate}
    if check in ("setup", "hold"):
        new = vdd if edge == "rise" else 0.0
        data = Wave(vdd - new) if start == "idle" else Wave(new).ramp(T_PASS, vdd - new, fast)
        waves[kind.data] = data.ramp(t_pin, new, ramp_pin)
        if kind.clear:
            waves[kind.clear] = Wave(vdd)
        pin, level = kind.data, vdd - new
    elif check in ("recovery", "removal"):
        if kind.clear is None:
            raise VoidPoint(f"{cell} has no clear for a {check} check")
        if edge != kind.release:
            raise VoidPoint(f"{check} of {kind.clear} is taken on its release, a {kind.release} edge, not {edge}")
        # D high at the release, so that a release before the latch shuts lets Q rise
        if start == "idle":
            waves[kind.data], clear = Wave(vdd), Wave(0.0)
        else:
            waves[kind.data], clear = Wave(0.0).ramp(T_PASS, vdd, fast), Wave(vdd).ramp(T_CLEAR, 0.0, fast)
        waves[kind.clear] = clear.ramp(t_pin, vdd, ramp_pin)
        pin, level = kind.clear, 0.0
    else:
        raise VoidPoint(f"no latch bench for a {check} check")
    stop = max(t_close + ramp_gate / 2, t_pin + ramp_pin / 2) + settle_time(CONSTRAINT_LOAD) + 0.8e-9
    run = Run(cell, corner, str(netlist), waves, {out: CONSTRAINT_LOAD * 1e-12 for out in kind.outputs}, stop,
              SEARCH_STEP, bench=f"latch_{check}_{edge}_{start}", reach=reach)
    return run, pin, t_pin, level


def pin_time(run, pin, edge, vdd, t_pin, ramp_pin):
    """The 50% crossing of the constrained pin's ramp."""
    t = measure.crossing(run.time, voltage(run, pin), vdd * kit.DELAY_LEVEL, edge, start=t_pin - ramp_pin / 2)
    if t is None:
        raise void(run, f"{pin} has no {edge} edge")
    return t


def beyond(outcome, where, found, lower, upper, resolution, pushout, holding, reach_of=trial_reach):
    """The greater of an edge already found and the edge of another start.

    The other start runs its own reference, then one trial at the found edge.
    Only where that fails is its own edge searched, above the found one.
    """
    try:
        trial = against(outcome, reference_of(outcome, lower, upper, holding, reach_of), pushout)
        if trial(found.value):
            return search.Edge(found.value, found.interval, found.runs + 2)
        if not found.value < upper:
            raise VoidPoint(f"the long end of the bracket, {upper:.4g} s, does not pass")
        above = search.bisect(trial, found.value, upper, resolution, long_end_passed=not holding,
                              short_end_failed=True)
    except VoidPoint as error:
        raise VoidPoint(f"{where}: {error}") from None
    return search.Edge(above.value, above.interval, found.runs + 2 + above.runs)


def greatest(outcomes, where, lower, upper, guess, resolution, pushout, within, holding, reach_of=trial_reach):
    """The greatest edge over the starts, given as (start, outcome) pairs in the order they run.

    The first start is searched with the guess and within, and each other
    start by beyond, to the resolution.
    """
    found = None
    for start, outcome in outcomes:
        place = f"{where}, {start} start"
        if found is None:
            found = search_edge(outcome, place, lower, upper, guess, resolution, pushout, within, holding=holding,
                                reach_of=reach_of)
        else:
            found = beyond(outcome, place, found, lower, upper, resolution, pushout, holding, reach_of)
    if found is None:
        raise VoidPoint(f"{where}: no start to search from")
    return found


def latch_constraint(cell, corner, netlist, check, edge, slew_pin, slew_gate, guess=None,
                     resolution=GRID_RESOLUTION, pushout=PUSHOUT, margin=None, within=None, starts=None):
    """Setup or hold of D, or recovery or removal of the clear, against the closing gate edge.

    margin is how far inside the transparent phase the reference run moves the
    pin, and the half width of the bracket; by default the pin's ramp ends
    0.6 ns clear of the closing ramp. The edge is the greatest over the
    starts, by default all three in the check's ORDER.
    """
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    ramp_pin, ramp_gate = ramp_time(slew_pin), ramp_time(slew_gate)
    margin = latch_span(ramp_pin, ramp_gate) if margin is None else margin
    moves = edge if check in ("setup", "hold") else kind.release
    holding = check in ("hold", "removal")
    starts = ORDER.get(check, ("passed",)) if starts is None else tuple(starts)

    def outcome_from(start):
        def outcome(x, latest, reach):
            run, pin, t_pin, level = constraint_run(kind, cell, corner, netlist, check, edge, x, ramp_pin, ramp_gate,
                                                    vdd, margin, reach, start)
            simulate(run, kind.outputs)
            require_level(run, vdd, "Q", level, READY[start])
            if holding:
                return holds(run, vdd, "Q", level, after=READY[start]), None, run
            t_in = pin_time(run, pin, moves, vdd, t_pin, ramp_pin)
            passed, delay = captures(run, vdd, "Q", "fall" if level else "rise", t_in, latest)
            return passed, delay, run
        return outcome

    where = f"{check} {edge} of {cell} at {corner}, slews {slew_pin:.6g} and {slew_gate:.6g} ns"
    return greatest([(start, outcome_from(start)) for start in starts], where, -margin, margin, guess, resolution,
                    pushout, within, holding)


def latch_pulse_width(cell, corner, netlist, pin, level, slew, side=0, guess=None,
                      resolution=GRID_RESOLUTION, pushout=PUSHOUT, within=None):
    """Least open pulse of the gate that passes D to Q and keeps it, or least low pulse of the clear.

    A gate pulse passes a 1 over a stored 0. A clear pulse clears a stored 1
    with the latch shut and D low (side 0) or high (side 1). Either stored bit
    is one that D passed over the opposite bit before the latch shut.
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
        # the latch shuts on the stored bit, 0 for a gate pulse and 1 for a clear pulse
        stored = 0.0 if pin == kind.gate else vdd
        t_shut = READY["passed"] + fast / 2
        gate = Wave(open_).ramp(t_shut, shut, fast)
        t_edge = t_shut + 2 * fast + 0.4e-9 + ramp / 2
        data = Wave(vdd - stored).ramp(T_PASS, stored, fast)
        if pin == kind.gate:
            data.ramp(t_shut + fast + 0.1e-9, vdd, fast)
            gate.pulse(t_edge, width, open_, ramp)
            expect = "rise"
        else:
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
        require_level(run, vdd, "Q", stored, t_edge - ramp / 2)
        passed, delay = captures(run, vdd, "Q", expect, t_edge, latest)
        return passed, delay, run

    upper = ramp + 2.0e-9

    where = f"pulse width of {pin} {level} on {cell} at {corner}, slew {slew:.6g} ns, side {side}"
    return search_edge(outcome, where, 0.0, upper, guess, resolution, pushout, within)
