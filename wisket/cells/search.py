"""Searches for the edge between failing and passing trials.

A trial is one transistor-level run at an offset x, a setup margin or a pulse
width, and passes at large x. A search halves its bracket until the bracket is
no wider than its resolution, so the runs it takes follow from the bracket and
the resolution alone.
"""

import math
from dataclasses import dataclass

from ..spice.decks import VoidPoint
from ..spice.steps import Reach

RESOLUTION = 1e-12


@dataclass(frozen=True)
class Edge:
    """The passing end of the last bracket, the bracket's width and the runs taken."""

    value: float
    interval: float
    runs: int


@dataclass(frozen=True)
class Reference:
    """What a search takes from its reference run: the delay that sets its latest, and the reach of its trials."""

    delay: float | None
    reach: Reach

    def plain(self):
        return [self.delay, self.reach.plain()]

    @classmethod
    def read(cls, entry):
        """A reference kept as plain data, or None for one that was not shared."""
        if entry is None:
            return None
        delay, reach = entry
        return cls(None if delay is None else float(delay), Reach.read(reach))


def halvings(width, resolution):
    """Halvings that bring a bracket of this width down to the resolution."""
    if not resolution > 0 or not width >= 0:
        raise ValueError(f"bracket {width!r} or resolution {resolution!r} is not a positive width")
    if width <= resolution:
        return 0
    return math.ceil(math.log2(width / resolution))


def narrow(trial, x_fail, x_pass, resolution, runs=0):
    for _ in range(halvings(x_pass - x_fail, resolution)):
        middle = (x_fail + x_pass) / 2
        runs += 1
        if trial(middle):
            x_pass = middle
        else:
            x_fail = middle
    return Edge(x_pass, x_pass - x_fail, runs)


def bisect(trial, x_fail, x_pass, resolution=RESOLUTION, long_end_passed=False, short_end_failed=False):
    """The least passing x between a failing and a passing end, both shown first.

    The caller may have run one end already as its reference, and says so
    with long_end_passed or short_end_failed. A long end that fails or a
    short end that passes voids the point.
    """
    if not x_fail < x_pass:
        raise ValueError(f"bracket {x_fail!r} to {x_pass!r} is empty")
    runs = 0
    if not long_end_passed:
        runs += 1
        if not trial(x_pass):
            raise VoidPoint(f"the long end of the bracket, {x_pass:.4g} s, does not pass")
    if not short_end_failed:
        runs += 1
        if trial(x_fail):
            raise VoidPoint(f"the short end of the bracket, {x_fail:.4g} s, passes")
    return narrow(trial, x_fail, x_pass, resolution, runs)


def bracket(trial, guess, half_width, lower, upper, resolution=RESOLUTION):
    """The least passing x near a guess, within lower to upper.

    The bracket starts half_width to either side of the guess. An end that does
    not hold moves outwards by twice the last bracket each time, and the old end
    becomes the other end. The caller has shown that upper passes; a short end
    that passes at lower voids the point.
    """
    if not lower < upper or not half_width > 0:
        raise ValueError(f"limits {lower!r} to {upper!r} or half width {half_width!r} make no bracket")
    guess = min(max(guess, lower), upper)
    x_fail, x_pass = max(guess - half_width, lower), min(guess + half_width, upper)
    widenings = halvings(upper - lower, x_pass - x_fail) + 1
    runs = 1
    if trial(x_pass):
        runs += 1
        for _ in range(widenings):
            if not trial(x_fail):
                break
            if x_fail <= lower:
                raise VoidPoint(f"the short end of the bracket, {x_fail:.4g} s, passes")
            width = x_pass - x_fail
            x_pass, x_fail = x_fail, max(x_fail - 2 * width, lower)
            runs += 1
        else:
            raise VoidPoint(f"no failing end below {x_pass:.4g} s after {widenings} widenings")
    else:
        for _ in range(widenings):
            if x_pass >= upper:
                raise VoidPoint(f"the long end of the bracket, {x_pass:.4g} s, does not pass")
            width = x_pass - x_fail
            x_fail, x_pass = x_pass, min(x_pass + 2 * width, upper)
            runs += 1
            if trial(x_pass):
                break
        else:
            raise VoidPoint(f"no passing end above {x_fail:.4g} s after {widenings} widenings")
    return narrow(trial, x_fail, x_pass, resolution, runs)
