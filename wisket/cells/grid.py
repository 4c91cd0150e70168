"""Tables over input transitions and loads, filled by runs and refined where they miss between points.

A table is read by bilinear interpolation, as a timer reads it. After its grid
is run, each cell is checked by direct runs a quarter and three quarters
across each axis, off its middle, because the tables bend most near the fast
end of an interval. A cell that misses by more than half the bound gains an
index point where its edges miss, and refinement goes on until no cell misses
or its axes hold MOST_POINTS points each.
"""

import numpy as np

from ..spice import steps
from .search import Reference

ERROR_PCT = 5.0
ERROR_S = 2e-12
REFINE_TARGET = 0.5
# Index points per axis at most, the kit's seven and six more
MOST_POINTS = 13
CHECK_SHARES = (0.25, 0.75)
LINE_SHARES = (0.25, 0.5, 0.75)


def counted(function, arguments, keywords=None):
    """Run one job in a worker, and give its result with the count of its windowed runs that ran twice."""
    before = steps.reruns
    result = function(*arguments, **(keywords or {}))
    return result, steps.reruns - before


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation in a table, as a timer reads it; x and y must lie inside the index."""
    for name, index, point in (("index_1", index_1, x), ("index_2", index_2, y)):
        if not index[0] <= point <= index[-1]:
            raise ValueError(f"{point} lies outside {name} {index[0]} to {index[-1]}")
    i = min(max(int(np.searchsorted(index_1, x, side="right")) - 1, 0), len(index_1) - 2)
    j = min(max(int(np.searchsorted(index_2, y, side="right")) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    w = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - w) * values[i][j] + u * (1 - w) * values[i + 1][j]
            + (1 - u) * w * values[i][j + 1] + u * w * values[i + 1][j + 1])


def timed(entries):
    """The delay and slew entries of a point; energies ride along on the same grid unrefined."""
    return {name: value for name, value in entries.items() if not name.endswith("_power")}


def error_ratio(table_value, measured):
    """Error over the bound, the larger of 5% and 2 ps."""
    bound = max(ERROR_PCT / 100 * abs(measured), ERROR_S)
    return abs(table_value - measured) / bound


def tolerance(table_value, share=REFINE_TARGET):
    """Half width around a table value inside which any edge lies within a share of the bound.

    The bound is taken on the measured value, so its 5% part shrinks with an
    edge below the table's; the half width allows for that.
    """
    part = share * ERROR_PCT / 100
    return max(share * ERROR_S, part * abs(table_value) / (1 + part))


def along(a, b, share):
    return a + share * (b - a)


def side_point(a, b, sides):
    """Where an interval gains its point: on the side whose checks miss, or at its middle where both do."""
    if len(sides) == 1:
        return along(a, b, next(iter(sides)))
    return along(a, b, 0.5)


def by_worst(wanted, room):
    """The intervals that gain a point while an axis has room, the worst miss first, then the fastest."""
    ranked = sorted(wanted.items(), key=lambda item: (-item[1][1], item[0]))
    return ranked[:max(room, 0)]


class Rounds:
    """Refinement kept after each round, and taken back to go on from there.

    rounds counts the rounds kept so far, so a grid that starts refining with
    none is fresh. carried holds what a restored round goes on from.
    """

    rounds = 0
    carried = None

    def _kept_round(self, kept, carried=None):
        self.rounds += 1
        if kept is not None:
            kept(self.round_state(carried))

    def _resume(self, state, carried):
        rounds = int(state["round"])
        self.restore(state)
        self.rounds, self.carried = rounds, carried
        return self


class DelayGrid(Rounds):
    """One output's delay and slew tables over input slew and load, with points added where they miss.

    point(slew, load) gives the jobs of one grid point, and reduce(results)
    their table entries. A cell of the grid is refined when a direct run off
    its middle lies further from the interpolated tables than half the arcs
    bound, and runs along its edges decide which index gains the point.
    """

    axes = ("slew_ns", "load_pf")

    def __init__(self, name, function, point, reduce, slews, loads):
        self.name, self.function, self.point, self.reduce = name, function, point, reduce
        self.slews, self.loads = list(slews), list(loads)
        self.values = {}
        self.runs = 0
        self.reruns = 0
        self.misses = []

    def evaluate(self, workers, points):
        points = [p for p in dict.fromkeys(points) if p not in self.values]
        jobs = [(p, job) for p in points for job in self.point(*p)]
        results = workers.map(counted, [(self.function, job) for _, job in jobs])
        grouped = {}
        for (p, _), ((entries, runs), reruns) in zip(jobs, results):
            grouped.setdefault(p, []).append(entries)
            self.runs += runs
            self.reruns += reruns
        for p, entries in grouped.items():
            self.values[p] = self.reduce(entries)

    def table(self, name):
        return [[self.values[(s, c)][name] for c in self.loads] for s in self.slews]

    def worst(self, point):
        """Largest error ratio, over the delay and slew tables, of the interpolated grid at a point run directly."""
        measured = timed(self.values[point])
        ratios = []
        for name, value in measured.items():
            table_value = interpolate(self.slews, self.loads, self.table(name), *point)
            ratios.append((error_ratio(table_value, value), name, table_value, value))
        return max(ratios)

    def cells(self):
        """Each cell of the grid by its two intervals."""
        return [((s0, s1), (c0, c1)) for s0, s1 in zip(self.slews, self.slews[1:])
                for c0, c1 in zip(self.loads, self.loads[1:])]

    def check(self, workers, points):
        """Error ratio of the table at each point, from a direct run there."""
        self.evaluate(workers, points)
        return {point: self.worst(point)[0] for point in points}

    def fill(self, workers):
        self.evaluate(workers, [(s, c) for s in self.slews for c in self.loads])

    def state(self):
        """The finished grid as plain data, to be kept."""
        return {"slews": list(self.slews), "loads": list(self.loads), "runs": self.runs, "reruns": self.reruns,
                "misses": self.misses, "values": [[s, c, entries] for (s, c), entries in self.values.items()]}

    def restore(self, state):
        """Take a kept grid back; one that lacks a point of its own index is refused and leaves the grid as it was."""
        values = {(float(s), float(c)): dict(entries) for s, c, entries in state["values"]}
        slews, loads = [float(s) for s in state["slews"]], [float(c) for c in state["loads"]]
        missing = [(s, c) for s in slews for c in loads if (s, c) not in values]
        if missing or not slews or not loads:
            raise ValueError(f"kept grid {self.name} lacks {len(missing)} of its points")
        runs, reruns, misses = int(state["runs"]), int(state["reruns"]), list(state["misses"])
        self.slews, self.loads, self.values = slews, loads, values
        self.runs, self.reruns, self.misses = runs, reruns, misses
        return self

    def round_state(self, failing=None):
        """The grid part way through refinement, to be kept after a round.

        failing is None after the first fill, whose cells are not checked yet,
        and otherwise holds the cells still failing in the order refinement met
        them, which is the order their misses are reported in.
        """
        state = {**self.state(), "round": self.rounds}
        if failing is not None:
            state["failing"] = [[list(cell[0]), list(cell[1]), ratio, list(point)]
                                for cell, (ratio, point) in failing.items()]
        return state

    def _failing_of(self, state):
        if "failing" not in state:
            return None
        slews, loads = [float(s) for s in state["slews"]], [float(c) for c in state["loads"]]
        cells = {((s0, s1), (c0, c1)) for s0, s1 in zip(slews, slews[1:]) for c0, c1 in zip(loads, loads[1:])}
        failing = {}
        for (s0, s1), (c0, c1), ratio, (s, c) in state["failing"]:
            cell = ((float(s0), float(s1)), (float(c0), float(c1)))
            if cell not in cells:
                raise ValueError(f"kept round of {self.name} fails a cell outside its grid")
            failing[cell] = (float(ratio), (float(s), float(c)))
        return failing

    def restore_round(self, state):
        """Take back a grid kept after a round, so that refine goes on from there."""
        return self._resume(state, self._failing_of(state))

    def failing(self, workers, cells):
        """The worst check of each cell that misses half the bound, as (ratio, point)."""
        inside = {cell: [(along(*cell[0], u), along(*cell[1], w)) for u in CHECK_SHARES for w in CHECK_SHARES]
                  for cell in cells}
        ratios = self.check(workers, [point for points in inside.values() for point in points])
        found = {}
        for cell, points in inside.items():
            worst = max((ratios[point] or 0.0, point) for point in points)
            if worst[0] > REFINE_TARGET:
                found[cell] = worst
        return found

    def splits(self, workers, failing, most):
        """New points of each axis for the failing cells, decided by checks along the cells' edges.

        An interval gains its point on the side where a check along an edge of
        a failing cell misses, or at its middle where both sides miss. A cell
        whose edges all hold splits both its intervals at their middles.
        """
        edges = {}
        for cell in failing:
            (s0, s1), (c0, c1) = cell
            edges[cell] = ([(share, (along(s0, s1, share), c)) for share in CHECK_SHARES for c in (c0, c1)],
                           [(share, (s, along(c0, c1, share))) for share in CHECK_SHARES for s in (s0, s1)])
        points = list(dict.fromkeys(point for pair in edges.values() for axis in pair for _, point in axis))
        ratios = self.check(workers, points)
        wanted = ({}, {})
        for cell, (ratio, _) in failing.items():
            sides = [{share for share, point in edges[cell][axis] if (ratios[point] or 0.0) > REFINE_TARGET}
                     for axis in (0, 1)]
            if not sides[0] and not sides[1]:
                sides = [{0.5}, {0.5}]
            for axis in (0, 1):
                if sides[axis]:
                    entry = wanted[axis].setdefault(cell[axis], [set(), 0.0])
                    entry[0] |= sides[axis]
                    entry[1] = max(entry[1], ratio)
        return tuple([side_point(a, b, sides) for (a, b), (sides, _) in by_worst(wanted[axis], most - len(index))]
                     for axis, index in ((0, self.slews), (1, self.loads)))

    def refine(self, workers, most=MOST_POINTS, kept=None):
        """Add points where cells miss, until none does or the axes they need hold most points.

        kept, where given, takes the grid's round state after the first fill
        and after each refill. A grid restored from a round goes on from there.
        """
        if not self.rounds:
            self._kept_round(kept)
        failing, self.carried = self.carried, None
        if failing is None:
            failing = self.failing(workers, self.cells())
        while failing:
            new_slews, new_loads = self.splits(workers, failing, most)
            if not new_slews and not new_loads:
                break
            old = set(self.cells())
            self.slews = sorted(set(self.slews) | set(new_slews))
            self.loads = sorted(set(self.loads) | set(new_loads))
            self.fill(workers)
            cells = self.cells()
            failing = {cell: worst for cell, worst in failing.items() if cell in cells}
            failing.update(self.failing(workers, [cell for cell in cells if cell not in old]))
            self._kept_round(kept, failing)
        self.settle(failing)

    def settle(self, failing):
        """The misses of the cells that still fail once no point can be added."""
        for ratio, point in failing.values():
            ratio, name, table_value, value = self.worst(point)
            if ratio > 1:
                self.misses.append({"grid": self.name, "table": name, self.axes[0]: point[0], self.axes[1]: point[1],
                                    "table_ps": table_value * 1e12, "ngspice_ps": value * 1e12,
                                    "error_ratio": round(ratio, 3)})


def widest(widths):
    """The pulse width that every side state needs."""
    if not widths:
        raise ValueError("no side state was measured")
    return max(widths)


def interpolate_line(index, values, x):
    """Linear interpolation along one index; x must lie inside it."""
    if not index[0] <= x <= index[-1]:
        raise ValueError(f"{x} lies outside the index {index[0]} to {index[-1]}")
    i = min(max(int(np.searchsorted(index, x, side="right")) - 1, 0), len(index) - 2)
    u = (x - index[i]) / (index[i + 1] - index[i])
    return (1 - u) * values[i] + u * values[i + 1]


class SearchGrid(DelayGrid):
    """A constraint table over two transitions, each entry the edge that one search finds.

    The first fill runs the grid along its anti-diagonals. A point takes its
    guess from the neighbours before it, the sum of the two beside it less the
    one across, or the one neighbour on an edge of the grid; the first point
    has none and searches the whole bracket. Every later point lies between
    points already run and takes the interpolated table as its guess.
    """

    axes = ("constrained_ns", "related_ns")

    def __init__(self, name, table, function, arguments, index_1, index_2, refer=None):
        super().__init__(name, function, None, None, index_1, index_2)
        self.table_name = table
        self.arguments = arguments
        self.known = None
        self.widest = 0.0
        self.verified = {}
        # refer(ends, related) gives the job of one column's shared references, run before its points
        self.refer = refer
        self.columns = {}

    def _jobs(self, workers, points, guesses, keywords=None):
        """Each point's search job, after the shared references of any new column."""
        if self.refer is not None:
            new = [c for c in dict.fromkeys(c for _, c in points) if c not in self.columns]
            ends = (self.slews[0], self.slews[-1])
            found = workers.map(counted, [self.refer(ends, c) for c in new])
            for c, (references, reruns) in zip(new, found):
                self.columns[c] = references
                self.runs += 2 * len(references)
                self.reruns += reruns
        jobs = []
        for s, c in points:
            extra = dict(keywords or {})
            if self.refer is not None:
                extra["references"] = self.columns[c]
            jobs.append((self.function, self.arguments(s, c, guesses[(s, c)]), extra))
        return jobs

    def _value(self, i, j):
        return self.values[(self.slews[i], self.loads[j])][self.table_name]

    def guess(self, s, c):
        if self.known is not None:
            slews, loads = self.known
            values = [[self.values[(a, b)][self.table_name] for b in loads] for a in slews]
            return interpolate(slews, loads, values, s, c)
        i, j = self.slews.index(s), self.loads.index(c)
        if i and j:
            return self._value(i - 1, j) + self._value(i, j - 1) - self._value(i - 1, j - 1)
        if i:
            return self._value(i - 1, j)
        if j:
            return self._value(i, j - 1)
        return None

    def evaluate(self, workers, points, guesses=None):
        points = [p for p in dict.fromkeys(points) if p not in self.values]
        guesses = {point: self.guess(*point) for point in points} if guesses is None else guesses
        for point, (found, reruns) in zip(points, workers.map(counted, self._jobs(workers, points, guesses))):
            self.values[point] = {self.table_name: found.value}
            self.runs += found.runs
            self.reruns += reruns
            self.widest = max(self.widest, found.interval)

    def check(self, workers, points):
        """Error ratio of the table at each point, None where the edge lies within half the bound of it.

        A check first searches only as finely as its tolerance around the table,
        which two trials settle where the table holds. A point outside is then
        searched to the grid's resolution from where that first search ended.
        """
        expected = {point: self.guess(*point) for point in dict.fromkeys(points)}
        open_points = [point for point, value in expected.items()
                       if point not in self.values and (point, value) not in self.verified]
        jobs = self._jobs(workers, open_points, expected, {"within": REFINE_TARGET})
        outside = {}
        for point, (found, reruns) in zip(open_points, workers.map(counted, jobs)):
            self.runs += found.runs
            self.reruns += reruns
            value, half = expected[point], tolerance(expected[point])
            # a search that never widened ends on the bracket it started from
            holds = found.value <= value + half * (1 + 1e-9) and found.value - found.interval >= value - half * (1 + 1e-9)
            self.verified[(point, value)] = holds
            if not holds:
                outside[point] = found.value
        self.evaluate(workers, list(outside), guesses=outside)
        return {point: error_ratio(value, self.values[point][self.table_name]) if point in self.values else None
                for point, value in expected.items()}

    def state(self):
        return {**super().state(), "known": self.known, "widest": self.widest}

    def restore(self, state):
        if any(set(entries) != {self.table_name} for _, _, entries in state["values"]):
            raise ValueError(f"kept grid {self.name} holds other tables than {self.table_name}")
        known = state["known"]
        known = None if known is None else ([float(s) for s in known[0]], [float(c) for c in known[1]])
        widest = float(state["widest"])
        super().restore(state)
        self.known, self.widest = known, widest
        return self

    def round_state(self, failing=None):
        # a check already settled, or a column's references already run, cost no runs when they come again
        verified = [[s, c, value, holds] for ((s, c), value), holds in self.verified.items()]
        columns = [[c, [None if reference is None else reference.plain() for reference in references]]
                   for c, references in self.columns.items()]
        return {**super().round_state(failing), "verified": verified, "columns": columns}

    def restore_round(self, state):
        verified = {((float(s), float(c)), None if value is None else float(value)): bool(holds)
                    for s, c, value, holds in state["verified"]}
        columns = {float(c): tuple(Reference.read(entry) for entry in references)
                   for c, references in state["columns"]}
        super().restore_round(state)
        self.verified, self.columns = verified, columns
        return self

    def fill(self, workers):
        if self.known is None:
            for wave in range(len(self.slews) + len(self.loads) - 1):
                self.evaluate(workers, [(s, c) for i, s in enumerate(self.slews)
                                        for j, c in enumerate(self.loads) if i + j == wave])
        else:
            self.evaluate(workers, [(s, c) for s in self.slews for c in self.loads])
        self.known = (list(self.slews), list(self.loads))


class SearchLine(Rounds):
    """A pulse width table along one transition, each entry the widest of one or more searches.

    The first fill runs the index in order, each search starting from the one
    before it. Direct searches a quarter, a half and three quarters across each
    interval are then held to the interpolated table. An interval where one
    misses by more than half the bound gains the check on the side that
    misses, or its middle, while the index has room. A middle alone let a bend
    in the first interval through.
    """

    def __init__(self, name, table, function, arguments, sides, index):
        self.name, self.table_name, self.function, self.arguments = name, table, function, arguments
        self.sides = sides
        self.index = list(index)
        self.values = {}
        self.known = None
        self.runs = 0
        self.reruns = 0
        self.widest = 0.0
        self.misses = []

    def table(self):
        return [self.entry(x) for x in self.index]

    def entry(self, x):
        return widest(self.values[x])

    def guess(self, x, side):
        if self.known is not None:
            return interpolate_line(self.known, [self.values[k][side] for k in self.known], x)
        i = self.index.index(x)
        return self.values[self.index[i - 1]][side] if i else None

    def evaluate(self, workers, points):
        points = [x for x in dict.fromkeys(points) if x not in self.values]
        jobs = [(self.function, self.arguments(x, side, self.guess(x, side)))
                for x in points for side in range(self.sides)]
        found = workers.map(counted, jobs)
        for number, x in enumerate(points):
            edges = [edge for edge, _ in found[number * self.sides:(number + 1) * self.sides]]
            self.values[x] = tuple(edge.value for edge in edges)
            self.runs += sum(edge.runs for edge in edges)
            self.reruns += sum(reruns for _, reruns in found[number * self.sides:(number + 1) * self.sides])
            self.widest = max([self.widest] + [edge.interval for edge in edges])

    def fill(self, workers):
        if self.known is None:
            for x in self.index:
                self.evaluate(workers, [x])
        else:
            self.evaluate(workers, self.index)
        self.known = list(self.index)

    def state(self):
        return {"index": list(self.index), "known": self.known, "runs": self.runs, "reruns": self.reruns,
                "widest": self.widest, "misses": self.misses,
                "values": [[x, list(edges)] for x, edges in self.values.items()]}

    def restore(self, state):
        values = {float(x): tuple(float(v) for v in edges) for x, edges in state["values"]}
        index = [float(x) for x in state["index"]]
        if not index or any(x not in values or len(values[x]) != self.sides for x in index):
            raise ValueError(f"kept line {self.name} lacks points of its index or sides")
        known = None if state["known"] is None else [float(x) for x in state["known"]]
        runs, widest, misses = int(state["runs"]), float(state["widest"]), list(state["misses"])
        reruns = int(state["reruns"])
        self.index, self.values, self.known = index, values, known
        self.runs, self.reruns, self.widest, self.misses = runs, reruns, widest, misses
        return self

    def round_state(self, progress=None):
        """The line part way through refinement, with the intervals to check next and those still failing."""
        state = {**self.state(), "round": self.rounds}
        if progress is not None:
            intervals, failing = progress
            state["intervals"] = [list(interval) for interval in intervals]
            state["failing"] = [[a, b, sorted(shares), worst] for (a, b), (shares, worst) in failing.items()]
        return state

    def restore_round(self, state):
        """Take back a line kept after a round, so that refine goes on from there."""
        progress = None
        if "intervals" in state:
            intervals = [(float(a), float(b)) for a, b in state["intervals"]]
            failing = {(float(a), float(b)): [{float(share) for share in shares}, float(worst)]
                       for a, b, shares, worst in state["failing"]}
            index = [float(x) for x in state["index"]]
            within = set(zip(index, index[1:]))
            if any(interval not in within for interval in intervals + list(failing)):
                raise ValueError(f"kept round of {self.name} holds an interval outside its index")
            progress = (intervals, failing)
        return self._resume(state, progress)

    def worst(self, x):
        table_value = interpolate_line(self.index, self.table(), x)
        return error_ratio(table_value, self.entry(x)), table_value, self.entry(x)

    def refine(self, workers, most=MOST_POINTS, kept=None):
        """Add points where intervals miss, until none does or the index holds most points.

        A check that misses is a search already run, so the point that an
        interval gains costs nothing more. kept, where given, takes the line's
        round state after the first fill and after each round of checks that
        adds points; a line restored from a round goes on from there.
        """
        if not self.rounds:
            self._kept_round(kept)
        progress, self.carried = self.carried, None
        intervals, failing = progress or (list(zip(self.index[:-1], self.index[1:])), {})
        while True:
            checks = {(a, b): [(share, along(a, b, share)) for share in LINE_SHARES] for a, b in intervals}
            self.evaluate(workers, [x for points in checks.values() for _, x in points])
            for interval, points in checks.items():
                ratios = [(self.worst(x)[0], share) for share, x in points]
                worst = max(ratios)[0]
                if worst > REFINE_TARGET:
                    failing[interval] = [{share for ratio, share in ratios if ratio > REFINE_TARGET}, worst]
            chosen = by_worst(failing, most - len(self.index))
            if not chosen:
                break
            old = set(self.index)
            self.index = sorted(old | {side_point(a, b, sides) for (a, b), (sides, _) in chosen})
            # the checks already run become points of the index
            self.known = list(self.index)
            intervals = [(a, b) for a, b in zip(self.index[:-1], self.index[1:]) if a not in old or b not in old]
            failing = {interval: entry for interval, entry in failing.items() if interval not in dict(chosen)}
            self._kept_round(kept, (intervals, failing))
        for a, b in sorted(failing):
            for share in LINE_SHARES:
                ratio, table_value, value = self.worst(along(a, b, share))
                if ratio > 1:
                    self.misses.append({"grid": self.name, "table": self.table_name, "constrained_ns": along(a, b, share),
                                        "table_ps": table_value * 1e12, "ngspice_ps": value * 1e12,
                                        "error_ratio": round(ratio, 3)})


# Points the bench runs: off the grid in both axes, in the first, a middle and the last cell
BENCH_CELLS = ((1 / 3, 2 / 3), (2 / 3, 1 / 3), (2 / 3, 2 / 3))


def between_points(index_1, index_2=None):
    """Fixed points between a table's index points, none of them the centre of a cell."""
    def at(index, cell, share):
        return index[cell] + share * (index[cell + 1] - index[cell])

    cells_1 = (0, (len(index_1) - 2) // 2, len(index_1) - 2)
    if index_2 is None:
        return list(dict.fromkeys(at(index_1, i, u) for i, (u, _) in zip(cells_1, BENCH_CELLS)))
    cells_2 = (0, (len(index_2) - 2) // 2, len(index_2) - 2)
    return list(dict.fromkeys((at(index_1, i, u), at(index_2, j, w))
                              for i, j, (u, w) in zip(cells_1, cells_2, BENCH_CELLS)))
