import numpy as np
import pytest

from wisket.spice import measure
from wisket.cells import power
from wisket.cells.kinds import cell_kind
from wisket.spice.decks import Run, VoidPoint, simulate, supply_current
from wisket.spice.stimulus import FAST_SLEW, Wave, max_step, ramp_time

from conftest import NETLIST, NETLISTS

CELL = "sg13g2_dfrbp_1"
VDD = 1.2
NS = 1e-9

WHEN = {
    "sg13g2_dfrbp_1": ("!CLK&!D&RESET_B&!Q&Q_N", "!CLK&D&RESET_B&Q&!Q_N", "!CLK&!D&!RESET_B&!Q&Q_N"),
    "sg13g2_dfrbp_2": ("!CLK&!D&RESET_B&!Q&Q_N", "!CLK&D&RESET_B&Q&!Q_N", "!CLK&!D&!RESET_B&!Q&Q_N"),
    "sg13g2_sdfbbp_1": ("!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N", "!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N",
                        "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N"),
    "sg13g2_dlhq_1": ("!D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"),
    "sg13g2_dllrq_1": ("!D&GATE_N&RESET_B&!Q", "D&GATE_N&RESET_B&Q", "!D&GATE_N&!RESET_B&!Q"),
}


@pytest.mark.parametrize("cell", sorted(WHEN))
def test_three_states_of_each_cell_over_every_pin(cell):
    kind = cell_kind(cell)
    states = power.leakage_states(kind)
    assert tuple(state.when for state in states) == WHEN[cell]
    for state in states:
        assert set(state.levels) == set(kind.inputs)
        if hasattr(kind, "next_state") and state.levels[kind.clear]:
            assert kind.next_state(state.levels) == state.stored


@pytest.mark.parametrize("cell", sorted(WHEN))
def test_the_bench_leaves_every_input_at_its_state_level(cell):
    kind = cell_kind(cell)
    for state in power.leakage_states(kind):
        run, _ = power.leakage_run(cell, "tt", "unused", state)
        assert {pin: wave.level for pin, wave in run.waves.items()} == {
            pin: VDD * level for pin, level in state.levels.items()}
        # every edge is over well before the hold
        last = max(wave.end for wave in run.waves.values())
        assert last < 2 * NS and run.stop - last > power.HOLD


# constant leakage and a triangle of 100 uA over 2 ns, 100 fC in all
LEAK = 400e-12
TRIANGLE = [(2 * NS, 0.0), (3 * NS, 100e-6), (4 * NS, 0.0)]


def triangle_supply():
    rng = np.random.default_rng(3)
    time = np.unique(np.concatenate([[0.0, 10 * NS], [t for t, _ in TRIANGLE], rng.uniform(0, 10 * NS, 200)]))
    corners, values = zip(*TRIANGLE)
    return time, LEAK + np.interp(time, corners, values)


def test_energy_of_a_triangle_over_leakage():
    time, supply = triangle_supply()
    assert power.energy(time, supply, VDD, 1.05 * NS, 6.3 * NS) == pytest.approx(120e-15, rel=1e-9, abs=0)


def test_a_window_outside_the_run_or_without_samples_fails():
    time, supply = triangle_supply()
    power.energy(time, supply, VDD, 0.0, 10 * NS)
    for start, end in ((0.0, 10 * NS + 1e-15), (-1e-15, 5 * NS), (11 * NS, 12 * NS), (5 * NS, 5 * NS),
                       (6 * NS, 5 * NS)):
        with pytest.raises(measure.MeasureError):
            power.energy(time, supply, VDD, start, end)
    sparse = np.array([0.0, 1 * NS, 2 * NS])
    with pytest.raises(measure.MeasureError, match="no sample"):
        power.energy(sparse, np.full(3, LEAK), VDD, 1.2 * NS, 1.8 * NS)


def test_garbled_energy_inputs_fail():
    time, supply = triangle_supply()
    broken = supply.copy()
    broken[50] = np.nan
    for args in ((time, broken, VDD), (time[:-1], supply, VDD), (time, supply, 0.0), (time, supply, "high")):
        with pytest.raises(measure.MeasureError):
            power.energy(*args, 1 * NS, 6 * NS)


def test_energy_of_a_clock_edge_that_charges_300_ff(spice):
    """CLK rises and Q charges 300 fF from VDD; energy() less C*V^2 must match the supply integral less both."""
    load = 300e-15
    fast = ramp_time(FAST_SLEW)
    t_clock = 0.1 * NS + fast + 1.5 * NS
    waves = {"CLK": Wave(0.0).ramp(t_clock, VDD, fast), "D": Wave(VDD),
             "RESET_B": Wave(0.0).ramp(0.1 * NS, VDD, fast)}
    run = Run(CELL, "tt", str(NETLIST), waves, {"Q": load}, t_clock + 10 * NS, max_step(fast), bench="energy")
    simulate(run, ("Q", "Q_N"))
    time, supply = run.time, supply_current(run)
    start, end = t_clock - fast, t_clock + 8 * NS
    assert measure.value_at(time, run.vectors["v(q)"], end) > 0.99 * VDD
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    drawn = VDD * np.trapezoid(np.interp(points, time, supply), points)
    leaking = VDD * np.interp(end, time, supply) * (end - start)
    expected = drawn - leaking - load * VDD ** 2
    # the cell's own share is a few tens of fJ beside the 432 fJ of the load
    assert 0 < expected < 0.2 * load * VDD ** 2
    # the window runs 8 ns past the clock, so the load has all of its charge
    assert power.energy(time, supply, VDD, start, end) - load * VDD ** 2 == pytest.approx(expected, rel=0.02, abs=0)


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"])
@pytest.mark.parametrize("index", [0, 1, 2])
def test_leakage_of_each_state(spice, cell, index):
    watts, runs = power.leakage(cell, "tt", str(NETLISTS[cell]), index)
    assert runs == 1
    assert 0 < watts < 10e-9


def test_the_scan_cell_stores_a_1_and_clears_it_with_its_preset_held_off(spice):
    watts, _ = power.leakage("sg13g2_sdfbbp_1", "tt", str(NETLISTS["sg13g2_sdfbbp_1"]), 2)
    assert 0 < watts < 10e-9


def test_a_missing_netlist_fails(spice, tmp_path):
    with pytest.raises((FileNotFoundError, VoidPoint)):
        power.leakage(CELL, "tt", str(tmp_path / "missing.spice"), 0)


def stub(monkeypatch, index, q=None, first=300e-12, second=300e-12, supply=True):
    """Replace the transient of a leakage run by flat waves; q overrides Q as a function of time and the window."""
    kind = cell_kind(CELL)
    state = power.leakage_states(kind)[index]
    _, t_captured = power.leakage_run(CELL, "tt", "unused", state)
    captured, stored = power.captured_bit(kind, state), state.stored

    def simulate(run, outputs):
        end = run.stop
        middle = end - power.WINDOW / 2
        time = np.unique(np.concatenate([np.linspace(0.0, end, 2001), [middle - 1e-12, middle + 1e-12]]))
        bit = np.where(time < t_captured + 0.1 * NS, captured, stored)
        level = VDD * bit if q is None else q(time, end)
        run.time = time
        run.vectors = {"v(q)": level, "v(q_n)": VDD - VDD * bit}
        if supply:
            run.vectors["i(vvdd)"] = -np.where(time < middle, first, second)
        return run

    monkeypatch.setattr(power, "simulate", simulate)


def test_a_stubbed_state_gives_vdd_times_its_current(monkeypatch):
    stub(monkeypatch, 0)
    watts, _ = power.leakage(CELL, "tt", "unused", 0)
    assert watts == pytest.approx(VDD * 300e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("index", [0, 1])
def test_an_output_that_leaves_its_state_voids_the_point(monkeypatch, index):
    stored = power.leakage_states(cell_kind(CELL))[index].stored
    # Q flips in the last tenth of the window
    stub(monkeypatch, index, q=lambda time, end: np.where(time < end - 0.1 * power.WINDOW, VDD * stored,
                                                           VDD * (1 - stored)))
    with pytest.raises(VoidPoint, match="Q holds"):
        power.leakage(CELL, "tt", "unused", index)


def test_a_clear_state_that_never_held_the_1_voids_the_point(monkeypatch):
    stub(monkeypatch, 2, q=lambda time, end: np.zeros_like(time))
    with pytest.raises(VoidPoint, match="Q holds"):
        power.leakage(CELL, "tt", "unused", 2)


@pytest.mark.parametrize("rising", [True, False])
def test_a_current_still_moving_just_past_the_share_voids_the_point(monkeypatch, rising):
    mean = 300e-12
    for share, settles in ((0.0098, True), (0.0102, False)):
        low, high = mean * (1 - share / 2), mean * (1 + share / 2)
        first, second = (low, high) if rising else (high, low)
        stub(monkeypatch, 1, first=first, second=second)
        if settles:
            watts, _ = power.leakage(CELL, "tt", "unused", 1)
            assert watts == pytest.approx(VDD * mean, rel=1e-5, abs=0)
        else:
            with pytest.raises(VoidPoint, match="not settled"):
                power.leakage(CELL, "tt", "unused", 1)


def test_no_or_negative_supply_current_voids_the_point(monkeypatch):
    stub(monkeypatch, 0, supply=False)
    with pytest.raises(VoidPoint, match="no supply current"):
        power.leakage(CELL, "tt", "unused", 0)
    stub(monkeypatch, 0, first=-1e-12, second=-1e-12)
    with pytest.raises(VoidPoint, match="not positive"):
        power.leakage(CELL, "tt", "unused", 0)
