import json

import numpy as np
import pytest

from wisket.cells.constraints import PUSHOUT, SEARCH_REACH, search_edge
from wisket.cells.grid import (LINE_SHARES, DelayGrid, counted, SearchGrid, SearchLine, along, between_points, by_worst, error_ratio,
                         interpolate, interpolate_line, side_point, tolerance, widest)
from wisket.cells.search import Edge

# Interpolation and grid refinement
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 7.0], [3.0, 5.0, 11.0], [4.0, 13.0, 17.0]]


def no_reach(run):
    """Made-up edges have no run, so their trials keep the least reach."""
    return SEARCH_REACH


def test_interpolation_on_and_off_the_grid():
    assert interpolate(INDEX_1, INDEX_2, VALUES, 1.0, 20.0) == 5.0
    # off the grid in both axes, first cell: a quarter of each corner
    assert interpolate(INDEX_1, INDEX_2, VALUES, 0.5, 15.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    # last interval of both axes, a quarter and three quarters across
    u, w = 0.25, 0.75
    expect = (1 - u) * (1 - w) * 5 + u * (1 - w) * 13 + (1 - u) * w * 11 + u * w * 17
    assert interpolate(INDEX_1, INDEX_2, VALUES, 1.5, 35.0) == pytest.approx(expect)
    # one axis off the grid only, in each order
    assert interpolate(INDEX_1, INDEX_2, VALUES, 2.0, 40.0) == pytest.approx(14.0)
    assert interpolate(INDEX_1, INDEX_2, VALUES, 3.0, 30.0) == pytest.approx(15.0)


def test_interpolation_outside_the_index_fails():
    with pytest.raises(ValueError):
        interpolate(INDEX_1, INDEX_2, VALUES, 3.01, 20.0)
    with pytest.raises(ValueError):
        interpolate(INDEX_1, INDEX_2, VALUES, 1.0, 9.99)


def test_error_ratio_at_both_sides_of_the_bound():
    assert error_ratio(102e-12, 100e-12) == pytest.approx(0.4)
    assert error_ratio(104.9e-12, 100e-12) < 1 < error_ratio(105.1e-12, 100e-12)
    # 2 ps rules below 40 ps
    assert error_ratio(21.9e-12, 20e-12) < 1 < error_ratio(22.1e-12, 20e-12)
    assert error_ratio(18.1e-12, 20e-12) < 1 < error_ratio(17.9e-12, 20e-12)


class LocalWorkers:
    def map(self, function, jobs):
        return [function(*job) for job in jobs]


def bent_in_load(slew, load):
    # slew-linear, strongly bent along load near zero, as an output's intrinsic slew is
    return {"cell_rise": 100e-12 + 50e-12 * slew + 300e-12 * np.sqrt(load + 0.01)}, 1


def test_refinement_adds_a_load_point_where_the_load_axis_bends():
    grid = DelayGrid("synthetic", bent_in_load, lambda s, c: [(s, c)], lambda entries: entries[0],
                     [0.0, 1.0, 2.0], [0.0, 0.1, 0.3])
    grid.fill(LocalWorkers())
    grid.refine(LocalWorkers())
    assert grid.slews == [0.0, 1.0, 2.0]
    # both sides of the first load interval miss, so it gains its middle, and then a quarter where the bend is
    assert grid.loads == [0.0, 0.0125, 0.05, 0.1, 0.3]
    assert not grid.misses


def test_a_grid_that_still_misses_reports_it():
    def kinked(slew, load):
        return {"cell_fall": 100e-12 + (300e-12 if load > 0.0123 else 0.0)}, 1

    grid = DelayGrid("kinked", kinked, lambda s, c: [(s, c)], lambda entries: entries[0],
                     [0.0, 1.0], [0.0, 0.1], )
    grid.fill(LocalWorkers())
    grid.refine(LocalWorkers(), most=3)
    assert len(grid.slews) <= 3 and len(grid.loads) == 3
    assert grid.misses and grid.misses[0]["table"] == "cell_fall"
    assert grid.misses[0]["error_ratio"] > 1


def test_worst_table_of_a_point_in_either_order():
    for names in (("cell_rise", "rise_transition"), ("rise_transition", "cell_rise")):
        grid = DelayGrid("two tables", None, None, None, [0.0, 1.0], [0.0, 1.0])
        for s in (0.0, 1.0):
            for c in (0.0, 1.0):
                grid.values[(s, c)] = {names[0]: 100e-12, names[1]: 100e-12}
        grid.values[(0.5, 0.5)] = {names[0]: 101e-12, names[1]: 110e-12}
        ratio, name, _, _ = grid.worst((0.5, 0.5))
        assert name == names[1] and ratio == pytest.approx(10 / 5.5)


def bent_in_slew(slew, load):
    return {"cell_rise": 100e-12 + 300e-12 * np.sqrt(slew + 0.1) + 500e-12 * load}, 1


def test_refinement_adds_a_slew_point_where_the_slew_axis_bends():
    grid = DelayGrid("synthetic", bent_in_slew, lambda s, c: [(s, c)], lambda entries: entries[0],
                     [0.0, 1.0, 3.0], [0.0, 0.1, 0.3])
    grid.fill(LocalWorkers())
    grid.refine(LocalWorkers())
    assert grid.loads == [0.0, 0.1, 0.3]
    assert len(grid.slews) > 3 and 0.5 in grid.slews
    assert not grid.misses


def test_widest_pulse_in_either_order():
    assert widest([117e-12, 98e-12]) == 117e-12
    assert widest([98e-12, 117e-12]) == 117e-12
    with pytest.raises(ValueError):
        widest([])




# Constraint tables
CONSTRAINT_INDEX = [0.0186, 0.51636, 1.263, 2.5074]
# a 4 by 4 table whose corners all differ, rows along the constrained pin
CONSTRAINT_VALUES = [[0.168, 0.076, 0.033, -0.026],
                     [0.339, 0.240, 0.195, 0.146],
                     [0.495, 0.386, 0.333, 0.278],
                     [0.655, 0.542, 0.482, 0.429]]


def test_a_constraint_table_read_off_the_grid_by_hand():
    # first cell, a third along the constrained pin and two thirds along the clock
    x, y = 0.0186 + (0.51636 - 0.0186) / 3, 0.0186 + 2 * (0.51636 - 0.0186) / 3
    u, w = 1 / 3, 2 / 3
    expect = (1 - u) * (1 - w) * 0.168 + u * (1 - w) * 0.339 + (1 - u) * w * 0.076 + u * w * 0.240
    assert interpolate(CONSTRAINT_INDEX, CONSTRAINT_INDEX, CONSTRAINT_VALUES, x, y) == pytest.approx(expect)
    assert expect == pytest.approx(0.16211, abs=1e-5)
    # the last interval of both axes, at 1.8852 and 2.1963 ns
    u, w = (1.8852 - 1.263) / (2.5074 - 1.263), (2.1963 - 1.263) / (2.5074 - 1.263)
    expect = (1 - u) * (1 - w) * 0.333 + u * (1 - w) * 0.482 + (1 - u) * w * 0.278 + u * w * 0.429
    assert interpolate(CONSTRAINT_INDEX, CONSTRAINT_INDEX, CONSTRAINT_VALUES, 1.8852, 2.1963) == pytest.approx(expect)
    assert expect == pytest.approx(0.36700, abs=1e-5)
    # a middle row across a column boundary, by each axis alone
    assert interpolate(CONSTRAINT_INDEX, CONSTRAINT_INDEX, CONSTRAINT_VALUES, 1.263, 0.51636) == 0.386
    assert interpolate(CONSTRAINT_INDEX, CONSTRAINT_INDEX, CONSTRAINT_VALUES, 0.88968, 1.263) == pytest.approx(
        (0.195 + 0.333) / 2)


def test_one_axis_interpolation_in_the_last_interval_and_outside():
    values = [0.101, 0.299, 0.453, 0.609]
    assert interpolate_line(CONSTRAINT_INDEX, values, 2.0926) == pytest.approx(0.453 + (0.609 - 0.453) * (2.0926 - 1.263) / (2.5074 - 1.263))
    assert interpolate_line(CONSTRAINT_INDEX, values, 0.0186) == 0.101
    with pytest.raises(ValueError):
        interpolate_line(CONSTRAINT_INDEX, values, 2.6)


def test_bench_points_lie_between_the_grid_in_both_axes():
    index_1, index_2 = [0.0, 1.0, 3.0, 7.0], [10.0, 20.0, 40.0, 80.0]
    points = between_points(index_1, index_2)
    expect = [(1 / 3, 10 + 20 / 3), (1 + 4 / 3, 20 + 20 / 3), (3 + 8 / 3, 40 + 80 / 3)]
    assert len(points) == 3
    for point, wanted in zip(points, expect):
        assert point == pytest.approx(wanted)
    centres = {((a + b) / 2, (c + d) / 2) for a, b in zip(index_1, index_1[1:]) for c, d in zip(index_2, index_2[1:])}
    for x, y in points:
        assert x not in index_1 and y not in index_2 and (x, y) not in centres
    # nor at a check of the refinement, whose ratio it already holds to half the bound
    checks = {along(a, b, share) for a, b in zip(index_1, index_1[1:]) for share in LINE_SHARES}
    checks |= {along(c, d, share) for c, d in zip(index_2, index_2[1:]) for share in LINE_SHARES}
    assert not any(x == pytest.approx(check) or y == pytest.approx(check) for x, y in points for check in checks)
    # the last point lies in the last interval of both axes
    assert 3.0 < points[-1][0] < 7.0 and 40.0 < points[-1][1] < 80.0
    assert between_points(index_1) == pytest.approx([1 / 3, 1 + 4 / 3, 3 + 8 / 3])
    assert between_points([0.0, 3.0]) == pytest.approx([1.0, 2.0])


def surface(s, c):
    # bent along the constrained pin, straight along the clock, as a setup table is
    return 100e-12 + 150e-12 * np.sqrt(s + 0.25) - 40e-12 * c


class Searches:
    """The characteriser's search on a made-up edge: a trial passes from the shape's value up.

    Full searches end within a femtosecond, so that the tests see the table
    and not the search's own step.
    """

    def __init__(self, shape):
        self.shape, self.guesses, self.checks = shape, {}, {}

    def __call__(self, s, c, guess, within=None):
        edge = self.shape(s, c)
        (self.guesses if within is None else self.checks)[(s, c)] = guess
        return search_edge(lambda x, latest, reach: (x >= edge, None, None), f"made-up edge at {s}, {c}",
                           -1e-9, 1e-9, guess, 1e-15, PUSHOUT, within, reach_of=no_reach)


def test_a_search_grid_guesses_from_its_neighbours_then_from_its_table():
    searches = Searches(surface)
    grid = SearchGrid("setup rise of D", "rise_constraint", searches, lambda s, c, guess: (s, c, guess),
                      [0.0, 1.0, 4.0], [0.0, 1.0, 2.0])
    grid.fill(LocalWorkers())
    g = searches.guesses
    assert g[(0.0, 0.0)] is None
    assert g[(1.0, 0.0)] == pytest.approx(surface(0.0, 0.0), rel=0, abs=1e-15)
    assert g[(0.0, 2.0)] == pytest.approx(surface(0.0, 1.0), rel=0, abs=1e-15)
    assert g[(4.0, 2.0)] == pytest.approx(surface(1.0, 2.0) + surface(4.0, 1.0) - surface(1.0, 1.0), rel=0, abs=3e-15)
    grid.refine(LocalWorkers())
    # the bend along the constrained pin gains points there, the straight clock axis none
    assert grid.loads == [0.0, 1.0, 2.0] and len(grid.slews) > 3 and not grid.misses
    # checks take the interpolated table as their guess
    assert searches.checks[(0.25, 0.25)] == pytest.approx(
        interpolate([0.0, 1.0], [0.0, 1.0], [[surface(0, 0), surface(0, 1)], [surface(1, 0), surface(1, 1)]],
                    0.25, 0.25), rel=0, abs=3e-15)
    assert grid.widest <= 1e-15
    assert grid.table("rise_constraint")[0][0] == pytest.approx(surface(0.0, 0.0), rel=0, abs=1e-15)


def test_a_check_that_holds_takes_three_runs_and_one_that_misses_is_searched_to_the_end():
    # 1 ps off a 100 ps table is inside its 2.44 ps tolerance, 4 ps is not
    for offset, holds in ((1e-12, True), (4e-12, False), (-4e-12, False)):
        searches = Searches(lambda s, c: 100e-12 + offset * (s == 0.5))
        grid = SearchGrid("removal rise of RESET_B", "rise_constraint", searches,
                          lambda s, c, guess: (s, c, guess), [0.0, 1.0], [0.0, 1.0])
        grid.fill(LocalWorkers())
        runs = grid.runs
        ratio = grid.check(LocalWorkers(), [(0.5, 0.5)])[(0.5, 0.5)]
        if holds:
            assert ratio is None and grid.runs == runs + 3 and (0.5, 0.5) not in grid.values
        else:
            assert ratio == pytest.approx(4 / (0.05 * (100 + offset * 1e12)), rel=1e-3) and grid.runs > runs + 3
            assert grid.values[(0.5, 0.5)]["rise_constraint"] == pytest.approx(100e-12 + offset, rel=0, abs=1e-15)


def test_the_tolerance_of_a_check_holds_half_the_bound_on_either_side():
    for table_value in (20e-12, 100e-12, -300e-12):
        half = tolerance(table_value)
        toward_zero = -half if table_value > 0 else half
        for edge in (table_value - half, table_value + half):
            assert error_ratio(table_value, edge) <= 0.5 + 1e-9
        # an edge nearer zero has the smaller bound, so the tolerance is tight on that side
        assert error_ratio(table_value, table_value + toward_zero * 1.01) > 0.5
    assert error_ratio(20e-12, 21.01e-12) > 0.5
    # the 2 ps floor rules below 40 ps, and 5% above, taken on the edge below the table
    assert tolerance(20e-12) == pytest.approx(1e-12, rel=1e-12)
    assert tolerance(100e-12) == pytest.approx(2.5e-12 / 1.025, rel=1e-12)
    assert tolerance(-300e-12) == pytest.approx(7.5e-12 / 1.025, rel=1e-12)


def bent_at_the_fast_corner(s, c):
    # a square root from the fast corner along the constrained pin, straight along the clock
    return 100e-12 + 11e-12 * np.sqrt(s) + 2e-12 * c


def test_a_bend_that_the_middle_of_a_cell_hides_gains_a_point_where_it_is():
    middle = interpolate([0.0, 1.0], [0.0, 1.0], [[bent_at_the_fast_corner(a, b) for b in (0, 1)] for a in (0, 1)],
                         0.5, 0.5)
    quarter = interpolate([0.0, 1.0], [0.0, 1.0], [[bent_at_the_fast_corner(a, b) for b in (0, 1)] for a in (0, 1)],
                          0.25, 0.25)
    # the centre of the cell holds and a quarter across it misses
    assert error_ratio(middle, bent_at_the_fast_corner(0.5, 0.5)) == pytest.approx(0.419, abs=0.001)
    assert error_ratio(quarter, bent_at_the_fast_corner(0.25, 0.25)) == pytest.approx(0.519, abs=0.001)
    searches = Searches(bent_at_the_fast_corner)
    grid = SearchGrid("removal rise of RESET_B", "rise_constraint", searches, lambda s, c, guess: (s, c, guess),
                      [0.0, 1.0, 2.0], [0.0, 1.0, 2.0])
    grid.fill(LocalWorkers())
    grid.refine(LocalWorkers())
    assert grid.slews == [0.0, 0.25, 1.0, 2.0] and grid.loads == [0.0, 1.0, 2.0] and not grid.misses


def test_the_worst_interval_gains_the_last_point_in_either_order():
    for first, second in ((0.9, 2.1), (2.1, 0.9)):
        wanted = {(0.0, 1.0): [{0.25}, first], (1.0, 2.0): [{0.75}, second]}
        chosen = by_worst(wanted, 1)
        assert len(chosen) == 1 and chosen[0][1][1] == 2.1
    # equal misses go to the fast end first, and an axis with no room takes none
    assert by_worst({(1.0, 2.0): [{0.5}, 1.5], (0.0, 1.0): [{0.5}, 1.5]}, 1)[0][0] == (0.0, 1.0)
    assert by_worst({(0.0, 1.0): [{0.5}, 1.5]}, 0) == [] == by_worst({(0.0, 1.0): [{0.5}, 1.5]}, -1)
    assert side_point(0.0, 4.0, {0.25}) == 1.0 and side_point(0.0, 4.0, {0.75}) == 3.0
    assert side_point(0.0, 4.0, {0.25, 0.75}) == 2.0 == side_point(0.0, 4.0, {0.5})


def test_the_worst_check_of_a_cell_in_either_order():
    for high in ((0.25, 0.25), (0.75, 0.75)):
        def shape(s, c, high=high):
            return 100e-12 + (8e-12 if (s, c) == high else 3e-12 if (s, c) in ((0.25, 0.75), (0.75, 0.25)) else 0.0)
        grid = SearchGrid("setup fall of D", "fall_constraint", Searches(shape), lambda s, c, guess: (s, c, guess),
                          [0.0, 1.0], [0.0, 1.0])
        grid.fill(LocalWorkers())
        (cell, (ratio, point)), = grid.failing(LocalWorkers(), grid.cells()).items()
        assert point == high and ratio == pytest.approx(8 / 5.4, rel=1e-3)


def bump(x):
    # a narrow bump three times the bound high, which the refinement must find inside the first interval
    return 100e-12 + 15e-12 * max(0.0, 1 - abs(x - 0.3) / 0.1)


def bump_line(x, side, guess, within=None):
    edge = bump(x)
    return search_edge(lambda w, latest, reach: (w >= edge, None, None), "made-up pulse", 0.0, 2e-9, guess, 1e-15,
                       PUSHOUT, within, reach_of=no_reach)


def test_a_line_at_its_count_passes_and_one_past_it_is_left_out():
    def refined(most):
        line = SearchLine("pulse width of CLK high", "rise_constraint", bump_line,
                          lambda x, side, guess: (x, side, guess), 1, [0.0, 1.0, 2.0])
        line.fill(LocalWorkers())
        line.refine(LocalWorkers(), most=most)
        return line

    at_count = refined(6)
    assert at_count.index == [0.0, 0.125, 0.25, 0.625, 1.0, 2.0] and not at_count.misses
    past = refined(5)
    assert past.index == [0.0, 0.125, 0.25, 1.0, 2.0]
    assert [miss["error_ratio"] for miss in past.misses] == [1.125]
    assert past.misses[0]["table"] == "rise_constraint"


def test_a_grid_at_its_count_passes_and_one_past_it_is_left_out():
    def refined(most):
        grid = SearchGrid("hold rise of D", "rise_constraint", Searches(lambda s, c: bump(s) + 1e-12 * c),
                          lambda s, c, guess: (s, c, guess), [0.0, 1.0, 2.0], [0.0, 1.0, 2.0])
        grid.fill(LocalWorkers())
        grid.refine(LocalWorkers(), most=most)
        return grid

    at_count = refined(7)
    assert at_count.slews == [0.0, 0.1875, 0.25, 0.296875, 0.4375, 1.0, 2.0] and not at_count.misses
    past = refined(6)
    assert past.slews == [0.0, 0.1875, 0.25, 0.4375, 1.0, 2.0] and past.loads == [0.0, 1.0, 2.0]
    assert [miss["error_ratio"] for miss in past.misses] == [1.552, 1.539]
    assert {miss["table"] for miss in past.misses} == {"rise_constraint"}


def test_a_search_grid_that_still_misses_reports_it():
    kinked = Searches(lambda s, c: 100e-12 + (300e-12 if s > 0.0123 else 0.0))
    grid = SearchGrid("hold fall of D", "fall_constraint", kinked, lambda s, c, guess: (s, c, guess),
                      [0.0, 1.0], [0.0, 1.0])
    grid.fill(LocalWorkers())
    grid.refine(LocalWorkers(), most=4)
    assert grid.misses and grid.misses[0]["table"] == "fall_constraint"
    assert set(grid.misses[0]) >= {"constrained_ns", "related_ns", "error_ratio"}


def test_a_kept_search_grid_that_is_garbled_or_missing_a_field_is_refused():
    grid = SearchGrid("setup rise of D", "rise_constraint", Searches(surface), lambda s, c, guess: (s, c, guess),
                      [0.0, 1.0], [0.0, 1.0])
    grid.fill(LocalWorkers())
    state = grid.state()
    fresh = SearchGrid("setup rise of D", "rise_constraint", None, None, [0.0], [0.0])
    assert fresh.restore(json.loads(json.dumps(state))).table("rise_constraint") == grid.table("rise_constraint")
    for field in ("values", "slews", "known", "widest", "runs"):
        with pytest.raises((KeyError, TypeError, ValueError)):
            SearchGrid("setup rise of D", "rise_constraint", None, None, [0.0], [0.0]).restore(
                {name: value for name, value in state.items() if name != field})
    garbled = {**state, "values": state["values"][:-1]}
    with pytest.raises(ValueError, match="lacks 1"):
        SearchGrid("setup rise of D", "rise_constraint", None, None, [0.0], [0.0]).restore(garbled)
    with pytest.raises((TypeError, ValueError)):
        SearchGrid("setup rise of D", "rise_constraint", None, None, [0.0], [0.0]).restore(
            {**state, "slews": ["fast", "slow"]})


def pulse(x, side, guess, within=None):
    # side 1 is the wider at 0 and side 0 from 1 ns on, so the widest changes side
    width = 100e-12 + 300e-12 * np.sqrt(x + 0.25) if side == 0 else 300e-12 + 50e-12 * x
    return Edge(width, 0.9e-12, 9)


def test_a_pulse_line_takes_the_widest_side_and_refines_where_it_bends():
    line = SearchLine("pulse width of RESET_B low", "fall_constraint", pulse, lambda x, side, guess: (x, side, guess),
                      2, [0.0, 1.0, 4.0])
    line.fill(LocalWorkers())
    assert line.table()[0] == pytest.approx(300e-12, rel=1e-9, abs=0)
    assert line.table()[1] == pytest.approx(100e-12 + 300e-12 * np.sqrt(1.25), rel=1e-9, abs=0)
    line.refine(LocalWorkers())
    # the widest changes side near 0.2 ns, which the quarter of the first interval sees
    assert line.index[:3] == [0.0, 0.25, 1.0] and not line.misses
    assert line.runs == 9 * 2 * len(line.values)


def test_a_pulse_line_that_still_misses_reports_it():
    def kinked(x, side, guess):
        return Edge(100e-12 + (300e-12 if x > 0.0123 else 0.0), 0.9e-12, 9)

    line = SearchLine("pulse width of CLK high", "rise_constraint", kinked, lambda x, side, guess: (x, side, guess),
                      1, [0.0, 1.0])
    line.fill(LocalWorkers())
    line.refine(LocalWorkers(), most=3)
    assert len(line.index) == 3 and line.misses and line.misses[0]["error_ratio"] > 1


def flat_then_rising(x, side, guess):
    # through 100 ps at 0, 112 ps at 0.25, 148 ps at 0.5 and 200 ps at 1 ns
    return Edge(float(np.interp(x, [0.0, 0.25, 0.5, 1.0], [100e-12, 112e-12, 148e-12, 200e-12])), 0.4e-12, 9)


def test_a_bend_that_the_middle_of_an_interval_hides_is_refined():
    # at the middle the table is 2 ps off, 0.27 of the bound, and at a quarter 13 ps off
    line = SearchLine("pulse width of CLK low", "fall_constraint", flat_then_rising,
                      lambda x, side, guess: (x, side, guess), 1, [0.0, 1.0])
    assert error_ratio(150e-12, 148e-12) == pytest.approx(2 / 7.4) and error_ratio(125e-12, 112e-12) > 2
    line.fill(LocalWorkers())
    line.refine(LocalWorkers())
    assert 0.25 in line.index and not line.misses


# Refinement kept after each round and resumed
class CountingWorkers(LocalWorkers):
    def __init__(self):
        self.jobs = []

    def map(self, function, jobs):
        # a grid sends each job through counted, as (function, arguments, keywords)
        assert function is counted
        self.jobs += [((job[2] if len(job) > 2 else {}).get("within"), job[1]) for job in jobs]
        return super().map(function, jobs)


def bent_delay_grid():
    return DelayGrid("synthetic", bent_in_load, lambda s, c: [(s, c)], lambda entries: entries[0],
                     [0.0, 1.0, 2.0], [0.0, 0.1, 0.3])


def bumped_search_grid():
    return SearchGrid("hold rise of D", "rise_constraint", Searches(lambda s, c: bump(s) + 1e-12 * c),
                      lambda s, c, guess: (s, c, guess), [0.0, 1.0, 2.0], [0.0, 1.0, 2.0])


def bumped_line():
    return SearchLine("pulse width of CLK high", "rise_constraint", bump_line,
                      lambda x, side, guess: (x, side, guess), 1, [0.0, 1.0, 2.0])


def plain(data):
    return json.loads(json.dumps(data))


def refined_in_rounds(grid, workers, most, rounds=None):
    """Refine a grid, noting each round's kept state and the jobs run by then."""
    rounds = [] if rounds is None else rounds
    grid.refine(workers, most=most, kept=lambda state: rounds.append((plain(state), len(workers.jobs))))
    return rounds


@pytest.mark.parametrize("make, most", [(bent_delay_grid, 13), (bumped_search_grid, 7), (bumped_search_grid, 6),
                                        (bumped_line, 6), (bumped_line, 5)])
def test_a_refinement_resumed_after_any_round_ends_as_one_run_straight_through(make, most):
    straight, workers = make(), CountingWorkers()
    straight.fill(workers)
    rounds = refined_in_rounds(straight, workers, most)
    assert len(rounds) >= 3 and [state["round"] for state, _ in rounds] == list(range(1, len(rounds) + 1))
    for k, (state, jobs) in enumerate(rounds):
        resumed, again = make().restore_round(state), CountingWorkers()
        later = refined_in_rounds(resumed, again, most)
        assert plain(resumed.state()) == plain(straight.state())
        assert resumed.misses == straight.misses
        assert again.jobs == workers.jobs[jobs:]
        assert [(state, number + jobs) for state, number in later] == rounds[k + 1:]


@pytest.mark.parametrize("make, field", [(bumped_search_grid, "widest"), (bumped_search_grid, "runs"),
                                         (bent_delay_grid, "runs"), (bumped_line, "widest")])
def test_a_kept_state_garbled_late_leaves_the_grid_as_it_was(make, field):
    grid = make()
    grid.fill(LocalWorkers())
    before = plain(grid.state())
    other = make()
    other.fill(LocalWorkers())
    other.refine(LocalWorkers(), most=5)
    spoiled = {**plain(other.state()), field: "garbled"}
    with pytest.raises(ValueError):
        grid.restore(spoiled)
    assert plain(grid.state()) == before
