import numpy as np
import pytest

from wisket.spice import steps
from wisket.cells.kinds import cell_kind
from wisket.spice.decks import OFF_GRID, Run, simulate, voltage
from wisket.spice.stimulus import FAST_SLEW, Wave, ramp_time, settle_time

from conftest import NETLIST

VDD = 1.2
CELL = "sg13g2_dfrbp_1"
OUTPUTS = cell_kind(CELL).outputs


def crossing_times(wave, level):
    """Where each straight segment of an input wave passes a level."""
    found = []
    for (t0, v0), (t1, v1) in zip(wave.points, wave.points[1:]):
        if v0 != v1 and min(v0, v1) <= level <= max(v0, v1):
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


def inside(t, windows):
    return any(start <= t <= end for start, end in windows)


def edge(time, t10, t90, rising=True):
    """A straight output edge sampled on time, away from the rails from t10 to t90."""
    ramp = (t90 - t10) / 0.8
    share = np.clip((time - t10 + 0.1 * ramp) / ramp, 0, 1)
    return VDD * (share if rising else 1 - share)


# synthetic runs

def test_windows_hold_every_50_percent_crossing_and_the_outputs_that_answer():
    fast, slow = ramp_time(FAST_SLEW), ramp_time(2.5074)
    waves = {"CLK": Wave(0.0).ramp(1e-9, VDD, fast).ramp(4e-9, 0.0, slow),
             "D": Wave(VDD).ramp(8e-9, 0.0, slow),
             # narrower than its ramp, so it never reaches the band
             "RESET_B": Wave(VDD).pulse(11e-9, 5e-12, 0.0, slow)}
    reach = settle_time(0.001)
    windows = steps.input_windows(waves, VDD, reach)
    for name, wave in waves.items():
        for t50 in crossing_times(wave, VDD / 2):
            assert inside(t50, windows), name
    # an output edge that starts and ends within the reach of a crossing lies inside
    time = np.linspace(0, 15e-9, 15001)
    t50 = crossing_times(waves["CLK"], VDD / 2)[0]
    q = edge(time, t50 + 100e-12, t50 + 124e-12)
    steps.require_inside(time, {"Q": q}, windows, VDD)
    # the slow ramp keeps coarse steps outside its band
    assert not inside(4e-9 - 0.45 * slow, windows)
    assert not inside(0.5e-9, windows)


def test_the_band_of_an_edge_and_the_lead_and_reach():
    start, end = steps.edge_window(1e-9, 0.0, 2e-9, VDD, VDD, 0.4e-9)
    assert start == pytest.approx(1.2e-9 - steps.LEAD, rel=1e-9, abs=0)
    assert end == pytest.approx(1.8e-9 + 0.4e-9, rel=1e-9, abs=0)
    # a falling edge passes 80% first
    start, end = steps.edge_window(1e-9, VDD, 2e-9, 0.0, VDD, 0.4e-9)
    assert (start, end) == (pytest.approx(1.2e-9 - steps.LEAD, rel=1e-9, abs=0), pytest.approx(2.2e-9, rel=1e-9, abs=0))
    # the part of a pulse that stays below the band opens over its whole segment
    start, end = steps.edge_window(1e-9, VDD, 2e-9, 0.9 * VDD, VDD, 0.4e-9)
    assert (start, end) == (pytest.approx(1e-9 - steps.LEAD), pytest.approx(2.4e-9))


def test_a_window_without_reach_or_edge_is_refused():
    with pytest.raises(ValueError, match="reach"):
        steps.edge_window(1e-9, 0.0, 2e-9, VDD, VDD, 0.0)
    with pytest.raises(ValueError, match="no edge"):
        steps.edge_window(1e-9, VDD, 2e-9, VDD, VDD, 0.4e-9)
    with pytest.raises(ValueError, match="no edge"):
        steps.edge_window(2e-9, 0.0, 1e-9, VDD, VDD, 0.4e-9)


def test_a_window_just_too_short_to_hold_an_edge_is_refused():
    time = np.linspace(0, 4e-9, 40001)
    windows = [(1e-9, 2e-9)]
    held = edge(time, 1.5e-9, 2e-9 - 1e-12)
    steps.require_inside(time, {"Q": held}, windows, VDD)
    late = edge(time, 1.5e-9, 2e-9 + 1e-12)
    with pytest.raises(ValueError, match="past the end of its fine window"):
        steps.require_inside(time, {"Q": late}, windows, VDD)
    early = edge(time, 1e-9 - 1e-12, 1.2e-9, rising=False)
    with pytest.raises(ValueError, match="Q switches"):
        steps.require_inside(time, {"Q": early}, windows, VDD)


def test_an_answer_runs_from_the_50_percent_point_of_the_edge_to_the_output_at_90_percent():
    time = np.linspace(0, 4e-9, 40001)
    clock = Wave(0.0).ramp(1.05e-9, VDD, 0.1e-9)
    q = edge(time, 1.3e-9, 1.4e-9)
    # by hand: CLK passes 50% at 1.05 ns and Q reaches 90% at 1.4 ns
    found = steps.answers(time, {"Q": q}, {"CLK": clock}, VDD)
    assert found.keys() == {("CLK", 0)} and found[("CLK", 0)] == pytest.approx(0.35e-9, abs=1e-13)
    held = steps.Reach(1e-12, ((("CLK", 0), 0.35e-9 + 1e-13),))
    steps.require_inside(time, {"Q": q}, steps.input_windows({"CLK": clock}, VDD, held), VDD)
    short = steps.Reach(1e-12, ((("CLK", 0), 0.35e-9 - 1e-12),))
    with pytest.raises(ValueError, match="past the end of its fine window"):
        steps.require_inside(time, {"Q": q}, steps.input_windows({"CLK": clock}, VDD, short), VDD)


def test_a_stretch_goes_to_the_edge_whose_80_percent_point_comes_last_in_either_order():
    time = np.linspace(0, 4e-9, 40001)
    slow = Wave(0.0).ramp(1.2e-9, VDD, 0.4e-9)
    fast = Wave(VDD).ramp(1.2e-9, 0.0, 0.02e-9)
    q = edge(time, 1.5e-9, 1.6e-9)
    # the slow edge passes 80% at 1.32 ns, the fast one at 1.204 ns, and both pass 50% at 1.2 ns
    for waves in ({"CLK": slow, "D": fast}, {"D": fast, "CLK": slow}):
        found = steps.answers(time, {"Q": q}, waves, VDD)
        assert found.keys() == {("CLK", 0)} and found[("CLK", 0)] == pytest.approx(0.4e-9, abs=1e-13)
    # the later of two outputs, in either order
    q_n = edge(time, 1.5e-9, 1.7e-9, rising=False)
    for outputs in ({"Q": q, "Q_N": q_n}, {"Q_N": q_n, "Q": q}):
        found = steps.answers(time, outputs, {"CLK": slow, "D": fast}, VDD)
        assert found[("CLK", 0)] == pytest.approx(0.5e-9, abs=1e-13)


def test_a_quiet_output_answers_nothing_and_one_that_switches_first_or_garbled_fails():
    time = np.linspace(0, 4e-9, 4001)
    clock = Wave(0.0).ramp(2e-9, VDD, 0.1e-9)
    assert steps.answers(time, {"Q": np.zeros_like(time)}, {"CLK": clock}, VDD) == {}
    with pytest.raises(ValueError, match="before any input edge"):
        steps.answers(time, {"Q": edge(time, 1.0e-9, 1.1e-9)}, {"CLK": clock}, VDD)
    garbled = edge(time, 2.2e-9, 2.3e-9)
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        steps.answers(time, {"Q": garbled}, {"CLK": clock}, VDD)


def test_an_output_that_switches_outside_every_window_is_refused():
    time = np.linspace(0, 6e-9, 6001)
    windows = [(1e-9, 2e-9), (4e-9, 5e-9)]
    between = edge(time, 3e-9, 3.05e-9)
    with pytest.raises(ValueError, match="outside every fine window"):
        steps.require_inside(time, {"Q": np.zeros_like(time), "Q_N": between}, windows, VDD)


def test_switching_stretches_from_the_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e-9
    # a jump over the whole band between two samples still counts
    jump = np.array([0.0, 0.0, 0.0, VDD, VDD, VDD, VDD])
    ((start, end),) = steps.switching(time, jump, VDD)
    assert start == pytest.approx(2.1e-9) and end == pytest.approx(2.9e-9)
    # a glitch past 10% is a stretch, one that stays within 10% is not
    glitch = np.array([0.0, 0.0, 0.15 * VDD, 0.0, 0.08 * VDD, 0.0, 0.0])
    ((start, end),) = steps.switching(time, glitch, VDD)
    assert 1e-9 < start < 2e-9 < end < 3e-9
    # a wave that starts or ends between the rails opens or closes at its ends
    middle = np.array([0.5, 0.5, VDD, VDD, VDD, 0.5, 0.6]) * np.array([VDD, VDD, 1, 1, 1, VDD, VDD])
    stretches = steps.switching(time, middle, VDD)
    assert stretches[0][0] == 0.0 and stretches[-1][1] == time[-1] and len(stretches) == 2


def test_garbled_output_samples_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        steps.switching(time, np.full(10, 0.0), VDD)
    with pytest.raises(ValueError):
        steps.switching(time, np.where(time > 0.5e-9, np.nan, 0.0), VDD)
    with pytest.raises(ValueError):
        steps.switching(time[::-1], np.zeros(11), VDD)


def test_an_unknown_policy_is_refused():
    with pytest.raises(ValueError, match="no step policy"):
        steps.under("coarse", print)
    assert steps.policy == steps.WINDOWS


# runs on the transistor-level cell

def clock_run(reach):
    fast = ramp_time(FAST_SLEW)
    waves = {"CLK": Wave(0.0).ramp(2.6e-9, VDD, fast),
             "D": Wave(VDD),
             "RESET_B": Wave(0.0).ramp(0.1e-9, VDD, fast)}
    return Run(CELL, "tt", str(NETLIST), waves, {"Q": 1e-15, "Q_N": 1e-15}, 5e-9, 5e-12, bench="test", reach=reach)


def test_a_run_steps_finely_inside_its_windows_and_coarsely_outside(spice):
    run = simulate(clock_run(settle_time(0.001)), OUTPUTS)
    assert run.windows
    widths = np.diff(run.time)
    fine = 5e-12 * (1 + OFF_GRID)
    within = np.array([inside(t, run.windows) and inside(t + w, run.windows) for t, w in zip(run.time, widths)])
    assert widths[within].max() <= fine * (1 + 1e-9)
    # the quiet stretch after the clear and the tail step far wider than the fine cap
    assert widths[~within].max() > 10 * fine
    q = voltage(run, "Q")
    assert q[-1] == pytest.approx(VDD, abs=0.05)


def test_the_fine_policy_steps_finely_throughout(spice):
    run = steps.under(steps.FINE, simulate, clock_run(settle_time(0.001)), OUTPUTS)
    assert run.windows == []
    assert np.diff(run.time).max() <= 5e-12 * (1 + OFF_GRID) * (1 + 1e-9)


def test_an_output_edge_just_inside_the_reach_runs_once_and_one_just_past_it_runs_again(spice):
    fine = steps.under(steps.FINE, simulate, clock_run(1e-9), OUTPUTS)
    found = steps.answers(fine.time, {pin: voltage(fine, pin) for pin in OUTPUTS}, fine.waves, VDD)
    assert set(found) == {("CLK", 0)} and 50e-12 < found[("CLK", 0)] < 0.25e-9

    def reach(shift):
        return steps.Reach(10e-12, ((("CLK", 0), found[("CLK", 0)] + shift),))

    before = steps.reruns
    inside_run = simulate(clock_run(reach(5e-12)), OUTPUTS)
    assert inside_run.outside is None and inside_run.windows and steps.reruns == before
    past = simulate(clock_run(reach(-5e-12)), OUTPUTS)
    assert "past the end of its fine window" in past.outside
    assert steps.reruns == before + 1 and past.windows == []


def test_a_run_whose_output_switches_outside_its_windows_is_void_and_runs_again_finely(spice):
    # a reach shorter than the clock to Q delay leaves the Q edge to the coarse steps
    before = steps.reruns
    run = simulate(clock_run(30e-12), OUTPUTS)
    assert "Q switches from" in run.outside and "outside every fine window" in run.outside
    assert steps.reruns == before + 1
    assert run.windows == []
    assert np.diff(run.time).max() <= 5e-12 * (1 + OFF_GRID) * (1 + 1e-9)
    steps.require_inside(run.time, {"Q": voltage(run, "Q")}, [(0.0, run.stop)], VDD)


def test_each_input_edge_steps_finely_as_long_as_the_outputs_that_answer_it_and_the_rest_briefly():
    time = np.linspace(0, 4e-9, 40001)
    clock = Wave(0.0).ramp(1.05e-9, VDD, 0.1e-9).ramp(2.05e-9, 0.0, 0.1e-9)
    clear = Wave(0.0).ramp(0.2e-9, VDD, 0.02e-9)
    q = edge(time, 1.3e-9, 1.4e-9)
    waves = {"RESET_B": clear, "CLK": clock}
    found = steps.answers(time, {"Q": q}, waves, VDD)
    # by hand: the rising clock passes 50% at 1.05 ns, and neither the clear nor the falling clock is answered
    assert found.keys() == {("CLK", 0)} and found[("CLK", 0)] == pytest.approx(0.35e-9, abs=1e-13)
    windows = steps.input_windows(waves, VDD, steps.Reach(10e-12, ((("CLK", 0), 0.35e-9 + 1e-13),)))
    steps.require_inside(time, {"Q": q}, windows, VDD)
    # the quiet edges close 10 ps past their 80% points, the answered one 0.35 ns after its 50% point
    assert windows[0][1] == pytest.approx(0.2e-9 + 0.3 * 0.02e-9 + 10e-12, abs=1e-15)
    assert windows[1][1] == pytest.approx(1.4e-9 + 1e-13, abs=1e-15)
    assert windows[-1][1] == pytest.approx(2.05e-9 + 0.03e-9 + 10e-12, abs=1e-15)


def test_a_slow_edge_keeps_at_least_its_rest_past_the_80_percent_point():
    slow = Wave(0.0).ramp(3e-9, VDD, 4e-9)
    reach = steps.Reach(50e-12, every=0.5e-9)
    # 0.5 ns after the 50% point lies before the 80% point at 4.2 ns
    assert steps.input_windows({"CLK": slow}, VDD, reach)[0][1] == pytest.approx(4.2e-9 + 50e-12, abs=1e-15)
    fast = Wave(0.0).ramp(3e-9, VDD, 0.02e-9)
    assert steps.input_windows({"CLK": fast}, VDD, reach)[0][1] == pytest.approx(3.5e-9, abs=1e-15)


def test_two_reaches_take_the_later_time_of_each_edge_in_either_order():
    one = steps.Reach(50e-12, ((("CLK", 0), 0.40e-9), (("D", 0), 0.30e-9)))
    other = steps.Reach(60e-12, ((("CLK", 0), 0.38e-9), (("RESET_B", 0), 0.26e-9)), every=0.2e-9)
    for first, second in ((one, other), (other, one)):
        longer = first.longer(second)
        assert longer.rest == 60e-12 and longer.every == 0.2e-9
        assert dict(longer.edges) == {("CLK", 0): 0.40e-9, ("D", 0): 0.30e-9, ("RESET_B", 0): 0.26e-9}
        assert longer.after(("CLK", 1)) == 0.2e-9 and longer.longest == 0.40e-9
    assert steps.Reach.read(one.plain()) == one and steps.Reach.read(other.plain()) == other


def test_a_reach_with_a_garbled_edge_is_not_valid():
    assert steps.Reach(50e-12, ((("CLK", 0), 0.3e-9),)).valid()
    assert not steps.Reach(0.0).valid()
    assert not steps.Reach(50e-12, ((("CLK", 0), float("nan")),)).valid()
    assert not steps.Reach(50e-12, every=-1e-12).valid()
