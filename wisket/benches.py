"""Delay, slew and pin capacitance benches: one transient each, every crossing required."""

from . import kit, measure
from .cells import cell_kind
from .decks import Run, current, simulate, voltage, void
from .stimulus import FAST_SLEW, Wave, max_step, ramp_time, settle_time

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
    simulate(run, kind.outputs)
    results = {}
    for output in kind.outputs:
        first = "fall" if kind.inverted(output) else "rise"
        for t_edge, edge in ((t1, first), (t3, measure.opposite(first))):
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
    simulate(run, kind.outputs)
    results = {}
    for output in kind.outputs:
        require_level(run, vdd, output, 0.0 if kind.inverted(output) else vdd, t_clear - ramp / 2)
        edge = "rise" if kind.inverted(output) else "fall"
        delay, slew = edge_delay(run, vdd, kind.clear, "fall", output, edge, start=t_clear - ramp)
        results[f"{output}/cell_{edge}"], results[f"{output}/{edge}_transition"] = delay, slew
    return results, 1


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
    simulate(run, kind.outputs)
    return edge_capacitances(run, pin, vdd, ramp, window, zip(order, (t_rise, t_fall))), 1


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
