"""Where a transient takes its fine steps.

A search trial or a delay run steps finely only where its cell switches. Each
input edge opens a window from a little before the input passes 20% of VDD,
through 80%, to a reach after it in which the outputs answer. Elsewhere
ngspice steps up to COARSE_STEP. Whether every output switched inside a
window is read from the output waves after the run. A run where one did not
is void, and decks.simulate runs that point again at the fine step throughout.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import measure
from .measure import MeasureError

BAND = (0.2, 0.8)
LEAD = 20e-12
COARSE_STEP = 100e-12
# an output lies at a rail while it is within 10% of VDD of it, as in the glitch checks
RAIL_BAND = 0.10
WINDOWS, FINE = "windows", "fine"
# the study of step policies sets FINE to run every step at the fine cap, as before the windows
policy = WINDOWS
# windowed runs of this process that ran again with fine steps
reruns = 0


def edge_window(t_start, v_start, t_end, v_end, vdd, reach):
    """The fine window of one straight input segment: its 20% to 80% stretch, the lead before and the reach after.

    A segment that never reaches the band, the ramp of a pulse narrower than
    its ramp, opens its window over the whole segment.
    """
    if not reach > 0:
        raise ValueError(f"a reach of {reach!r} s holds no output edge")
    if not t_end > t_start or v_end == v_start:
        raise ValueError(f"the segment from {t_start!r} s to {t_end!r} s has no edge")
    first, last = band(t_start, v_start, t_end, v_end, vdd)
    return max(first - LEAD, 0.0), last + reach


def band(t_start, v_start, t_end, v_end, vdd):
    """Where one straight segment lies between 20% and 80% of VDD, or all of it where it never gets there."""
    low, high = (level * vdd for level in BAND)

    def at(level):
        return t_start + (level - v_start) / (v_end - v_start) * (t_end - t_start)

    first, last = sorted((at(low), at(high)))
    first, last = max(first, t_start), min(last, t_end)
    if first > last:
        first, last = t_start, t_end
    return first, last


@dataclass(frozen=True)
class Reach:
    """How far past each input edge a run steps finely.

    Every edge steps finely at least rest past its 80% point. An edge named in
    edges by its pin and its count on that pin, or every edge where every is
    set, steps finely on to its own time after its 50% crossing where that
    comes later. An output answers an edge some delay after its 50% crossing,
    and the 80% point of a slow edge may lie past that already.
    """

    rest: float
    edges: tuple = ()
    every: float | None = None

    def after(self, edge):
        return dict(self.edges).get(edge, self.every)

    def at(self, edge, segment, vdd):
        after = self.after(edge)
        if after is None:
            return self.rest
        _, last = band(*segment, vdd)
        return max(self.rest, half_time(*segment, vdd) + after - last)

    @property
    def longest(self):
        """The longest time that it names, past an 80% point or after a 50% crossing."""
        return max([self.rest] + [after for _, after in self.edges] + [self.every or 0.0])

    def valid(self):
        afters = [after for _, after in self.edges] + ([] if self.every is None else [self.every])
        return (_finite(self.rest) and self.rest > 0
                and all(_finite(after) and after >= 0 for after in afters))

    def longer(self, other):
        """Each edge at the later of the two."""
        named = {}
        for edge in {edge for edge, _ in self.edges} | {edge for edge, _ in other.edges}:
            named[edge] = max(after for after in (self.after(edge), other.after(edge)) if after is not None)
        everies = [every for every in (self.every, other.every) if every is not None]
        return Reach(max(self.rest, other.rest), tuple(sorted(named.items())), max(everies) if everies else None)

    def plain(self):
        return [self.rest, [[pin, number, after] for (pin, number), after in self.edges], self.every]

    @classmethod
    def read(cls, entry):
        rest, edges, every = entry
        named = tuple(sorted(((str(pin), int(number)), float(after)) for pin, number, after in edges))
        return cls(float(rest), named, None if every is None else float(every))


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def half_time(t_start, v_start, t_end, v_end, vdd):
    """Where one straight segment crosses 50% of VDD, or its nearer end where it never does."""
    half = t_start + (0.5 * vdd - v_start) / (v_end - v_start) * (t_end - t_start)
    return min(max(half, t_start), t_end)


def input_edges(waves):
    """Each segment of the input waves that changes level, named (pin, count) with its ends."""
    found = []
    for pin, wave in waves.items():
        count = 0
        for (t_start, v_start), (t_end, v_end) in zip(wave.points, wave.points[1:]):
            if v_end != v_start:
                found.append(((pin, count), (t_start, v_start, t_end, v_end)))
                count += 1
    return found


def input_windows(waves, vdd, reach):
    """Fine windows of every edge of the input waves, merged where they meet.

    reach is one reach past the 80% point of every edge, or a Reach that gives each edge its own.
    """
    spans = []
    for edge, segment in input_edges(waves):
        own = reach.at(edge, segment, vdd) if isinstance(reach, Reach) else reach
        spans.append(edge_window(*segment, vdd, own))
    merged = []
    for start, end in sorted(spans):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def switching(time, wave, vdd):
    """Each stretch in which an output is away from both rails, as (start, end) from its sampled wave.

    A stretch starts where the wave leaves 10% or 90% of VDD and ends where it
    reaches one again, interpolated between samples, so an edge that jumps
    the whole band between two samples still counts. A wave that starts or
    ends away from a rail opens or closes a stretch at its first or last sample.
    """
    try:
        time, wave = measure.samples(time, wave)
    except MeasureError as error:
        raise ValueError(str(error)) from None
    levels = {-1: RAIL_BAND * vdd, 1: (1 - RAIL_BAND) * vdd}
    sides = np.where(wave <= levels[-1], -1, np.where(wave >= levels[1], 1, 0))

    def crossing(k, side):
        t0, t1, v0, v1 = time[k - 1], time[k], wave[k - 1], wave[k]
        return t0 + (levels[side] - v0) / (v1 - v0) * (t1 - t0)

    stretches = []
    start = time[0] if sides[0] == 0 else None
    for k in np.flatnonzero(np.diff(sides)) + 1:
        before, after = sides[k - 1], sides[k]
        if before != 0:
            start = crossing(k, before)
        if after != 0:
            stretches.append((start, crossing(k, after)))
            start = None
    if start is not None:
        stretches.append((start, time[-1]))
    return stretches


def require_inside(time, outputs, windows, vdd):
    """Refuse a run in which an output switches, wholly or in part, outside every fine window."""
    for name, wave in outputs.items():
        for start, end in switching(time, wave, vdd):
            if not any(first <= start and end <= last for first, last in windows):
                held = [(first, last) for first, last in windows if first <= start <= last]
                where = (f"past the end of its fine window at {held[0][1]:.6g} s" if held
                         else "outside every fine window")
                raise ValueError(f"{name} switches from {start:.6g} to {end:.6g} s, {where}")


def answers(time, outputs, waves, vdd):
    """How long after its 50% crossing each input edge's answer ends: the outputs' switching stretches it holds.

    Each stretch needs the window of one input edge that opens before the
    stretch starts to reach its end, and goes to the edge among those whose
    80% point comes last. An edge that no stretch goes to is left out. An
    output that switches before any input edge opens a window is refused,
    since no reach holds it.
    """
    edges = []
    for edge, segment in input_edges(waves):
        first, last = band(*segment, vdd)
        edges.append((edge, max(first - LEAD, 0.0), last, half_time(*segment, vdd)))
    found = {}
    for name, wave in outputs.items():
        for start, end in switching(time, wave, vdd):
            opened = [(last, half, edge) for edge, first, last, half in edges if first <= start]
            if not opened:
                raise ValueError(f"{name} switches from {start:.6g} to {end:.6g} s, before any input edge")
            _, half, edge = max(opened)
            found[edge] = max(found.get(edge, 0.0), end - half)
    return found


def under(chosen, function, *args, **keywords):
    """Call function in this process with every run under the chosen policy."""
    global policy
    if chosen not in (WINDOWS, FINE):
        raise ValueError(f"no step policy {chosen!r}; the policies are {WINDOWS} and {FINE}")
    saved, policy = policy, chosen
    try:
        return function(*args, **keywords)
    finally:
        policy = saved
