"""Straight-ramp input waves and the time steps tied to them."""

from .. import kit
from .decks import VoidPoint

FAST_SLEW = kit.SLEW_INDEX[0]


class Wave:
    """A piecewise-linear input: a level, then straight ramps timed at their 50% points."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    @property
    def end(self):
        return self.points[-1][0]

    def ramp(self, t50, level, ramp):
        start = t50 - ramp / 2
        if start <= self.end:
            raise VoidPoint(f"ramp at {t50:.4g} s starts before the wave's last corner at {self.end:.4g} s")
        if level != self.level:
            self.points += [(start, self.level), (start + ramp, level)]
        return self

    def pulse(self, t50, width, level, ramp):
        """A pulse to level and back, width between 50% points; narrower than the ramp it stays short of level."""
        base = self.level
        if width > ramp:
            self.ramp(t50, level, ramp)
            return self.ramp(t50 + width, base, ramp)
        start = t50 - ramp / 2
        if start <= self.end:
            raise VoidPoint(f"pulse at {t50:.4g} s starts before the wave's last corner")
        if width <= 0:
            return self
        top = base + (level - base) * (0.5 + width / (2 * ramp))
        self.points += [(start, base), (t50 + width / 2, top), (t50 + width + ramp / 2, base)]
        return self

    def corners(self, stop):
        """The PWL corners as one flat list of times and levels.

        A wave that holds its level gets a second corner past the stop, since
        a PWL source takes at least two.
        """
        points = list(self.points)
        if len(points) < 2:
            points.append((max(points[-1][0], stop) + 1e-9, points[-1][1]))
        return [number for point in points for number in point]


def ramp_time(slew_ns):
    """Full-swing ramp, in seconds, of a 20-80% slew given in ns."""
    return slew_ns * 1e-9 / (kit.SLEW_HIGH - kit.SLEW_LOW)


def settle_time(load_pf):
    """Generous time for an output to settle into a load."""
    return 0.4e-9 + 10e-12 * load_pf * 1e3


def max_step(ramp, ceiling=10e-12):
    """Largest time step of a run, tied to the input ramp.

    Output edges into 1 fF take about 20 ps however slow the input is, and a
    ceiling of 10 ps keeps their slews within 0.5 ps of a 0.5 ps step run.
    """
    return min(max(ramp / 8, 2e-12), ceiling)



def with_idle(kind, waves, vdd):
    """The waves of a bench, with every pin that it leaves alone held at its idle level."""
    filled = dict(waves)
    for pin, level in getattr(kind, "idle", {}).items():
        filled.setdefault(pin, Wave(vdd * level))
    return filled
