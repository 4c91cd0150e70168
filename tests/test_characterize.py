import numpy as np
import pytest

from wisket import characterize as ch
from wisket import measure

from conftest import NETLIST

CELL = "sg13g2_dfrbp_1"
KIND = ch.cell_kind(CELL)
VDD = 1.2


# Bisection
def threshold_trial(threshold, calls):
    def trial(x):
        calls.append(x)
        return x >= threshold, 1
    return trial


def test_bisection_finds_the_least_passing_point():
    calls = []
    value, runs = ch.bisect(threshold_trial(0.3e-9, calls), -1e-9, 1e-9)
    assert runs == 12
    assert calls[:2] == [1e-9, -1e-9]
    assert 0.3e-9 <= value <= 0.3e-9 + 2e-9 / 1024


def test_a_short_end_that_does_not_capture_is_a_failed_trial():
    value, runs = ch.bisect(lambda x: (x > 0, 1), -1e-9, 1e-9)
    assert runs == 12 and 0 < value < 2e-9 / 1024 * 1.01


def test_a_long_end_that_fails_voids_the_point():
    with pytest.raises(ch.VoidPoint, match="long end"):
        ch.bisect(lambda x: (False, 1), -1e-9, 1e-9)


def test_a_short_end_that_passes_voids_the_point():
    with pytest.raises(ch.VoidPoint, match="short end"):
        ch.bisect(lambda x: (True, 1), -1e-9, 1e-9)


# Trial outcomes on synthetic waveforms
def fake_run(edges, stop=4e-9):
    time = np.linspace(0.0, stop, 4001)
    wave = np.interp(time, [t for t, _ in edges], [v for _, v in edges])
    run = ch.Run(CELL, "tt", "none", {}, {}, stop, 1e-12, bench="synthetic")
    run.time, run.vectors = time, {"v(q)": wave}
    return run


def rising_output(t50, slope=40e-12):
    return [(0.0, 0.0), (t50 - slope / 2, 0.0), (t50 + slope / 2, VDD), (4e-9, VDD)]


def test_capture_just_inside_and_just_past_the_pushout():
    reference = 0.2e-9
    inside = fake_run(rising_output(1e-9 + reference * 1.099))
    past = fake_run(rising_output(1e-9 + reference * 1.101))
    assert ch.captures(inside, VDD, "Q", "rise", 1e-9, reference)[0]
    assert not ch.captures(past, VDD, "Q", "rise", 1e-9, reference)[0]


def test_capture_fails_when_the_output_never_crosses_or_falls_back():
    flat = fake_run([(0.0, 0.0), (4e-9, 0.0)])
    assert ch.captures(flat, VDD, "Q", "rise", 1e-9) == (False, None)
    back = fake_run([(0.0, 0.0), (1.2e-9, 0.0), (1.24e-9, VDD), (2e-9, VDD), (2.04e-9, 0.0), (4e-9, 0.0)])
    assert not ch.captures(back, VDD, "Q", "rise", 1e-9)[0]


def test_holding_just_inside_and_just_past_the_glitch_band():
    inside = fake_run([(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 0.099 * VDD), (1.2e-9, 0.0), (4e-9, 0.0)])
    past = fake_run([(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 0.101 * VDD), (1.2e-9, 0.0), (4e-9, 0.0)])
    assert ch.holds(inside, VDD, "Q", 0.0, after=0.5e-9)
    assert not ch.holds(past, VDD, "Q", 0.0, after=0.5e-9)


def test_a_garbled_waveform_is_void_not_a_failed_trial():
    run = fake_run(rising_output(1.2e-9))
    run.vectors["v(q)"][100] = np.nan
    with pytest.raises(measure.MeasureError):
        ch.captures(run, VDD, "Q", "rise", 1e-9)


def test_slowest_side_state_in_either_order():
    fast = {"Q/cell_fall": 200e-12, "Q/fall_transition": 18e-12, "Q_N/cell_rise": 250e-12, "Q_N/rise_transition": 30e-12}
    slow = {"Q/cell_fall": 240e-12, "Q/fall_transition": 16e-12, "Q_N/cell_rise": 210e-12, "Q_N/rise_transition": 33e-12}
    for order in ([fast, slow], [slow, fast]):
        picked = ch.slowest(order)
        # each output takes its own slowest state, with that state's slew
        assert picked == {"Q/cell_fall": 240e-12, "Q/fall_transition": 16e-12,
                          "Q_N/cell_rise": 250e-12, "Q_N/rise_transition": 30e-12}
    with pytest.raises(ch.VoidPoint):
        ch.slowest([])


# Stimulus
def test_a_ramp_is_timed_at_its_half_swing():
    wave = ch.Wave(0.0).ramp(1e-9, VDD, 0.2e-9)
    assert [t for t, _ in wave.points] == pytest.approx([0.0, 0.9e-9, 1.1e-9], abs=1e-15)
    assert [v for _, v in wave.points] == [0.0, 0.0, VDD]
    assert ch.ramp_time(0.6) == pytest.approx(1e-9)


def test_a_pulse_narrower_than_its_ramp_stops_short_of_the_rail():
    wave = ch.Wave(0.0).pulse(1e-9, 0.1e-9, VDD, 0.2e-9)
    (_, _), (t0, v0), (t1, v1), (t2, v2) = wave.points
    assert (t0, t1, t2) == pytest.approx((0.9e-9, 1.05e-9, 1.2e-9), abs=1e-15)
    assert v0 == 0.0 and v2 == 0.0 and v1 == pytest.approx(0.75 * VDD)
    assert ch.Wave(0.0).pulse(1e-9, 0.0, VDD, 0.2e-9).points == [(0.0, 0.0)]
    # a width equal to the ramp just reaches the rail
    full = ch.Wave(0.0).pulse(1e-9, 0.2e-9, VDD, 0.2e-9)
    assert full.points[2][1] == pytest.approx(VDD)
    assert [t for t, _ in full.points[1:]] == pytest.approx([0.9e-9, 1.1e-9, 1.3e-9], abs=1e-15)


def test_overlapping_ramps_and_too_many_corners_are_refused():
    with pytest.raises(ch.VoidPoint):
        ch.Wave(0.0).ramp(1e-9, VDD, 0.2e-9).ramp(1.05e-9, 0.0, 0.2e-9)
    wave = ch.Wave(0.0)
    for index in range(6):
        wave.ramp((index + 1) * 1e-9, VDD if index % 2 == 0 else 0.0, 0.1e-9)
    with pytest.raises(ch.VoidPoint, match="PWL corners"):
        wave.params("CLK", 10e-9)


# Transistor level
def test_setup_short_end_is_a_failed_trial_and_long_end_captures(spice):
    ramp = ch.ramp_time(ch.FAST_SLEW)
    span = ch.constraint_span(ramp, ramp)
    outcomes = []
    for x in (span, -span):
        run, t_clock, expect = ch._constraint_run(KIND, CELL, "tt", str(NETLIST), "setup", "rise", x, ramp, ramp, VDD)
        ch.simulate(run, KIND)
        outcomes.append(ch.captures(run, VDD, "Q", expect, t_clock))
    assert outcomes[0][0] and 0.1e-9 < outcomes[0][1] < 0.3e-9
    assert outcomes[1] == (False, None)


def test_clock_to_output_against_the_clock_edge(spice):
    results, runs = ch.clock_arcs(CELL, "tt", str(NETLIST), 0.0186, 0.001)
    assert runs == 1
    # both outputs switch into 1 fF in roughly 0.16 to 0.2 ns; a swapped edge or lost factor would show
    for output in ("Q", "Q_N"):
        for edge in ("rise", "fall"):
            delay, slew = results[f"{output}/cell_{edge}"], results[f"{output}/{edge}_transition"]
            assert 0.1e-9 < delay < 0.25e-9
            assert 10e-12 < slew < 40e-12


# Interpolation and grid refinement
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 7.0], [3.0, 5.0, 11.0], [4.0, 13.0, 17.0]]


def test_interpolation_on_and_off_the_grid():
    assert ch.interpolate(INDEX_1, INDEX_2, VALUES, 1.0, 20.0) == 5.0
    # off the grid in both axes, first cell: a quarter of each corner
    assert ch.interpolate(INDEX_1, INDEX_2, VALUES, 0.5, 15.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    # last interval of both axes, a quarter and three quarters across
    u, w = 0.25, 0.75
    expect = (1 - u) * (1 - w) * 5 + u * (1 - w) * 13 + (1 - u) * w * 11 + u * w * 17
    assert ch.interpolate(INDEX_1, INDEX_2, VALUES, 1.5, 35.0) == pytest.approx(expect)
    # one axis off the grid only, in each order
    assert ch.interpolate(INDEX_1, INDEX_2, VALUES, 2.0, 40.0) == pytest.approx(14.0)
    assert ch.interpolate(INDEX_1, INDEX_2, VALUES, 3.0, 30.0) == pytest.approx(15.0)


def test_interpolation_outside_the_index_fails():
    with pytest.raises(ValueError):
        ch.interpolate(INDEX_1, INDEX_2, VALUES, 3.01, 20.0)
    with pytest.raises(ValueError):
        ch.interpolate(INDEX_1, INDEX_2, VALUES, 1.0, 9.99)


def test_error_ratio_at_both_sides_of_the_bound():
    assert ch.arc_error_ratio(102e-12, 100e-12) == pytest.approx(0.4)
    assert ch.arc_error_ratio(104.9e-12, 100e-12) < 1 < ch.arc_error_ratio(105.1e-12, 100e-12)
    # 2 ps rules below 40 ps
    assert ch.arc_error_ratio(21.9e-12, 20e-12) < 1 < ch.arc_error_ratio(22.1e-12, 20e-12)
    assert ch.arc_error_ratio(18.1e-12, 20e-12) < 1 < ch.arc_error_ratio(17.9e-12, 20e-12)


class LocalWorkers:
    def map(self, function, jobs):
        return [function(*job) for job in jobs]


def bent_in_load(slew, load):
    # slew-linear, strongly bent along load near zero, as an output's intrinsic slew is
    return {"cell_rise": 100e-12 + 50e-12 * slew + 300e-12 * np.sqrt(load + 0.01)}, 1


def test_refinement_adds_a_load_point_where_the_load_axis_bends():
    grid = ch.DelayGrid("synthetic", bent_in_load, lambda s, c: [(s, c)], lambda entries: entries[0],
                        [0.0, 1.0, 2.0], [0.0, 0.1, 0.3])
    grid.fill(LocalWorkers())
    grid.refine(LocalWorkers())
    assert grid.slews == [0.0, 1.0, 2.0]
    assert grid.loads == [0.0, 0.05, 0.1, 0.3]
    assert not grid.misses


def test_a_grid_that_still_misses_reports_it():
    def kinked(slew, load):
        return {"cell_fall": 100e-12 + (300e-12 if load > 0.0123 else 0.0)}, 1

    grid = ch.DelayGrid("kinked", kinked, lambda s, c: [(s, c)], lambda entries: entries[0],
                        [0.0, 1.0], [0.0, 0.1], )
    grid.fill(LocalWorkers())
    grid.refine(LocalWorkers(), passes=1)
    assert grid.misses and grid.misses[0]["table"] == "cell_fall"
    assert grid.misses[0]["error_ratio"] > 1


def test_worst_table_of_a_point_in_either_order():
    for names in (("cell_rise", "rise_transition"), ("rise_transition", "cell_rise")):
        grid = ch.DelayGrid("two tables", None, None, None, [0.0, 1.0], [0.0, 1.0])
        for s in (0.0, 1.0):
            for c in (0.0, 1.0):
                grid.values[(s, c)] = {names[0]: 100e-12, names[1]: 100e-12}
        grid.values[(0.5, 0.5)] = {names[0]: 101e-12, names[1]: 110e-12}
        ratio, name, _, _ = grid.worst((0.5, 0.5))
        assert name == names[1] and ratio == pytest.approx(10 / 5.5)


def test_a_data_glitch_across_the_clock_edge_is_captured(spice):
    # The case that a glitch table taken per clock phase misses: 200 ps of D high, ending
    # at the rising edge, is stored, while the same glitch 200 ps earlier is not.
    fast = ch.ramp_time(ch.FAST_SLEW)
    final = {}
    for end in (1.8e-9, 2.0e-9):
        waves = {"CLK": ch.Wave(0.0).ramp(2.0e-9, VDD, fast),
                 "D": ch.Wave(0.0).pulse(end - 0.2e-9, 0.2e-9, VDD, fast),
                 "RESET_B": ch.Wave(0.0).ramp(0.1e-9, VDD, fast)}
        run = ch.Run(CELL, "tt", str(NETLIST), waves, {"Q": 1e-15, "Q_N": 1e-15}, 4e-9, 10e-12, bench="glitch")
        final[end] = ch.voltage(ch.simulate(run, KIND), "Q")[-1]
    assert final[1.8e-9] == pytest.approx(0.0, abs=0.05)
    assert final[2.0e-9] == pytest.approx(VDD, abs=0.05)


def test_a_held_level_just_inside_and_just_past_the_band():
    run = fake_run([(0.0, VDD * 0.901), (4e-9, VDD * 0.901)])
    ch.require_level(run, VDD, "Q", VDD, 1e-9)
    run = fake_run([(0.0, VDD * 0.899), (4e-9, VDD * 0.899)])
    with pytest.raises(ch.VoidPoint, match="holds"):
        ch.require_level(run, VDD, "Q", VDD, 1e-9)
    with pytest.raises(measure.MeasureError):
        ch.require_level(run, VDD, "Q", VDD, 5e-9)


def test_capacitance_from_charge_by_edge_and_sign():
    # 2.4 fC over 1.2 V is 2 fF; the source gives it out on a rise and takes it back on a fall
    assert ch.capacitance_from_charge(-2.4e-15, "rise", VDD) == pytest.approx(2e-15, rel=1e-12, abs=0)
    assert ch.capacitance_from_charge(2.4e-15, "fall", VDD) == pytest.approx(2e-15, rel=1e-12, abs=0)
    for charge, edge in ((2.4e-15, "rise"), (-2.4e-15, "fall"), (0.0, "rise")):
        with pytest.raises(ValueError):
            ch.capacitance_from_charge(charge, edge, VDD)


def test_widest_pulse_in_either_order():
    assert ch.widest([117e-12, 98e-12]) == 117e-12
    assert ch.widest([98e-12, 117e-12]) == 117e-12
    with pytest.raises(ch.VoidPoint):
        ch.widest([])


def bent_in_slew(slew, load):
    return {"cell_rise": 100e-12 + 300e-12 * np.sqrt(slew + 0.1) + 500e-12 * load}, 1


def test_refinement_adds_a_slew_point_where_the_slew_axis_bends():
    grid = ch.DelayGrid("synthetic", bent_in_slew, lambda s, c: [(s, c)], lambda entries: entries[0],
                        [0.0, 1.0, 3.0], [0.0, 0.1, 0.3])
    grid.fill(LocalWorkers())
    grid.refine(LocalWorkers())
    assert grid.loads == [0.0, 0.1, 0.3]
    assert len(grid.slews) > 3 and 0.5 in grid.slews
    assert not grid.misses
