"""Delay, slew and pin capacitance benches: one transient each, every crossing required."""

import numpy as np

from .. import kit
from ..spice import measure
from ..spice.decks import Run, VoidPoint, current, simulate, supply_current, voltage, void
from ..spice.stimulus import FAST_SLEW, Wave, max_step, ramp_time, settle_time, with_idle
from .kinds import cell_kind

GLITCH_BAND = 0.10
PIN_CAP_SLEW = 0.0966  # ns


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


def event_energy(run, vdd, start, end, charging=()):
    """Energy of one event from VDD, less leakage and the charge that it put on the rising loads.

    charging names each output that rises in the window with its load. We take
    off the current into that load as it flows, rather than a whole C*VDD**2,
    so that a window that closes on a large load's slow tail counts the charge
    on both sides alike, and the current left at the end is the cell's own.
    """
    # imported here, since the leakage benches of power build on this module
    from . import power
    supply = supply_current(run)
    for output, capacitance in charging:
        supply = supply - capacitance * np.gradient(voltage(run, output), run.time)
    # a window that ends at the stop time ends at the last point, which ngspice may leave a few units in the last place short of it
    end = min(end, run.time[-1]) if end <= run.stop else end
    try:
        return float(power.energy(run.time, supply, vdd, start, end))
    except ValueError as error:
        raise void(run, str(error)) from None


def clock_arcs(cell, corner, netlist, slew, load, path=0):
    """CLK to both outputs, both edges, from one run: capture 1, then 0.

    Both outputs carry the load of the point, so each table holds the
    other output at the same load. path picks the way the bit comes in,
    which on a scan flip-flop is D or SCD with the other mux pins at side levels.
    """
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    data_pin, sides = kind.data_paths[path]
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    gap = ramp + settle_time(load)
    t_release = 0.1e-9
    t1 = t_release + fast + ramp + 0.3e-9
    t_low = t1 + gap
    t_data = t_low + gap
    t3 = t_data + 0.5e-9 + ramp
    stop = t3 + gap
    clk = Wave(0.0).ramp(t1, vdd, ramp).ramp(t_low, 0.0, ramp).ramp(t3, vdd, ramp)
    data = Wave(vdd).ramp(t_data, 0.0, fast)
    clear = Wave(0.0).ramp(t_release, vdd, fast)
    waves = {kind.clock: clk, data_pin: data, kind.clear: clear}
    waves.update({pin: Wave(vdd * level) for pin, level in sides.items()})
    run = Run(cell, corner, str(netlist), with_idle(kind, waves, vdd), {out: load * 1e-12 for out in kind.outputs},
              stop, max_step(ramp), bench="clock_arcs", reach=settle_time(load))
    simulate(run, kind.outputs)
    # each capture raises one output, whose load the supply charges
    rising = {t: [(out, load * 1e-12)] for out in kind.outputs
              for t in ((t3,) if kind.inverted(out) else (t1,))}
    energies = {t1: event_energy(run, vdd, t1 - ramp / 2, t_low - ramp / 2, rising[t1]),
                t3: event_energy(run, vdd, t3 - ramp / 2, stop, rising[t3])}
    results = {}
    for output in kind.outputs:
        first = "fall" if kind.inverted(output) else "rise"
        for t_edge, edge in ((t1, first), (t3, measure.opposite(first))):
            delay, slew = edge_delay(run, vdd, kind.clock, "rise", output, edge, start=t_edge - ramp)
            results[f"{output}/cell_{edge}"], results[f"{output}/{edge}_transition"] = delay, slew
            results[f"{output}/{edge}_power"] = energies[t_edge]
    return results, 1


def clear_arc(cell, corner, netlist, slew, load, clock_level, data_level):
    """RESET_B falling to both outputs, from a stored 1, in one side state of CLK and D."""
    return _forcing_arc(cell, corner, netlist, slew, load, clock_level, data_level, preset=False)


def preset_arc(cell, corner, netlist, slew, load, clock_level, data_level):
    """SET_B falling to both outputs, from a stored 0, in one side state of CLK and D."""
    return _forcing_arc(cell, corner, netlist, slew, load, clock_level, data_level, preset=True)


def _forcing_arc(cell, corner, netlist, slew, load, clock_level, data_level, preset):
    kind = cell_kind(cell)
    pin = kind.preset if preset else kind.clear
    if pin is None:
        raise VoidPoint(f"{cell} has no {'preset' if preset else 'clear'} pin")
    vdd = kit.CORNERS[corner].vdd
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    settle = settle_time(load)
    # a clock edge first stores the bit that the pin will force away
    stored = 0 if preset else 1
    t_release = 0.1e-9
    t1 = t_release + 2 * fast + 0.3e-9
    clk = Wave(0.0).ramp(t1, vdd, fast)
    t_side = t1 + 0.6e-9 + settle
    if clock_level == 0:
        clk.ramp(t_side, 0.0, fast)
    data = Wave(vdd * stored)
    if data_level != stored:
        data.ramp(t_side + 0.3e-9, vdd * data_level, fast)
    t_force = t_side + 0.6e-9 + ramp / 2
    stop = t_force + ramp / 2 + settle
    waves = {kind.clock: clk, kind.data: data, kind.clear: Wave(0.0).ramp(t_release, vdd, fast)}
    waves[pin] = (waves[pin] if pin == kind.clear else Wave(vdd)).ramp(t_force, 0.0, ramp)
    run = Run(cell, corner, str(netlist), with_idle(kind, waves, vdd), {out: load * 1e-12 for out in kind.outputs},
              stop, max_step(ramp), bench="preset_arc" if preset else "clear_arc", reach=settle)
    simulate(run, kind.outputs)
    rising = [(out, load * 1e-12) for out in kind.outputs if (stored == kind.inverted(out))]
    energy = event_energy(run, vdd, t_force - ramp / 2, stop, rising)
    results = {}
    for output in kind.outputs:
        held = stored != kind.inverted(output)
        require_level(run, vdd, output, vdd if held else 0.0, t_force - ramp / 2)
        edge = "fall" if held else "rise"
        delay, slew = edge_delay(run, vdd, pin, "fall", output, edge, start=t_force - ramp)
        results[f"{output}/cell_{edge}"], results[f"{output}/{edge}_transition"] = delay, slew
        results[f"{output}/{edge}_power"] = energy
    return results, 1


def both_forced(cell, corner, netlist):
    """The level of each output with clear and preset asserted together, as Liberty's L or H."""
    kind = cell_kind(cell)
    if kind.preset is None:
        raise VoidPoint(f"{cell} has no preset pin")
    vdd = kit.CORNERS[corner].vdd
    fast = ramp_time(FAST_SLEW)
    t_force = 0.5e-9
    t_read = t_force + 2.0e-9
    stop = t_read + 0.1e-9
    waves = {kind.clock: Wave(0.0), kind.data: Wave(0.0),
             kind.clear: Wave(vdd).ramp(t_force, 0.0, fast), kind.preset: Wave(vdd).ramp(t_force, 0.0, fast)}
    run = Run(cell, corner, str(netlist), with_idle(kind, waves, vdd), {out: 1e-15 for out in kind.outputs},
              stop, max_step(fast), bench="both_forced")
    simulate(run, kind.outputs)
    levels = {}
    for output in kind.outputs:
        held = measure.value_at(run.time, voltage(run, output), t_read)
        if held > (1 - GLITCH_BAND) * vdd:
            levels[output] = "H"
        elif held < GLITCH_BAND * vdd:
            levels[output] = "L"
        else:
            raise void(run, f"{output} holds {held:.3f} V with both forced, at neither rail")
    return levels, 1


def passive_state(kind, pin):
    """Levels of the other inputs and the stored bit while pin_capacitance swings a pin."""
    levels = dict(kind.idle, **{kind.clock: 0, kind.data: 0, kind.clear: 1})
    return levels, int(pin == kind.preset)


def pin_capacitance(cell, corner, netlist, pin, slew=PIN_CAP_SLEW):
    """Charge over swing of one input, rising and falling, with no stored state changing.

    The energy that VDD gives each edge comes from the same run. A clear or
    preset pin swings from high with Q already at the level that it forces.
    """
    kind = cell_kind(cell)
    if pin not in kind.inputs:
        raise VoidPoint(f"{pin} is not an input of {cell}")
    vdd = kit.CORNERS[corner].vdd
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    t_release = 0.1e-9
    t_rise = t_release + fast + ramp / 2 + 1.0e-9
    t_fall = t_rise + ramp + 1.5e-9
    window = ramp / 2 + 1.0e-9
    clk, data = Wave(0.0), Wave(0.0)
    clear = Wave(0.0).ramp(t_release, vdd, fast)
    waves = {kind.clock: clk, kind.data: data, kind.clear: clear}
    stored = 0
    if pin == kind.clear:
        # RESET_B swings from high with Q already 0
        waves[pin] = Wave(0.0).ramp(t_release, vdd, fast).ramp(t_rise, 0.0, ramp).ramp(t_fall, vdd, ramp)
        order = ("fall", "rise")
    elif pin == kind.preset:
        # SET_B is released over a clear held off from the start, so Q stays 1
        stored = 1
        waves[kind.clear] = Wave(vdd)
        waves[pin] = Wave(0.0).ramp(t_release, vdd, fast).ramp(t_rise, 0.0, ramp).ramp(t_fall, vdd, ramp)
        order = ("fall", "rise")
    else:
        waves[pin] = Wave(0.0).ramp(t_rise, vdd, ramp).ramp(t_fall, 0.0, ramp)
        order = ("rise", "fall")
    stop = t_fall + window + 0.2e-9
    run = Run(cell, corner, str(netlist), with_idle(kind, waves, vdd), {}, stop, max_step(ramp),
              bench=f"pin_cap_{pin}")
    simulate(run, kind.outputs)
    require_level(run, vdd, kind.outputs[0], vdd * stored, t_fall + window)
    edges = list(zip(order, (t_rise, t_fall)))
    return input_edges(run, pin, vdd, ramp, window, edges), 1


def input_edges(run, pin, vdd, ramp, window, edges):
    """Capacitance of an input at each edge, and the energy that VDD gives it."""
    result = edge_capacitances(run, pin, vdd, ramp, window, edges)
    for edge, t_edge in edges:
        result[f"{edge}_power"] = event_energy(run, vdd, t_edge - ramp / 2 - 0.05e-9, t_edge + window)
    return result


def edge_capacitances(run, pin, vdd, ramp, window, edges):
    """Capacitance of a pin at each of its edges, given as (edge, 50% time), from the charge of its source."""
    result = {}
    for edge, t_edge in edges:
        charge = measure.integral(run.time, current(run, pin), t_edge - ramp / 2 - 0.05e-9, t_edge + window)
        try:
            result[edge] = capacitance_from_charge(charge, edge, vdd)
        except ValueError as error:
            raise void(run, f"{pin}: {error}") from None
    return result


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


def require_held(run, vdd, output, level, start):
    """Void the point unless the output stays within 10% of VDD of the level from start to the stop."""
    excursion = measure.peak(run.time, voltage(run, output), level, start=start)
    if abs(excursion) > GLITCH_BAND * vdd:
        raise void(run, f"{output} leaves {level:.2f} V by {excursion:+.3f} V after {start:.4g} s")
