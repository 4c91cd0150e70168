"""Searches for the edge between failing and passing trials.

A trial is one transistor-level run at an offset x, a setup margin or a pulse
width, and passes at large x. It may also give a score that falls through
zero at the edge, such as the delay over its latest allowed value. A search
ends when its bracket is no wider than its resolution, and the number of runs
is bounded by the bracket and the resolution alone.
"""

import math
from dataclasses import dataclass

from .decks import VoidPoint

RESOLUTION = 1e-12


@dataclass(frozen=True)
class Edge:
    """The passing end of the last bracket, the bracket's width and the runs taken."""

    value: float
    interval: float
    runs: int


def halvings(width, resolution):
    """Halvings that bring a bracket of this width down to the resolution."""
    if not resolution > 0 or not width >= 0:
        raise ValueError(f"bracket {width!r} or resolution {resolution!r} is not a positive width")
    if width <= resolution:
        return 0
    return math.ceil(math.log2(width / resolution))


class Bracket:
    """Both ends of a search with their scores, and the runs it has taken."""

    def __init__(self, trial, resolution):
        self.trial, self.resolution = trial, resolution
        self.runs = 0
        self.x_fail = self.x_pass = None
        self.score_fail = self.score_pass = None

    def run(self, x):
        """Run one trial and move the end it belongs to; return whether it passed."""
        self.runs += 1
        outcome = self.trial(x)
        passed, score = outcome if isinstance(outcome, tuple) else (outcome, None)
        if passed:
            self.x_pass, self.score_pass = x, score
        else:
            self.x_fail, self.score_fail = x, score
        return passed

    @property
    def width(self):
        return self.x_pass - self.x_fail

    def estimate(self):
        """Where the scores of the two ends put the edge, by false position, or None."""
        if self.score_fail is None or self.score_pass is None or not self.score_fail > 0 >= self.score_pass:
            return None
        share = self.score_fail / (self.score_fail - self.score_pass)
        return self.x_fail + share * self.width

    def narrow(self):
        """Close the bracket down to the resolution.

        Each round runs a pair of trials half the resolution to either side of
        the false position estimate, which ends the search when the scores run
        straight, then halves the bracket once, so the rounds are no more than
        the halvings of the first bracket.
        """
        for _ in range(halvings(self.width, self.resolution)):
            if self.width <= self.resolution:
                break
            estimate = self.estimate()
            if estimate is not None:
                above, below = estimate + self.resolution / 2, estimate - self.resolution / 2
                passed = self.run(above) if above < self.x_pass else True
                if passed and below > self.x_fail:
                    self.run(below)
                if self.width <= self.resolution:
                    break
            self.run((self.x_fail + self.x_pass) / 2)
        return Edge(self.x_pass, self.width, self.runs)


def bisect(trial, x_fail, x_pass, resolution=RESOLUTION, long_end_passed=None):
    """The least passing x between a failing and a passing end, both shown first.

    The caller may have run the long end already as its reference, and passes
    its outcome, (True, score), as long_end_passed. A long end that fails or a
    short end that passes voids the point.
    """
    if not x_fail < x_pass:
        raise ValueError(f"bracket {x_fail!r} to {x_pass!r} is empty")
    bracket = Bracket(trial, resolution)
    if long_end_passed:
        bracket.x_pass, bracket.score_pass = x_pass, long_end_passed[1]
    elif not bracket.run(x_pass):
        raise VoidPoint(f"the long end of the bracket, {x_pass:.4g} s, does not pass")
    if bracket.run(x_fail):
        raise VoidPoint(f"the short end of the bracket, {x_fail:.4g} s, passes")
    return bracket.narrow()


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
    ends = Bracket(trial, resolution)
    x_fail, x_pass = max(guess - half_width, lower), min(guess + half_width, upper)
    width = x_pass - x_fail
    widenings = halvings(upper - lower, width) + 1
    if ends.run(x_pass):
        for _ in range(widenings):
            if not ends.run(x_fail):
                break
            if x_fail <= lower:
                raise VoidPoint(f"the short end of the bracket, {x_fail:.4g} s, passes")
            width *= 2
            x_fail = max(x_fail - width, lower)
        else:
            raise VoidPoint(f"no failing end below {ends.x_pass:.4g} s after {widenings} widenings")
    else:
        for _ in range(widenings):
            if x_pass >= upper:
                raise VoidPoint(f"the long end of the bracket, {x_pass:.4g} s, does not pass")
            width *= 2
            x_pass = min(x_pass + width, upper)
            if ends.run(x_pass):
                break
        else:
            raise VoidPoint(f"no passing end above {ends.x_fail:.4g} s after {widenings} widenings")
    return ends.narrow()
