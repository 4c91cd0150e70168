import numpy as np
import pytest

from wisket.grid import (DelayGrid, SearchGrid, SearchLine, between_points, error_ratio, interpolate,
                         interpolate_line, widest)
from wisket.search import Edge

# Interpolation and grid refinement
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 7.0], [3.0, 5.0, 11.0], [4.0, 13.0, 17.0]]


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
    assert grid.loads == [0.0, 0.05, 0.1, 0.3]
    assert not grid.misses


def test_a_grid_that_still_misses_reports_it():
    def kinked(slew, load):
        return {"cell_fall": 100e-12 + (300e-12 if load > 0.0123 else 0.0)}, 1

    grid = DelayGrid("kinked", kinked, lambda s, c: [(s, c)], lambda entries: entries[0],
                     [0.0, 1.0], [0.0, 0.1], )
    grid.fill(LocalWorkers())
    grid.refine(LocalWorkers(), passes=1)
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
    # the last point lies in the last interval of both axes
    assert 3.0 < points[-1][0] < 7.0 and 40.0 < points[-1][1] < 80.0
    assert between_points(index_1) == pytest.approx([1 / 3, 1 + 4 / 3, 3 + 8 / 3])
    assert between_points([0.0, 3.0]) == pytest.approx([1.0, 2.0])


def surface(s, c):
    # bent along the constrained pin, straight along the clock, as a setup table is
    return 100e-12 + 150e-12 * np.sqrt(s + 0.25) - 40e-12 * c


class Searches:
    def __init__(self, shape):
        self.shape, self.guesses = shape, {}

    def __call__(self, s, c, guess):
        self.guesses[(s, c)] = guess
        return Edge(self.shape(s, c), 0.75e-12, 13 if guess is None else 7)


def test_a_search_grid_guesses_from_its_neighbours_then_from_its_table():
    searches = Searches(surface)
    grid = SearchGrid("setup rise of D", "rise_constraint", searches, lambda s, c, guess: (s, c, guess),
                      [0.0, 1.0, 4.0], [0.0, 1.0, 2.0])
    grid.fill(LocalWorkers())
    g = searches.guesses
    assert g[(0.0, 0.0)] is None
    assert g[(1.0, 0.0)] == surface(0.0, 0.0) and g[(0.0, 2.0)] == surface(0.0, 1.0)
    assert g[(4.0, 2.0)] == pytest.approx(surface(1.0, 2.0) + surface(4.0, 1.0) - surface(1.0, 1.0))
    assert grid.runs == 13 + 8 * 7
    grid.refine(LocalWorkers())
    # the bend along the constrained pin gains points there, the straight clock axis none
    assert grid.loads == [0.0, 1.0, 2.0] and grid.slews == [0.0, 0.5, 1.0, 2.5, 4.0]
    assert g[(0.5, 0.5)] == pytest.approx((surface(0, 0) + surface(1, 0) + surface(0, 1) + surface(1, 1)) / 4)
    assert grid.widest == 0.75e-12 and not grid.misses
    assert grid.table("rise_constraint")[0][0] == surface(0.0, 0.0)


def test_a_search_grid_that_still_misses_reports_it():
    kinked = Searches(lambda s, c: 100e-12 + (300e-12 if s > 0.0123 else 0.0))
    grid = SearchGrid("hold fall of D", "fall_constraint", kinked, lambda s, c, guess: (s, c, guess),
                      [0.0, 1.0], [0.0, 1.0])
    grid.fill(LocalWorkers())
    grid.refine(LocalWorkers(), passes=1)
    assert grid.misses and grid.misses[0]["table"] == "fall_constraint"
    assert set(grid.misses[0]) >= {"constrained_ns", "related_ns", "error_ratio"}


def pulse(x, side, guess):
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
    # the widest changes side near 0.2 ns, which the quarters of the first interval see
    assert line.index == [0.0, 0.25, 0.5, 1.0, 2.5, 4.0] and not line.misses
    assert line.runs == 9 * 2 * len(line.values)


def test_a_pulse_line_that_still_misses_reports_it():
    def kinked(x, side, guess):
        return Edge(100e-12 + (300e-12 if x > 0.0123 else 0.0), 0.9e-12, 9)

    line = SearchLine("pulse width of CLK high", "rise_constraint", kinked, lambda x, side, guess: (x, side, guess),
                      1, [0.0, 1.0])
    line.fill(LocalWorkers())
    line.refine(LocalWorkers(), passes=1)
    assert line.misses and line.misses[0]["error_ratio"] > 1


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
    assert 0.5 in line.index and not line.misses
