"""Characterisation of a flip-flop at one corner into Liberty-ready tables.

The delay grids come first. The constraint and pulse width tables follow as
one thread per table, so that the workers stay busy while a table waits on
the neighbours that its guesses need. Any table that still misses between
points after refinement is left out and reported.
"""

import time as clock
from concurrent.futures import ThreadPoolExecutor

from . import benches, constraints, kit, liberty, pending
from .cells import cell_kind
from .decks import VoidPoint
from .grid import DelayGrid, SearchGrid, SearchLine

NS, PF = 1e9, 1e12


class Step:
    """Counts the runs and time of one characterisation step."""

    def __init__(self, log, name):
        self.log, self.name = log, name

    def __enter__(self):
        self.start = clock.monotonic()
        self.runs = 0
        return self

    def __exit__(self, *exc):
        if exc[0] is None:
            seconds = clock.monotonic() - self.start
            self.log.append({"step": self.name, "runs": self.runs, "seconds": round(seconds, 1)})
            print(f"  {self.name}: {self.runs} runs in {seconds:.0f} s", flush=True)


def slowest(results):
    """For each output, its entries from the side state in which its delay is longest."""
    if not results:
        raise VoidPoint("no side state was measured")
    picked = {}
    for output in sorted({name.split("/")[0] for name in results[0]}):
        def delay(entries, output=output):
            return next(v for k, v in entries.items() if k.startswith(f"{output}/cell_"))
        worst = max(results, key=delay)
        picked.update({k: v for k, v in worst.items() if k.startswith(f"{output}/")})
    return picked


def table(index_1, index_2, values, scale):
    """A Liberty table in the library's units; index_2 is None along one axis."""
    if index_2 is None:
        return {"index_1": list(index_1), "values": [v * scale for v in values]}
    return {"index_1": list(index_1), "index_2": list(index_2),
            "values": [[v * scale for v in row] for row in values]}


def _grid_tables(grid, output):
    names = sorted(name for name in next(iter(grid.values.values())) if name.startswith(f"{output}/"))
    return {name.split("/", 1)[1]: table(grid.slews, grid.loads, grid.table(name), NS) for name in names}


def fixed_grids(lib, cell):
    """The index of every table of a cell in a written library, to be filled again and not refined."""
    return {(t["pin"], t["related_pin"], t["timing_type"], t["table"]): (t["index_1"], t["index_2"])
            for t in liberty.read_tables(lib, cell)}


def constraint_tables(kind, cell, corner, netlist):
    """The searched tables of a flip-flop: setup and hold of D, recovery and removal, and pulse widths."""
    index = kit.CONSTRAINT_INDEX
    grids = []
    checks = [("setup", kind.data, ("rise", "fall")), ("hold", kind.data, ("rise", "fall")),
              ("recovery", kind.clear, (kind.release,)), ("removal", kind.clear, (kind.release,))]
    for check, pin, edges in checks:
        for edge in edges:
            def arguments(s, c, guess, check=check, edge=edge):
                return (cell, corner, netlist, check, edge, s, c, guess)
            grid = SearchGrid(f"{check} {edge} of {pin}", f"{edge}_constraint", constraints.constraint, arguments,
                              index, index)
            grid.group = (pin, kind.clock, f"{check}_rising")
            grids.append(grid)
    pulses = [(kind.clock, "high", 1), (kind.clock, "low", 1), (kind.clear, "low", 2)]
    for pin, level, sides in pulses:
        def arguments(x, side, guess, pin=pin, level=level):
            return (cell, corner, netlist, pin, level, x, side, guess)
        edge = "rise" if level == "high" else "fall"
        line = SearchLine(f"pulse width of {pin} {level}", f"{edge}_constraint", constraints.pulse_width,
                          arguments, sides, index)
        line.group = (pin, pin, "min_pulse_width")
        grids.append(line)
    return grids


def search_tables(workers, grids, refine=True):
    """Fill and refine every table at once, one thread each."""
    def run(grid):
        start = clock.monotonic()
        grid.fill(workers)
        if refine:
            grid.refine(workers)
        size = f"{len(grid.slews)} by {len(grid.loads)}" if isinstance(grid, SearchGrid) else f"{len(grid.index)}"
        print(f"    {grid.name}: {size} points, {grid.runs} runs in {clock.monotonic() - start:.0f} s", flush=True)

    with ThreadPoolExecutor(max_workers=len(grids)) as threads:
        for future in [threads.submit(run, grid) for grid in grids]:
            future.result()


def _take_grid(grid, fixed, key):
    """Give a table the index of a written library; False where that library left the table out."""
    if key not in fixed:
        return False
    index_1, index_2 = fixed[key]
    if isinstance(grid, SearchLine):
        grid.index = list(index_1)
    else:
        grid.slews, grid.loads = list(index_1), list(index_2)
    return True


def characterize_flip_flop(cell, corner, workers, netlist, fixed=None):
    """Every arc and constraint of a D flip-flop with clear, as Liberty-ready tables.

    With fixed, the index of each table from a written library, every table is
    filled on that index and nothing is refined or checked between points.
    """
    kind = cell_kind(cell)
    slews, loads = kit.SLEW_INDEX, kind.load_index
    netlist = str(netlist)
    log, arcs, pins, misses = [], [], {}, []
    refine = fixed is None

    sides = [(0, 0), (0, 1), (1, 0), (1, 1)]
    clock_grid = DelayGrid(f"outputs from {kind.clock}", benches.clock_arcs,
                           lambda s, c: [(cell, corner, netlist, s, c)], lambda entries: entries[0], slews, loads)
    clear_grid = DelayGrid(f"outputs from {kind.clear}", benches.clear_arc,
                           lambda s, c: [(cell, corner, netlist, s, c, ck, d) for ck, d in sides],
                           slowest, slews, loads)
    delay_keys = {clock_grid: (kind.outputs[0], kind.clock, "rising_edge", "cell_rise"),
                  clear_grid: (kind.outputs[0], kind.clear, "clear", "cell_fall")}
    for grid in (clock_grid, clear_grid):
        if not refine and not _take_grid(grid, fixed, delay_keys[grid]):
            raise VoidPoint(f"the fixed grids of {cell} have no {' '.join(delay_keys[grid])}")
        with Step(log, f"{grid.name}, grid{' and centres' if refine else ''}") as step:
            grid.fill(workers)
            if refine:
                grid.refine(workers)
            step.runs = grid.runs
        misses += grid.misses
    for out in kind.outputs:
        # an arc that misses between points stays out of the library, as does one the fixed grids left out
        missed = {miss["grid"] for miss in misses if miss["table"].startswith(f"{out}/")}
        if not refine:
            missed |= {grid.name for grid, key in delay_keys.items()
                       if not any(pin == out and related == key[1] for pin, related, _, _ in fixed)}
        if clock_grid.name not in missed:
            arcs.append({"pin": out, "related_pin": kind.clock, "timing_type": "rising_edge",
                         "timing_sense": "non_unate", "tables": _grid_tables(clock_grid, out)})
        if clear_grid.name not in missed:
            arcs.append({"pin": out, "related_pin": kind.clear,
                         "timing_type": "preset" if kind.inverted(out) else "clear",
                         "timing_sense": "negative_unate" if kind.inverted(out) else "positive_unate",
                         "tables": _grid_tables(clear_grid, out)})

    grids = constraint_tables(kind, cell, corner, netlist)
    if not refine:
        grids = [grid for grid in grids if _take_grid(grid, fixed, grid.group + (grid.table_name,))]
    with Step(log, f"constraints and pulse widths, grid{' and between points' if refine else ''}") as step:
        search_tables(workers, grids, refine)
        step.runs = sum(grid.runs for grid in grids)
    groups = {}
    for grid in grids:
        log.append({"table": grid.name, "runs": grid.runs, "widest_interval_ps": round(grid.widest * 1e12, 3)})
        pin, _, timing_type = grid.group
        for miss in grid.misses:
            miss["pending"] = pending.left_out_key(cell, corner, pin, timing_type, grid.table_name)
        misses += grid.misses
        if grid.misses:
            continue
        if isinstance(grid, SearchGrid):
            written = table(grid.slews, grid.loads, grid.table(grid.table_name), NS)
        else:
            written = table(grid.index, None, grid.table(), NS)
        groups.setdefault(grid.group, {})[grid.table_name] = written
    for (pin, related, timing_type), tables in groups.items():
        arcs.append({"pin": pin, "related_pin": related, "timing_type": timing_type, "tables": tables})

    with Step(log, "pin capacitance") as step:
        inputs = (kind.clock, kind.data, kind.clear)
        results = workers.map(benches.pin_capacitance, [(cell, corner, netlist, pin) for pin in inputs])
        step.runs = sum(r[1] for r in results)
    for pin, (caps, _) in zip(inputs, results):
        pins[pin] = {"rise_capacitance": caps["rise"] * PF, "fall_capacitance": caps["fall"] * PF}

    return {"cell": cell, "corner": corner, "pins": pins, "arcs": arcs, "steps": log, "misses": misses}
