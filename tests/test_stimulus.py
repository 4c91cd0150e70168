import pytest

from wisket.spice import stimulus
from wisket.spice.decks import VoidPoint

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


def test_overlapping_ramps_are_refused():
    with pytest.raises(VoidPoint):
        stimulus.Wave(0.0).ramp(1e-9, VDD, 0.2e-9).ramp(1.05e-9, 0.0, 0.2e-9)


def test_corners_are_the_points_in_order_and_a_held_level_gets_a_second_past_the_stop():
    wave = stimulus.Wave(0.0)
    for index in range(6):
        wave.ramp((index + 1) * 1e-9, VDD if index % 2 == 0 else 0.0, 0.1e-9)
    corners = wave.corners(10e-9)
    assert len(corners) == 26
    assert corners[:6] == pytest.approx([0.0, 0.0, 0.95e-9, 0.0, 1.05e-9, VDD], abs=1e-21)
    assert stimulus.Wave(VDD).corners(3e-9) == pytest.approx([0.0, VDD, 4e-9, VDD], abs=1e-21)
