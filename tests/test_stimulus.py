import pytest

from wisket import decks, stimulus
from wisket.decks import VoidPoint

VDD = 1.2


def test_a_ramp_is_timed_at_its_half_swing():
    wave = stimulus.Wave(0.0).ramp(1e-9, VDD, 0.2e-9)
    assert [t for t, _ in wave.points] == pytest.approx([0.0, 0.9e-9, 1.1e-9], abs=1e-15)
    assert [v for _, v in wave.points] == [0.0, 0.0, VDD]
    assert stimulus.ramp_time(0.6) == pytest.approx(1e-9)


def test_a_pulse_narrower_than_its_ramp_stops_short_of_the_rail():
    wave = stimulus.Wave(0.0).pulse(1e-9, 0.1e-9, VDD, 0.2e-9)
    (_, _), (t0, v0), (t1, v1), (t2, v2) = wave.points
    assert (t0, t1, t2) == pytest.approx((0.9e-9, 1.05e-9, 1.2e-9), abs=1e-15)
    assert v0 == 0.0 and v2 == 0.0 and v1 == pytest.approx(0.75 * VDD)
    assert stimulus.Wave(0.0).pulse(1e-9, 0.0, VDD, 0.2e-9).points == [(0.0, 0.0)]
    # a width equal to the ramp just reaches the rail
    full = stimulus.Wave(0.0).pulse(1e-9, 0.2e-9, VDD, 0.2e-9)
    assert full.points[2][1] == pytest.approx(VDD)
    assert [t for t, _ in full.points[1:]] == pytest.approx([0.9e-9, 1.1e-9, 1.3e-9], abs=1e-15)


def test_overlapping_ramps_and_too_many_corners_are_refused():
    with pytest.raises(VoidPoint):
        stimulus.Wave(0.0).ramp(1e-9, VDD, 0.2e-9).ramp(1.05e-9, 0.0, 0.2e-9)
    wave = stimulus.Wave(0.0)
    for index in range(6):
        wave.ramp((index + 1) * 1e-9, VDD if index % 2 == 0 else 0.0, 0.1e-9)
    with pytest.raises(VoidPoint, match="PWL corners"):
        wave.params("CLK", 10e-9)


def corners(params, pin="clk"):
    count = len([name for name in params if name.startswith(f"{pin}_t")])
    return [(params[f"{pin}_t{index}"], params[f"{pin}_v{index}"]) for index in range(count)]


def test_a_corner_of_no_change_stands_where_the_run_approaches_its_stop():
    stop, approach = 3e-9, 3e-9 - 1e-12
    points = corners(stimulus.Wave(0.0).ramp(1e-9, VDD, 0.2e-9).params("CLK", stop, approach))
    assert points[3] == (approach, VDD)
    # every other unused corner waits past the stop
    assert all(t > stop for t, _ in points[4:]) and all(v == VDD for _, v in points[3:])
    # a wave whose last corner lies after the approach gets none
    points = corners(stimulus.Wave(0.0).ramp(approach - 0.05e-9, VDD, 0.2e-9).params("CLK", stop, approach))
    assert points[2][0] == pytest.approx(approach + 0.05e-9) and all(t > stop for t, _ in points[3:])


def test_a_wave_keeps_room_for_the_corner_before_the_stop():
    # 11 corners fit beside it, 12 do not
    wave = stimulus.Wave(0.0)
    for index in range(5):
        wave.ramp((index + 1) * 1e-9, VDD if index % 2 == 0 else 0.0, 0.1e-9)
    assert len(wave.points) == 11
    assert corners(wave.params("CLK", 10e-9, 9.9e-9))[11] == (9.9e-9, VDD)
    wave.points.append((9e-9, VDD))
    with pytest.raises(VoidPoint, match="PWL corners"):
        wave.params("CLK", 10e-9, 9.9e-9)


def test_the_run_ends_a_golden_fraction_of_a_step_off_its_last_corner():
    step = 5e-12
    waves = [stimulus.Wave(0.0).ramp(1e-9, VDD, 0.2e-9), stimulus.Wave(VDD).ramp(2e-9, 0.0, 0.2e-9)]
    last = 2.1e-9
    for asked in (3e-9, 3e-9 + 0.3 * step, 3e-9 + step):
        stop, approach = decks.end_of_run(waves, asked, step)
        assert stop == approach + decks.FINAL_STRETCH
        # never short of the stop asked for, and less than a step past it
        assert asked <= stop < asked + step
        steps = (approach - last) / step
        assert steps - round(steps - decks.OFF_GRID) == pytest.approx(decks.OFF_GRID, abs=1e-6)
    # a stop asked for before the last corner still ends after it
    stop, approach = decks.end_of_run(waves, 2e-9, step)
    assert approach == pytest.approx(last + (1 + decks.OFF_GRID) * step)
    with pytest.raises(VoidPoint, match="step"):
        decks.end_of_run(waves, 3e-9, 0.0)
