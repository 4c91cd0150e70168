import numpy as np
import pytest

from wisket.spice.measure import (
    MeasureError,
    check_wave,
    crossing,
    delay,
    integral,
    last_crossing_delay,
    peak,
    settled,
    slew,
    value_at,
)

NS = 1e-9
VDD = 1.2
STOP = 4 * NS


def grid(*shapes, seed=7):
    """Uneven sample times that include every corner of the given shapes."""
    rng = np.random.default_rng(seed)
    corners = [t for shape in shapes for t, _ in shape]
    return np.unique(np.concatenate([corners, [0.0, STOP], rng.uniform(0.0, STOP, 300)]))


def trace(time, shape):
    corner_times, corner_values = zip(*shape)
    return np.interp(time, corner_times, corner_values)


IN_RISE = [(1.0 * NS, 0.0), (1.1 * NS, VDD)]
OUT_FALL = [(1.3 * NS, VDD), (1.8 * NS, 0.0)]
IN_FALL = [(2.0 * NS, VDD), (2.2 * NS, 0.0)]
OUT_RISE = [(2.5 * NS, 0.0), (2.9 * NS, VDD)]


@pytest.mark.parametrize(
    "shape_in, shape_out, edge_in, edge_out, expect_delay, expect_slew_in, expect_slew_out",
    [
        (IN_RISE, OUT_FALL, "rise", "fall", 0.5 * NS, 0.06 * NS, 0.3 * NS),
        (IN_FALL, OUT_RISE, "fall", "rise", 0.6 * NS, 0.12 * NS, 0.24 * NS),
    ],
    ids=["rise-to-fall", "fall-to-rise"],
)
def test_delay_and_slew_on_ramps(shape_in, shape_out, edge_in, edge_out, expect_delay, expect_slew_in, expect_slew_out):
    time = grid(shape_in, shape_out)
    assert np.ptp(np.diff(time)) > 0
    wave_in, wave_out = trace(time, shape_in), trace(time, shape_out)
    assert delay(time, wave_in, wave_out, VDD, edge_in, edge_out) == pytest.approx(expect_delay, abs=1e-12)
    assert last_crossing_delay(time, wave_in, wave_out, VDD, edge_in, edge_out) == pytest.approx(expect_delay, abs=1e-12)
    assert slew(time, wave_in, VDD, edge_in) == pytest.approx(expect_slew_in, abs=1e-12)
    assert slew(time, wave_out, VDD, edge_out) == pytest.approx(expect_slew_out, abs=1e-12)

    assert delay(time, wave_in, wave_out, VDD, edge_in, edge_in) is None
    assert delay(time, wave_in, wave_out, VDD, edge_out, edge_out) is None
    assert slew(time, wave_out, VDD, edge_in) is None


def test_wave_that_never_crosses():
    quiet = [(0.5 * NS, 0.1), (1.5 * NS, 0.4), (2.5 * NS, 0.1), (3.5 * NS, 0.4)]
    time = grid(IN_RISE, quiet)
    ramp, wave = trace(time, IN_RISE), trace(time, quiet)
    assert crossing(time, wave, VDD / 2, "rise") is None
    assert crossing(time, wave, VDD / 2, "fall") is None
    assert delay(time, ramp, wave, VDD, "rise", "rise") is None
    assert delay(time, wave, ramp, VDD, "rise", "rise") is None
    assert slew(time, wave, VDD, "rise") is None
    assert slew(time, wave, VDD, "fall") is None


def test_half_edge_has_no_slew():
    half = [(1.0 * NS, 0.0), (1.2 * NS, 0.6 * VDD)]
    time = grid(half)
    wave = trace(time, half)
    assert crossing(time, wave, VDD / 2, "rise") == pytest.approx(7 / 6 * NS, abs=1e-12)
    assert slew(time, wave, VDD, "rise") is None


def test_slew_needs_the_whole_edge_after_start():
    time = grid(OUT_FALL)
    wave = trace(time, OUT_FALL)
    assert slew(time, wave, VDD, "fall", start=1.39 * NS) == pytest.approx(0.3 * NS, abs=1e-12)
    assert slew(time, wave, VDD, "fall", start=1.41 * NS) is None


def test_slew_of_the_first_full_edge():
    shape = [
        (1.0 * NS, 0.0), (1.1 * NS, 0.36), (1.2 * NS, 0.12), (1.4 * NS, VDD),
        (2.0 * NS, VDD), (2.1 * NS, 0.0), (2.2 * NS, 0.0), (3.0 * NS, VDD),
    ]
    time = grid(shape)
    wave = trace(time, shape)
    assert slew(time, wave, VDD, "rise") == pytest.approx(2 / 15 * NS, abs=1e-12)
    assert slew(time, wave, VDD, "rise", start=1.5 * NS) == pytest.approx(0.48 * NS, abs=1e-12)
    assert slew(time, wave, VDD, "fall") is None
    assert slew(time, wave, VDD, "fall", start=1.5 * NS) == pytest.approx(0.06 * NS, abs=1e-12)


def test_last_crossing_reads_a_pushed_back_arrival():
    victim = [(1.2 * NS, 0.0), (1.5 * NS, 0.9), (1.7 * NS, 0.3), (2.0 * NS, VDD)]
    time = grid(IN_RISE, victim)
    wave_in, wave_out = trace(time, IN_RISE), trace(time, victim)
    assert crossing(time, wave_out, VDD / 2, "rise") == pytest.approx(1.4 * NS, abs=1e-12)
    assert crossing(time, wave_out, VDD / 2, "fall") == pytest.approx(1.6 * NS, abs=1e-12)
    assert crossing(time, wave_out, VDD / 2, "rise", which="last") == pytest.approx(1.8 * NS, abs=1e-12)
    assert delay(time, wave_in, wave_out, VDD, "rise", "rise") == pytest.approx(0.35 * NS, abs=1e-12)
    assert last_crossing_delay(time, wave_in, wave_out, VDD, "rise", "rise") == pytest.approx(0.75 * NS, abs=1e-12)


def test_sample_on_the_level_counts_once():
    time = np.array([0.0, 0.3, 1.0, 1.7, 2.0, 2.6]) * NS
    through = np.array([0.0, 0.3, 0.6, 0.9, 1.2, 1.2])
    assert crossing(time, through, 0.6, "rise") == pytest.approx(1.0 * NS, abs=1e-12)
    assert crossing(time, through, 0.6, "rise", which="last") == pytest.approx(1.0 * NS, abs=1e-12)
    assert crossing(time, through, 0.6, "rise", start=1.0 * NS) == pytest.approx(1.0 * NS, abs=1e-12)
    resting = np.array([0.0, 0.3, 0.6, 0.6, 1.2, 1.2])
    assert crossing(time, resting, 0.6, "rise") == pytest.approx(1.0 * NS, abs=1e-12)
    assert crossing(time, resting, 0.6, "rise", which="last") == pytest.approx(1.0 * NS, abs=1e-12)
    touching = np.array([0.0, 0.3, 0.6, 0.3, 0.0, 0.0])
    assert crossing(time, touching, 0.6, "rise") is None
    assert crossing(time, touching, 0.6, "fall") is None


def test_crossing_start_just_past_the_crossing():
    time = grid(IN_RISE)
    wave = trace(time, IN_RISE)
    assert crossing(time, wave, VDD / 2, "rise", start=1.05 * NS - 1e-15) == pytest.approx(1.05 * NS, abs=1e-12)
    assert crossing(time, wave, VDD / 2, "rise", start=1.05 * NS + 1e-15) is None
    assert delay(time, wave, wave, VDD, "rise", "rise", start=1.05 * NS + 1e-15) is None


@pytest.mark.parametrize(
    "expect_high, off_band, result",
    [
        (True, VDD - 0.12 - 1e-6, False),
        (True, VDD - 0.12 + 1e-6, True),
        (False, 0.12 + 1e-6, False),
        (False, 0.12 - 1e-6, True),
    ],
)
def test_settled_band_limits(expect_high, off_band, result):
    rail = VDD if expect_high else 0.0
    time = np.array([0.0, 0.4, 1.1, 1.3, 2.2, 2.5]) * NS
    wave = np.array([VDD - rail, rail, rail, off_band, rail, rail])
    assert settled(time, wave, VDD, expect_high, after=1.0 * NS) is result
    assert settled(time, wave, VDD, expect_high, after=1.3 * NS + 1e-15) is True
    assert settled(time, wave, VDD, not expect_high, after=1.3 * NS + 1e-15) is False


@pytest.mark.parametrize(
    "first, second, expect",
    [(0.3, -0.5, -0.5), (-0.5, 0.3, -0.5), (0.5, -0.3, 0.5), (-0.3, 0.5, 0.5)],
)
def test_peak_keeps_the_larger_excursion_and_its_sign(first, second, expect):
    baseline = 0.6
    shape = [
        (1.0 * NS, baseline), (1.2 * NS, baseline + first), (1.4 * NS, baseline),
        (2.0 * NS, baseline), (2.2 * NS, baseline + second), (2.4 * NS, baseline),
    ]
    time = grid(shape)
    wave = trace(time, shape)
    assert peak(time, wave, baseline) == pytest.approx(expect, abs=1e-12)
    assert peak(time, wave, baseline, start=0.5 * NS, stop=1.5 * NS) == pytest.approx(first, abs=1e-12)
    assert peak(time, wave, baseline, start=1.5 * NS) == pytest.approx(second, abs=1e-12)


def test_integral_of_constant_current():
    time = grid([(1.5 * NS, 0.0)], seed=3)
    current = np.full_like(time, 2e-3)
    assert integral(time, current, 1.5 * NS, 4.0 * NS) == pytest.approx(5e-12, rel=1e-9, abs=0.0)
    assert integral(time, current, 0.123 * NS, 0.456 * NS) == pytest.approx(2e-3 * 0.333 * NS, rel=1e-9, abs=0.0)


def test_integral_of_triangle():
    shape = [(1.0 * NS, 0.0), (2.0 * NS, 4e-3), (3.0 * NS, 0.0)]
    time = grid(shape)
    current = trace(time, shape)
    assert integral(time, current, 0.0, STOP) == pytest.approx(4e-12, rel=1e-9, abs=0.0)
    assert integral(time, current, 1.5 * NS, 2.0 * NS) == pytest.approx(1.5e-12, rel=1e-9, abs=0.0)
    assert integral(time, current, 1.25 * NS, 2.75 * NS) == pytest.approx(3.75e-12, rel=1e-9, abs=0.0)


def test_value_at_interpolates():
    time = grid(OUT_FALL)
    wave = trace(time, OUT_FALL)
    assert value_at(time, wave, 1.55 * NS) == pytest.approx(0.6, abs=1e-12)
    assert value_at(time, wave, 0.0) == pytest.approx(VDD, abs=1e-12)
    assert value_at(time, wave, STOP) == pytest.approx(0.0, abs=1e-12)


TIME = np.array([0.0, 0.2, 0.7, 1.0, 1.6]) * NS
WAVE = np.array([0.0, 0.3, 0.9, 1.2, 1.2])


@pytest.mark.parametrize(
    "call",
    [
        lambda: check_wave(TIME, np.where(WAVE == 0.9, np.nan, WAVE)),
        lambda: check_wave(TIME, np.where(WAVE == 0.9, np.inf, WAVE)),
        lambda: check_wave(np.where(TIME == TIME[2], np.nan, TIME), WAVE),
        lambda: check_wave(TIME, WAVE[:-1]),
        lambda: check_wave(TIME[:1], WAVE[:1]),
        lambda: check_wave(TIME[[0, 2, 1, 3, 4]], WAVE),
        lambda: check_wave(TIME[[0, 1, 1, 3, 4]], WAVE),
        lambda: check_wave(TIME, ["0", "0.3", "high", "1.2", "1.2"]),
        lambda: crossing(TIME, WAVE, 0.6, "rising"),
        lambda: crossing(TIME, WAVE, 0.6, "rise", which="middle"),
        lambda: crossing(TIME, WAVE[::-1], 0.6, None),
        lambda: slew(TIME, WAVE, VDD, "up"),
        lambda: slew(TIME, WAVE, VDD, "rise", low=0.8, high=0.2),
        lambda: delay(TIME, WAVE, WAVE, VDD, "rise", "falling"),
        lambda: delay(TIME, WAVE, WAVE[:-1], VDD, "rise", "rise"),
        lambda: last_crossing_delay(TIME, WAVE, WAVE, VDD, "Rise", "rise"),
        lambda: value_at(TIME, WAVE, -1e-15),
        lambda: value_at(TIME, WAVE, 1.6 * NS + 1e-15),
        lambda: integral(TIME, WAVE, 1.0 * NS, 1.0 * NS),
        lambda: integral(TIME, WAVE, 1.0 * NS, 0.5 * NS),
        lambda: integral(TIME, WAVE, 0.5 * NS, 1.7 * NS),
        lambda: settled(TIME, WAVE, VDD, True, after=1.7 * NS),
        lambda: settled(TIME, WAVE, float("nan"), True, after=0.0),
        lambda: peak(TIME, WAVE, 0.0, start=0.3 * NS, stop=0.6 * NS),
        lambda: peak(TIME, WAVE, 0.0, start=1.0 * NS, stop=0.5 * NS),
    ],
    ids=[
        "nan-sample", "inf-sample", "nan-time", "unequal-lengths", "one-sample",
        "time-backwards", "time-repeated", "text-sample", "crossing-edge", "crossing-which",
        "crossing-no-edge", "slew-edge", "slew-thresholds", "delay-edge", "delay-lengths",
        "last-delay-edge", "value-before", "value-after", "integral-empty", "integral-reversed",
        "integral-outside", "settled-no-samples", "settled-nan-vdd", "peak-empty", "peak-reversed",
    ],
)
def test_garbled_input_raises(call):
    with pytest.raises(MeasureError):
        call()


def test_clean_wave_passes_the_check():
    assert check_wave(TIME, WAVE) is None
