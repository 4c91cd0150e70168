"""Delay, slew and pin capacitance benches of a latch: one transient each, every crossing required."""

from .. import kit
from ..spice.decks import Run, VoidPoint, simulate
from ..spice.stimulus import FAST_SLEW, Wave, max_step, ramp_time, settle_time
from .benches import PIN_CAP_SLEW, edge_delay, event_energy, input_edges, require_held, require_level
from .kinds import cell_kind

T_RELEASE = 0.1e-9


def _waves(kind, vdd, gate, data):
    """The gate and D waves, with any clear released early and held off."""
    waves = {kind.gate: gate, kind.data: data}
    if kind.clear:
        waves[kind.clear] = Wave(0.0).ramp(T_RELEASE, vdd, ramp_time(FAST_SLEW))
    return waves


def transparent_arcs(cell, corner, netlist, slew, load):
    """D to Q with the latch open, Q rising then falling, from one run."""
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    gap = ramp + settle_time(load)
    t_rise = T_RELEASE + fast + ramp / 2 + 0.3e-9
    t_fall = t_rise + gap
    gate = Wave(kind.gate_level(vdd, True))
    data = Wave(0.0).ramp(t_rise, vdd, ramp).ramp(t_fall, 0.0, ramp)
    stop = t_fall + gap
    run = Run(cell, corner, str(netlist), _waves(kind, vdd, gate, data), {"Q": load * 1e-12}, stop,
              max_step(ramp), bench="transparent_arcs", reach=settle_time(load))
    simulate(run, kind.outputs)
    results = {}
    for t_edge, edge, end in ((t_rise, "rise", t_fall - ramp / 2), (t_fall, "fall", stop)):
        delay, slew_out = edge_delay(run, vdd, kind.data, edge, "Q", edge, start=t_edge - ramp / 2)
        results[f"Q/cell_{edge}"], results[f"Q/{edge}_transition"] = delay, slew_out
        charging = [("Q", load * 1e-12)] if edge == "rise" else []
        results[f"Q/{edge}_power"] = event_energy(run, vdd, t_edge - ramp / 2, end, charging)
    return results, 1


def gate_arcs(cell, corner, netlist, slew, load):
    """The opening gate edge to Q, Q rising then falling, from one run.

    A fast pulse of the gate first stores 0, so that neither opening starts
    from a state the operating point chose.
    """
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    gap = ramp + settle_time(load)
    shut, open_ = kind.gate_level(vdd, False), kind.gate_level(vdd, True)
    t_store = T_RELEASE + 2 * fast + 0.2e-9
    t_shut = t_store + 0.2e-9 + settle_time(load)
    t_open_1 = t_shut + fast + 0.3e-9 + ramp / 2 + 0.2e-9
    t_close = t_open_1 + gap
    t_open_2 = t_close + ramp + 0.3e-9 + 0.2e-9
    gate = (Wave(shut).ramp(t_store, open_, fast).ramp(t_shut, shut, fast)
            .ramp(t_open_1, open_, ramp).ramp(t_close, shut, ramp).ramp(t_open_2, open_, ramp))
    data = Wave(0.0).ramp(t_shut + fast + 0.3e-9, vdd, fast).ramp(t_close + ramp / 2 + 0.3e-9, 0.0, fast)
    stop = t_open_2 + gap
    run = Run(cell, corner, str(netlist), _waves(kind, vdd, gate, data), {"Q": load * 1e-12}, stop,
              max_step(ramp), bench="gate_arcs", reach=settle_time(load))
    simulate(run, kind.outputs)
    require_level(run, vdd, "Q", 0.0, t_open_1 - ramp / 2)
    results = {}
    for t_edge, edge, end in ((t_open_1, "rise", t_close - ramp / 2), (t_open_2, "fall", stop)):
        delay, slew_out = edge_delay(run, vdd, kind.gate, kind.opening, "Q", edge, start=t_edge - ramp / 2)
        results[f"Q/cell_{edge}"], results[f"Q/{edge}_transition"] = delay, slew_out
        charging = [("Q", load * 1e-12)] if edge == "rise" else []
        results[f"Q/{edge}_power"] = event_energy(run, vdd, t_edge - ramp / 2, end, charging)
    return results, 1


# Side states of the clear arc as (latch open, D level); an open latch must hold D high to store 1
CLEAR_SIDES = ((False, 0), (False, 1), (True, 1))


def clear_arc(cell, corner, netlist, slew, load, transparent, data_level):
    """RESET_B falling to Q, from a stored 1, with the latch open or shut and D at a side level."""
    kind = cell_kind(cell)
    if kind.clear is None:
        raise VoidPoint(f"{cell} has no clear pin")
    vdd = kit.CORNERS[corner].vdd
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    settle = settle_time(load)
    shut, open_ = kind.gate_level(vdd, False), kind.gate_level(vdd, True)
    t_open = T_RELEASE + 2 * fast + 0.2e-9
    gate = Wave(shut).ramp(t_open, open_, fast)
    t_side = t_open + 0.6e-9 + settle
    data = Wave(vdd)
    if not transparent:
        gate.ramp(t_side, shut, fast)
        if data_level == 0:
            data.ramp(t_side + 0.3e-9, 0.0, fast)
    t_clear = t_side + 0.6e-9 + ramp / 2
    clear = Wave(0.0).ramp(T_RELEASE, vdd, fast).ramp(t_clear, 0.0, ramp)
    stop = t_clear + ramp / 2 + settle
    run = Run(cell, corner, str(netlist), {kind.gate: gate, kind.data: data, kind.clear: clear},
              {"Q": load * 1e-12}, stop, max_step(ramp), bench="latch_clear_arc", reach=settle)
    simulate(run, kind.outputs)
    require_level(run, vdd, "Q", vdd, t_clear - ramp / 2)
    delay, slew_out = edge_delay(run, vdd, kind.clear, "fall", "Q", "fall", start=t_clear - ramp / 2)
    energy = event_energy(run, vdd, t_clear - ramp / 2, stop)
    return {"Q/cell_fall": delay, "Q/fall_transition": slew_out, "Q/fall_power": energy}, 1


def release_arc(cell, corner, netlist, slew, load):
    """RESET_B rising to Q with the latch open and D high, the one state in which the release moves Q."""
    kind = cell_kind(cell)
    if kind.clear is None:
        raise VoidPoint(f"{cell} has no clear pin")
    vdd = kit.CORNERS[corner].vdd
    ramp = ramp_time(slew)
    settle = settle_time(load)
    t_release = T_RELEASE + ramp / 2 + 0.3e-9
    clear = Wave(0.0).ramp(t_release, vdd, ramp)
    stop = t_release + ramp / 2 + settle
    run = Run(cell, corner, str(netlist), {kind.gate: Wave(kind.gate_level(vdd, True)), kind.data: Wave(vdd),
                                           kind.clear: clear},
              {"Q": load * 1e-12}, stop, max_step(ramp), bench="latch_release_arc", reach=settle)
    simulate(run, kind.outputs)
    require_level(run, vdd, "Q", 0.0, t_release - ramp / 2)
    delay, slew_out = edge_delay(run, vdd, kind.clear, "rise", "Q", "rise", start=t_release - ramp / 2)
    energy = event_energy(run, vdd, t_release - ramp / 2, stop, [("Q", load * 1e-12)])
    return {"Q/cell_rise": delay, "Q/rise_transition": slew_out, "Q/rise_power": energy}, 1


def passive_state(kind, pin):
    """Levels of the other inputs and the stored bit while pin_capacitance swings a pin."""
    levels = {kind.gate: int(kind.gate_level(1, False)), kind.data: 0}
    if kind.clear:
        levels[kind.clear] = 1
    return levels, 0


def pin_capacitance(cell, corner, netlist, pin, slew=PIN_CAP_SLEW):
    """Charge over swing of one latch input, both edges, with the stored 0 never changing.

    A fast pulse of the gate stores 0 with D low, and the pin then swings from
    its idle level and back; RESET_B swings low and back with Q already 0.
    """
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    # the levels that the internal_power group's when names
    levels, stored = passive_state(kind, pin)
    idle, open_ = vdd * levels[kind.gate], kind.gate_level(vdd, True)
    t_store = T_RELEASE + 2 * fast + 0.2e-9
    t_first = t_store + 0.4e-9 + fast + ramp / 2 + 1.0e-9
    t_second = t_first + ramp + 1.5e-9
    window = ramp / 2 + 1.0e-9
    gate = Wave(idle).ramp(t_store, open_, fast).ramp(t_store + 0.4e-9, idle, fast)
    waves = _waves(kind, vdd, gate, Wave(vdd * levels[kind.data]))
    idle = waves[pin].level
    swing = 0.0 if idle == vdd else vdd
    waves[pin].ramp(t_first, swing, ramp).ramp(t_second, idle, ramp)
    order = ("rise", "fall") if swing == vdd else ("fall", "rise")
    run = Run(cell, corner, str(netlist), waves, {}, t_second + window + 0.2e-9, max_step(ramp),
              bench=f"pin_cap_{pin}")
    simulate(run, kind.outputs)
    require_held(run, vdd, "Q", vdd * stored, t_first - ramp / 2 - 0.05e-9)
    return input_edges(run, pin, vdd, ramp, window, list(zip(order, (t_first, t_second)))), 1
