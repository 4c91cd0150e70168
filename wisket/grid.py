"""Tables over input transitions and loads, filled by runs and refined where they miss between points.

A table is read by bilinear interpolation, as a timer reads it. After its grid
is run, a direct run at the centre of every cell is held to the interpolated
table, and an index gains the midpoint of an interval where that misses by
more than half the bound. Delay grids run every point at once; search grids
start each search from a guess that their neighbours give.
"""

import numpy as np

ERROR_PCT = 5.0
ERROR_S = 2e-12
REFINE_TARGET = 0.5
REFINE_PASSES = 2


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


class DelayGrid:
    """One output's delay and slew tables over input slew and load, with points added where they miss.

    point(slew, load) gives the jobs of one grid point, and reduce(results)
    their table entries. A cell of the grid is refined when a direct run at its
    centre lies further from the interpolated tables than half the arcs bound;
    a one-axis run at the middle of each of its edges decides which index
    gains the point.
    """

    axes = ("slew_ns", "load_pf")

    def __init__(self, name, function, point, reduce, slews, loads):
        self.name, self.function, self.point, self.reduce = name, function, point, reduce
        self.slews, self.loads = list(slews), list(loads)
        self.values = {}
        self.runs = 0
        self.misses = []

    def evaluate(self, workers, points):
        points = [p for p in dict.fromkeys(points) if p not in self.values]
        jobs = [(p, job) for p in points for job in self.point(*p)]
        results = workers.map(self.function, [job for _, job in jobs])
        grouped = {}
        for (p, _), (entries, runs) in zip(jobs, results):
            grouped.setdefault(p, []).append(entries)
            self.runs += runs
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

    def centres(self, cells):
        return {(i, j): ((self.slews[i] + self.slews[i + 1]) / 2, (self.loads[j] + self.loads[j + 1]) / 2)
                for i, j in cells}

    def fill(self, workers):
        self.evaluate(workers, [(s, c) for s in self.slews for c in self.loads])

    def state(self):
        """The finished grid as plain data, to be kept."""
        return {"slews": list(self.slews), "loads": list(self.loads), "runs": self.runs, "misses": self.misses,
                "values": [[s, c, entries] for (s, c), entries in self.values.items()]}

    def restore(self, state):
        """Take a kept grid back; one that lacks a point of its own index is refused."""
        values = {(float(s), float(c)): dict(entries) for s, c, entries in state["values"]}
        slews, loads = [float(s) for s in state["slews"]], [float(c) for c in state["loads"]]
        missing = [(s, c) for s in slews for c in loads if (s, c) not in values]
        if missing or not slews or not loads:
            raise ValueError(f"kept grid {self.name} lacks {len(missing)} of its points")
        self.slews, self.loads, self.values = slews, loads, values
        self.runs, self.misses = int(state["runs"]), list(state["misses"])
        return self

    def refine(self, workers, passes=REFINE_PASSES):
        cells = [(i, j) for i in range(len(self.slews) - 1) for j in range(len(self.loads) - 1)]
        for _ in range(passes):
            centres = self.centres(cells)
            self.evaluate(workers, centres.values())
            failing = [cell for cell, point in centres.items() if self.worst(point)[0] > REFINE_TARGET]
            if not failing:
                return
            edges = {}
            for i, j in failing:
                s0, s1, c0, c1 = self.slews[i], self.slews[i + 1], self.loads[j], self.loads[j + 1]
                edges[(i, j)] = ((s0, (c0 + c1) / 2), ((s0 + s1) / 2, c0))
            self.evaluate(workers, [p for pair in edges.values() for p in pair])
            new_slews, new_loads = set(), set()
            for (i, j), (along_load, along_slew) in edges.items():
                load_miss = self._one_axis(along_load, i, j, axis="load") > REFINE_TARGET
                slew_miss = self._one_axis(along_slew, i, j, axis="slew") > REFINE_TARGET
                # a miss at the centre alone splits both intervals
                if load_miss or not slew_miss:
                    new_loads.add((self.loads[j] + self.loads[j + 1]) / 2)
                if slew_miss or not load_miss:
                    new_slews.add((self.slews[i] + self.slews[i + 1]) / 2)
            old_slews, old_loads = self.slews, self.loads
            self.slews = sorted(set(self.slews) | new_slews)
            self.loads = sorted(set(self.loads) | new_loads)
            self.fill(workers)
            cells = [(i, j) for i in range(len(self.slews) - 1) for j in range(len(self.loads) - 1)
                     if self.slews[i] not in old_slews or self.slews[i + 1] not in old_slews
                     or self.loads[j] not in old_loads or self.loads[j + 1] not in old_loads]
        centres = self.centres(cells)
        self.evaluate(workers, centres.values())
        for cell, point in centres.items():
            ratio, name, table_value, value = self.worst(point)
            if ratio > 1:
                self.misses.append({"grid": self.name, "table": name, self.axes[0]: point[0], self.axes[1]: point[1],
                                    "table_ps": table_value * 1e12, "ngspice_ps": value * 1e12,
                                    "error_ratio": round(ratio, 3)})

    def _one_axis(self, point, i, j, axis):
        """Error ratio at the middle of one edge of a cell, interpolated along that edge alone."""
        measured = timed(self.values[point])
        worst = 0.0
        for name, value in measured.items():
            if axis == "load":
                a, b = self.values[(self.slews[i], self.loads[j])][name], self.values[(self.slews[i], self.loads[j + 1])][name]
            else:
                a, b = self.values[(self.slews[i], self.loads[j])][name], self.values[(self.slews[i + 1], self.loads[j])][name]
            worst = max(worst, error_ratio((a + b) / 2, value))
        return worst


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

    def __init__(self, name, table, function, arguments, index_1, index_2):
        super().__init__(name, function, None, None, index_1, index_2)
        self.table_name = table
        self.arguments = arguments
        self.known = None
        self.widest = 0.0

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

    def evaluate(self, workers, points):
        points = [p for p in dict.fromkeys(points) if p not in self.values]
        jobs = [self.arguments(s, c, self.guess(s, c)) for s, c in points]
        for point, found in zip(points, workers.map(self.function, jobs)):
            self.values[point] = {self.table_name: found.value}
            self.runs += found.runs
            self.widest = max(self.widest, found.interval)

    def state(self):
        return {**super().state(), "known": self.known, "widest": self.widest}

    def restore(self, state):
        if any(set(entries) != {self.table_name} for _, _, entries in state["values"]):
            raise ValueError(f"kept grid {self.name} holds other tables than {self.table_name}")
        super().restore(state)
        known = state["known"]
        self.known = None if known is None else ([float(s) for s in known[0]], [float(c) for c in known[1]])
        self.widest = float(state["widest"])
        return self

    def fill(self, workers):
        if self.known is None:
            for wave in range(len(self.slews) + len(self.loads) - 1):
                self.evaluate(workers, [(s, c) for i, s in enumerate(self.slews)
                                        for j, c in enumerate(self.loads) if i + j == wave])
        else:
            self.evaluate(workers, [(s, c) for s in self.slews for c in self.loads])
        self.known = (list(self.slews), list(self.loads))


class SearchLine:
    """A pulse width table along one transition, each entry the widest of one or more searches.

    The first fill runs the index in order, each search starting from the one
    before it. Direct searches a quarter, a half and three quarters across each
    interval are then held to the interpolated table, and an interval where one
    misses by more than half the bound gains its middle, twice at most. A
    middle alone let a bend in the first interval through.
    """

    def __init__(self, name, table, function, arguments, sides, index):
        self.name, self.table_name, self.function, self.arguments = name, table, function, arguments
        self.sides = sides
        self.index = list(index)
        self.values = {}
        self.known = None
        self.runs = 0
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
        jobs = [self.arguments(x, side, self.guess(x, side)) for x in points for side in range(self.sides)]
        found = workers.map(self.function, jobs)
        for number, x in enumerate(points):
            edges = found[number * self.sides:(number + 1) * self.sides]
            self.values[x] = tuple(edge.value for edge in edges)
            self.runs += sum(edge.runs for edge in edges)
            self.widest = max([self.widest] + [edge.interval for edge in edges])

    def fill(self, workers):
        if self.known is None:
            for x in self.index:
                self.evaluate(workers, [x])
        else:
            self.evaluate(workers, self.index)
        self.known = list(self.index)

    def state(self):
        return {"index": list(self.index), "known": self.known, "runs": self.runs, "widest": self.widest,
                "misses": self.misses, "values": [[x, list(edges)] for x, edges in self.values.items()]}

    def restore(self, state):
        values = {float(x): tuple(float(v) for v in edges) for x, edges in state["values"]}
        index = [float(x) for x in state["index"]]
        if not index or any(x not in values or len(values[x]) != self.sides for x in index):
            raise ValueError(f"kept line {self.name} lacks points of its index or sides")
        self.index, self.values = index, values
        self.known = None if state["known"] is None else [float(x) for x in state["known"]]
        self.runs, self.widest, self.misses = int(state["runs"]), float(state["widest"]), list(state["misses"])
        return self

    def worst(self, x):
        table_value = interpolate_line(self.index, self.table(), x)
        return error_ratio(table_value, self.entry(x)), table_value, self.entry(x)

    def refine(self, workers, passes=REFINE_PASSES):
        intervals = list(zip(self.index[:-1], self.index[1:]))
        for _ in range(passes):
            checks = self.quarters(intervals)
            self.evaluate(workers, [x for points in checks.values() for x in points])
            failing = [(a + b) / 2 for (a, b), points in checks.items()
                       if max(self.worst(x)[0] for x in points) > REFINE_TARGET]
            if not failing:
                return
            old = set(self.index)
            self.index = sorted(old | set(failing))
            # the middles already run become points of the index
            self.known = list(self.index)
            intervals = [(a, b) for a, b in zip(self.index[:-1], self.index[1:]) if a not in old or b not in old]
        checks = self.quarters(intervals)
        self.evaluate(workers, [x for points in checks.values() for x in points])
        for x in sorted(x for points in checks.values() for x in points):
            ratio, table_value, value = self.worst(x)
            if ratio > 1:
                self.misses.append({"grid": self.name, "table": self.table_name, "constrained_ns": x,
                                    "table_ps": table_value * 1e12, "ngspice_ps": value * 1e12,
                                    "error_ratio": round(ratio, 3)})

    @staticmethod
    def quarters(intervals):
        """The points a quarter, a half and three quarters across each interval."""
        return {(a, b): [a + share * (b - a) for share in (0.25, 0.5, 0.75)] for a, b in intervals}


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
