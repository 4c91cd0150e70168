"""Measurements on transient waveforms held in memory.

ngspice steps adaptively, so every function here takes the sample times as
they come and interpolates linearly between samples. A missing event comes
back as None and the caller decides what that means. Input that cannot be
measured at all raises MeasureError, which voids the point.
"""

import numpy as np


class MeasureError(ValueError):
    """Garbled input; the point is void."""


EDGES = ("rise", "fall")


def samples(time, wave):
    if np.iscomplexobj(time) or np.iscomplexobj(wave):
        raise MeasureError("complex samples")
    try:
        time = np.asarray(time, dtype=float)
        wave = np.asarray(wave, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"samples are not numbers: {error}") from None
    if time.ndim != 1 or wave.ndim != 1:
        raise MeasureError("time and wave must be one-dimensional")
    if time.size != wave.size:
        raise MeasureError(f"{time.size} time points against {wave.size} samples")
    if time.size < 2:
        raise MeasureError(f"{time.size} samples, need at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("NaN or inf in the samples")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasureError(f"time does not increase after sample {index} ({time[index]:.6g} s)")
    return time, wave


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def _edge(edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    return edge


def opposite(edge):
    return "fall" if _edge(edge) == "rise" else "rise"


def check_wave(time, wave) -> None:
    samples(time, wave)


def _crossings(time, wave, level, edge, start):
    """Times of every crossing of one edge at or after start, in order.

    A crossing takes the wave from strictly one side of the level to strictly
    the other. Samples lying exactly on the level in between belong to that
    one crossing, which is placed at the first of them, and a wave that only
    touches the level and turns back does not cross it.
    """
    offset = wave - level
    side = np.sign(offset)
    away = np.flatnonzero(side)
    before, after = away[:-1], away[1:]
    wanted = -1.0 if edge == "rise" else 1.0
    mask = (side[before] == wanted) & (side[after] == -wanted)
    before, after = before[mask], after[mask]
    times = time[before + 1]
    adjacent = after == before + 1
    left, right = before[adjacent], after[adjacent]
    times[adjacent] = time[left] + (time[right] - time[left]) * offset[left] / (offset[left] - offset[right])
    return times[times >= start]


def crossing(time, wave, level, edge, start=0.0, which="first") -> float | None:
    time, wave = samples(time, wave)
    level = _number("level", level)
    start = _number("start", start)
    _edge(edge)
    if which not in ("first", "last"):
        raise MeasureError(f"which must be 'first' or 'last', got {which!r}")
    times = _crossings(time, wave, level, edge, start)
    if times.size == 0:
        return None
    return float(times[0] if which == "first" else times[-1])


def slew(time, wave, vdd, edge, start=0.0, low=0.2, high=0.8) -> float | None:
    time, wave = samples(time, wave)
    vdd = _positive("vdd", vdd)
    start = _number("start", start)
    low = _number("low", low)
    high = _number("high", high)
    _edge(edge)
    if not 0.0 < low < high < 1.0:
        raise MeasureError(f"slew thresholds {low} and {high} are not 0 < low < high < 1")
    # The edge ends at its far threshold and begins at the last pass of the near one.
    near, far = (low, high) if edge == "rise" else (high, low)
    ends = _crossings(time, wave, far * vdd, edge, start)
    if ends.size == 0:
        return None
    end = ends[0]
    begins = _crossings(time, wave, near * vdd, edge, start)
    begins = begins[begins < end]
    if begins.size == 0:
        return None
    return float(end - begins[-1])


def _arrival(time, wave_in, wave_out, vdd, edge_in, edge_out, start, level, which):
    time, wave_in = samples(time, wave_in)
    _, wave_out = samples(time, wave_out)
    vdd = _positive("vdd", vdd)
    level = _number("level", level)
    start = _number("start", start)
    _edge(edge_in)
    _edge(edge_out)
    launches = _crossings(time, wave_in, level * vdd, edge_in, start)
    if launches.size == 0:
        return None
    launch = launches[0]
    arrivals = _crossings(time, wave_out, level * vdd, edge_out, launch)
    if arrivals.size == 0:
        return None
    arrival = arrivals[0] if which == "first" else arrivals[-1]
    return float(arrival - launch)


def delay(time, wave_in, wave_out, vdd, edge_in, edge_out, start=0.0, level=0.5) -> float | None:
    return _arrival(time, wave_in, wave_out, vdd, edge_in, edge_out, start, level, "first")


def last_crossing_delay(time, wave_in, wave_out, vdd, edge_in, edge_out, start=0.0, level=0.5) -> float | None:
    """Delay to the last output crossing of the edge after the input crossing.

    A victim pushed back by crosstalk can cross the threshold several times.
    We read its late arrival at the last of these crossings.
    """
    return _arrival(time, wave_in, wave_out, vdd, edge_in, edge_out, start, level, "last")


def value_at(time, wave, t) -> float:
    time, wave = samples(time, wave)
    t = _number("t", t)
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"t = {t:.6g} s is outside {time[0]:.6g} to {time[-1]:.6g} s")
    return float(np.interp(t, time, wave))


def settled(time, wave, vdd, expect_high, after, band=0.1) -> bool:
    time, wave = samples(time, wave)
    vdd = _positive("vdd", vdd)
    after = _number("after", after)
    band = _positive("band", band)
    tail = wave[time >= after]
    if tail.size == 0:
        raise MeasureError(f"no samples at or after {after:.6g} s")
    rail = vdd if expect_high else 0.0
    return bool(np.all(np.abs(tail - rail) <= band * vdd))


def integral(time, wave, t0, t1) -> float:
    time, wave = samples(time, wave)
    t0 = _number("t0", t0)
    t1 = _number("t1", t1)
    if t0 >= t1:
        raise MeasureError(f"integral from {t0:.6g} s to {t1:.6g} s is empty")
    if t0 < time[0] or t1 > time[-1]:
        raise MeasureError(f"{t0:.6g} to {t1:.6g} s reaches outside {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > t0) & (time < t1)
    points = np.concatenate(([t0], time[inside], [t1]))
    values = np.interp(points, time, wave)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2.0)


def peak(time, wave, baseline, start=0.0, stop=None) -> float:
    time, wave = samples(time, wave)
    baseline = _number("baseline", baseline)
    start = _number("start", start)
    stop = time[-1] if stop is None else _number("stop", stop)
    if stop < start:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is reversed")
    excursion = wave[(time >= start) & (time <= stop)] - baseline
    if excursion.size == 0:
        raise MeasureError(f"no samples from {start:.6g} to {stop:.6g} s")
    return float(excursion[np.argmax(np.abs(excursion))])
