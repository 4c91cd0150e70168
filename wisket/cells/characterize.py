"""Characterisation of a flip-flop or latch at one corner into Liberty-ready tables.

The delay grids come first. The constraint and pulse width tables follow as
one thread per table, so that the workers stay busy while a table waits on
the neighbours that its guesses need. Any table that still misses between
points after refinement is left out and reported.
"""

import time as clock
from concurrent.futures import ThreadPoolExecutor
from functools import partial

from .. import kit, liberty, pending
from ..spice.decks import VoidPoint
from . import benches, constraints, latch_benches, latch_constraints, power, references
from .grid import DelayGrid, SearchGrid, SearchLine
from .kinds import Latch, cell_kind, checked_tables

NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12

# tables named outside the delay grids and searches
PIN_TABLE = "pin capacitance and input energy"
LEAKAGE_TABLE = "leakage"
FORCED_TABLE = "clear and preset together"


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


def worst_of_states(results):
    """Each table entry at its worst over the side states, the largest delay, slew and energy.

    Each entry is taken on its own, so a slew may come from another state than
    its delay. States that tie in delay but differ in slew then give a table
    that runs on smoothly between points, where following the slowest delay
    made the slew jump as the slowest state changed (design review W6).
    """
    if not results:
        raise VoidPoint("no side state was measured")
    names = set(results[0])
    if any(set(entries) != names for entries in results):
        raise VoidPoint("the side states measured different tables")
    return {name: max(entries[name] for entries in results) for name in sorted(names)}


def table(index_1, index_2, values, scale):
    """A Liberty table in the library's units; index_2 is None along one axis."""
    if index_2 is None:
        return {"index_1": list(index_1), "values": [v * scale for v in values]}
    return {"index_1": list(index_1), "index_2": list(index_2),
            "values": [[v * scale for v in row] for row in values]}


def _grid_tables(grid, output, energy=False):
    """The delay and slew tables of one output in a grid, or with energy its rise_power and fall_power."""
    names = sorted(name for name in next(iter(grid.values.values()))
                   if name.startswith(f"{output}/") and name.endswith("_power") == energy)
    scale = PJ if energy else NS
    return {name.split("/", 1)[1]: table(grid.slews, grid.loads, grid.table(name), scale) for name in names}


def fixed_grids(lib, cell):
    """The index of every table of a cell in a written library, to be filled again and not refined."""
    return {(t["pin"], t["related_pin"], t["timing_type"], t["table"]): (t["index_1"], t["index_2"])
            for t in liberty.read_tables(lib, cell)}


def constraint_tables(kind, cell, corner, netlist, shared=frozenset()):
    """The searched tables of a cell: setup and hold of D, recovery and removal, and pulse widths.

    A latch's checks are taken against its closing gate edge by the latch
    method, a flip-flop's against the rising clock. Every table starts from
    the kit's slew index on each axis, which is dense at the fast end where
    the tables bend most. The points of a table that shared names as
    (check, edge, pin) share one reference per column where its ends agree.
    """
    index = kit.SLEW_INDEX
    if isinstance(kind, Latch):
        related, closing = kind.gate, "falling" if kind.closing == "fall" else "rising"
        search, pulse = latch_constraints.latch_constraint, latch_constraints.latch_pulse_width
        pulses = [(kind.gate, "high" if kind.opening == "rise" else "low", 1)]
    else:
        related, closing = kind.clock, "rising"
        search, pulse = constraints.constraint, constraints.pulse_width
        pulses = [(kind.clock, "high", 1), (kind.clock, "low", 1)]
    pulses += [(pin, "low", 2) for pin in kind.forcing_pins]
    grids = []
    for check, edge, pin in checked_tables(kind):
        def arguments(s, c, guess, check=check, edge=edge):
            return (cell, corner, netlist, check, edge, s, c, guess)
        function = search if isinstance(kind, Latch) else partial(search, pin=pin)
        refer = None
        if (check, edge, pin) in shared and not isinstance(kind, Latch):
            def refer(ends, c, check=check, edge=edge, pin=pin):
                return (constraints.column_references, (cell, corner, netlist, check, edge, ends, c, pin))
        grid = SearchGrid(f"{check} {edge} of {pin}", f"{edge}_constraint", function, arguments, index, index, refer)
        grid.group = (pin, related, f"{check}_{closing}")
        grids.append(grid)
    for pin, level, sides in pulses:
        def arguments(x, side, guess, pin=pin, level=level):
            return (cell, corner, netlist, pin, level, x, side, guess)
        edge = "rise" if level == "high" else "fall"
        line = SearchLine(f"pulse width of {pin} {level}", f"{edge}_constraint", pulse, arguments, sides, index)
        line.group = (pin, pin, "min_pulse_width")
        grids.append(line)
    return grids


def delay_grids(kind, cell, corner, netlist):
    """Each delay grid of a cell, with the timing groups that it fills as (pin, related pin, type, sense)."""
    slews, loads = kit.SLEW_INDEX, kind.load_index

    def one(s, c):
        return [(cell, corner, netlist, s, c)]

    def first(entries):
        return entries[0]

    if isinstance(kind, Latch):
        gate_type = "rising_edge" if kind.opening == "rise" else "falling_edge"
        grids = [(DelayGrid(f"outputs from {kind.data}", latch_benches.transparent_arcs, one, first, slews, loads),
                  [("Q", kind.data, "combinational", "positive_unate")]),
                 (DelayGrid(f"outputs from {kind.gate}", latch_benches.gate_arcs, one, first, slews, loads),
                  [("Q", kind.gate, gate_type, "non_unate")])]
        if kind.clear:
            sides = latch_benches.CLEAR_SIDES
            grid = DelayGrid(f"outputs from {kind.clear} falling", latch_benches.clear_arc,
                             lambda s, c: [(cell, corner, netlist, s, c, gate, d) for gate, d in sides],
                             worst_of_states, slews, loads)
            grids.append((grid, [("Q", kind.clear, "clear", "positive_unate")]))
            # the kit's own timing type for a release that an open latch passes on to Q
            grid = DelayGrid(f"outputs from {kind.clear} rising", latch_benches.release_arc, one, first, slews, loads)
            grids.append((grid, [("Q", kind.clear, "preset", "positive_unate")]))
        return grids
    sides = [(0, 0), (0, 1), (1, 0), (1, 1)]

    def side_states(s, c):
        return [(cell, corner, netlist, s, c, ck, d) for ck, d in sides]

    def paths(s, c):
        return [(cell, corner, netlist, s, c, path) for path in range(len(kind.data_paths))]

    clock = DelayGrid(f"outputs from {kind.clock}", benches.clock_arcs, paths, worst_of_states, slews, loads)
    grids = [(clock, [(out, kind.clock, "rising_edge", "non_unate") for out in kind.outputs])]
    # a clear lowers Q and raises Q_N, a preset the other way round
    for pin, bench, lowers in ((kind.clear, benches.clear_arc, "Q"), (kind.preset, benches.preset_arc, "Q_N")):
        if pin is None:
            continue
        grid = DelayGrid(f"outputs from {pin}", bench, side_states, worst_of_states, slews, loads)
        grids.append((grid, [(out, pin, "clear" if out == lowers else "preset",
                              "positive_unate" if out == lowers else "negative_unate") for out in kind.outputs]))
    return grids


def kept_table(store, name, start, compute, restore, voids):
    """Take one table from the store where it is kept under the same key, else run it and keep it.

    Gives the runs made now, or None after a void. A void is printed at once
    and noted, and the cell's other tables go on, so that only the table that
    voided is lost; the cell then stops with every void it met.
    """
    if store is not None:
        state = store.take(name, start)
        if state is not None:
            try:
                restore(state)
                return 0
            except (KeyError, TypeError, ValueError) as error:
                print(f"  kept {name} does not read back ({error}); it runs again", flush=True)
    began = clock.monotonic()
    try:
        state, runs = compute()
    except VoidPoint as error:
        print(f"  {name} voided: {error}", flush=True)
        voids.append(f"{name}: {error}")
        return None
    if store is not None:
        store.keep(name, start, state, runs, clock.monotonic() - began)
    return runs


def grid_start(grid, refine):
    """What a table's key holds of its own: the index it starts from and whether it is refined."""
    if isinstance(grid, SearchLine):
        return {"index": list(grid.index), "refine": refine}
    return {"index": [list(grid.slews), list(grid.loads)], "refine": refine}


def resume_round(store, grid, start):
    """Restore a grid from its last kept round; gives the runs that round had made, or None where there is none."""
    state = store.take_round(grid.name, start)
    if state is None:
        return None
    try:
        grid.restore_round(state)
    except (KeyError, TypeError, ValueError) as error:
        print(f"  kept round of {grid.name} does not read back ({error}); it starts afresh", flush=True)
        return None
    print(f"    {grid.name}: goes on after round {grid.rounds}, {grid.runs} runs made before", flush=True)
    return grid.runs


def run_grid(store, workers, grid, refine, voids):
    """Fill a grid, refine it unless its index is fixed, and keep it; a kept grid is read back instead.

    A refined grid is kept after each round as well, and one that has a round
    kept under the same key goes on from it. The runs given are those made now.
    """
    start = grid_start(grid, refine)
    made_before = 0

    def keep_round(state):
        store.keep_round(grid.name, start, state)

    def compute():
        nonlocal made_before
        began = clock.monotonic()
        before = resume_round(store, grid, start) if refine and store is not None else None
        if before is None:
            grid.fill(workers)
        else:
            made_before = before
        if refine:
            grid.refine(workers, kept=None if store is None else keep_round)
        size = f"{len(grid.index)}" if isinstance(grid, SearchLine) else f"{len(grid.slews)} by {len(grid.loads)}"
        print(f"    {grid.name}: {size} points, {grid.runs} runs, {grid.reruns} run again with fine steps, "
              f"in {clock.monotonic() - began:.0f} s", flush=True)
        return grid.state(), grid.runs

    runs = kept_table(store, grid.name, start, compute, grid.restore, voids)
    return None if runs is None else runs - made_before


def search_tables(workers, grids, refine=True, store=None, voids=None):
    """Fill and refine every table at once, one thread each; gives the runs made now."""
    voids = [] if voids is None else voids
    if not grids:
        return 0
    with ThreadPoolExecutor(max_workers=len(grids)) as threads:
        made = [future.result() for future in [threads.submit(run_grid, store, workers, grid, refine, voids)
                                               for grid in grids]]
    return sum(runs or 0 for runs in made)


def _take_grid(grid, fixed, group):
    """Give a table the index of a written library; False where that library left the table out.

    group is (pin, related pin, timing type), and a delay grid takes the index
    of the first of its tables found; a search grid also names its table.
    """
    found = [index for key, index in fixed.items() if key[:len(group)] == group]
    if not found:
        return False
    index_1, index_2 = found[0]
    if isinstance(grid, SearchLine):
        grid.index = list(index_1)
    else:
        grid.slews, grid.loads = list(index_1), list(index_2)
    return True


class TableListError(ValueError):
    """A list of tables to run that is empty, garbled or names a table that the cell lacks."""


def table_outputs(cell):
    """The name of every table of a cell in run order, with the timing groups that it gives.

    A delay grid gives whole groups as (pin, related pin, timing type), and
    their energies with them. A search gives one table of one group, named
    last. The pin, leakage and clear and preset tables give no timing group.
    """
    kind = cell_kind(cell)
    outputs = {grid.name: [group[:3] for group in groups] for grid, groups in delay_grids(kind, cell, None, None)}
    outputs.update({grid.name: [grid.group + (grid.table_name,)]
                    for grid in constraint_tables(kind, cell, None, None)})
    outputs[PIN_TABLE] = []
    outputs[LEAKAGE_TABLE] = []
    if getattr(kind, "preset", None):
        outputs[FORCED_TABLE] = []
    return outputs


def chosen_tables(cell, tables):
    """A list of table names checked against the tables of a cell, as a set."""
    if isinstance(tables, (str, bytes)) or not isinstance(tables, (list, tuple)):
        raise TableListError(f"the tables to run on {cell} are not a list of names: {tables!r}")
    if not tables:
        raise TableListError(f"the list of tables to run on {cell} is empty")
    garbled = [name for name in tables if not isinstance(name, str) or not name.strip()]
    if garbled:
        raise TableListError(f"the tables to run on {cell} hold {garbled[0]!r}, which names no table")
    twice = sorted({name for name in tables if tables.count(name) > 1})
    if twice:
        raise TableListError(f"the tables to run on {cell} name {twice[0]!r} twice")
    known = table_outputs(cell)
    missing = [name for name in tables if name not in known]
    if missing:
        raise TableListError(f"{cell} has no table {missing[0]!r}; its tables are " + ", ".join(known))
    return set(tables)


def cut_result(result, tables):
    """A cell's result cut down to the named tables: their arcs, energies, pins, leakage and state.

    What is left is what a run of those tables alone gives, so a full run and
    a run of the list write the same Liberty. The run's log stays as it was.
    """
    cell = result["cell"]
    chosen = chosen_tables(cell, tables)
    outputs = table_outputs(cell)
    feeding = {}
    for name, groups in outputs.items():
        for group in groups:
            if len(group) == 3:
                feeding.setdefault(group[:2], set()).add(name)
    whole, parts, energies = set(), set(), set()
    for name in chosen:
        for group in outputs[name]:
            if len(group) == 4:
                parts.add(group)
                continue
            whole.add(group)
            # a latch's clear and release grids share one energy group, which cannot be split between them
            if not feeding[group[:2]] <= chosen:
                raise TableListError(f"the energies of {group[0]} from {group[1]} on {cell} come from "
                                     f"{' and '.join(sorted(feeding[group[:2]]))} together, and {name} "
                                     "cannot be cut from the others")
            energies.add(group[:2])
    arcs = []
    for arc in result["arcs"]:
        group = (arc["pin"], arc["related_pin"], arc["timing_type"])
        if group in whole:
            arcs.append(arc)
            continue
        kept = {name: values for name, values in arc["tables"].items() if group + (name,) in parts}
        if kept:
            arcs.append({**arc, "tables": kept})
    inputs = PIN_TABLE in chosen
    internal = [power for power in result["internal_power"]
                if (power["pin"], power["related_pin"]) in energies or (inputs and power["related_pin"] is None)]
    return {**result, "arcs": arcs, "internal_power": internal,
            "pins": dict(result["pins"]) if inputs else {},
            "leakage": list(result["leakage"]) if LEAKAGE_TABLE in chosen else [],
            "state": dict(result["state"]) if FORCED_TABLE in chosen else {},
            "misses": [miss for miss in result["misses"] if miss["grid"] in chosen]}


def characterize_cell(cell, corner, workers, netlist, fixed=None, store=None, tables=None, searches_afresh=False):
    """Every arc and constraint of a flip-flop or latch, as Liberty-ready tables.

    With fixed, the index of each table from a written library, every table is
    filled on that index and nothing is refined or checked between points.
    With searches_afresh as well, only the delay grids take that index, and the
    constraint and pulse width tables, those that the library left out among
    them, start from the kit's index and are refined.
    With a store, each finished table is kept, and a table kept under the same
    key is read back instead of run. With tables, a list of table names, only
    those run and the result holds only what they give; a name that the cell
    lacks fails before any run.
    """
    kind = cell_kind(cell)
    chosen = set(table_outputs(cell)) if tables is None else chosen_tables(cell, tables)
    netlist = str(netlist)
    log, arcs, pins, misses, energies, voids = [], [], {}, [], {}, []
    refine = fixed is None
    refine_searches = refine or searches_afresh

    grids = [(grid, groups) for grid, groups in delay_grids(kind, cell, corner, netlist) if grid.name in chosen]
    for grid, groups in grids:
        if not refine and not _take_grid(grid, fixed, groups[0][:3]):
            raise VoidPoint(f"the fixed grids of {cell} have no {' '.join(groups[0][:3])}")
        with Step(log, f"{grid.name}, grid{' and checks' if refine else ''}") as step:
            step.runs = run_grid(store, workers, grid, refine, voids) or 0

    measured = references.shared_tables(corner)
    if measured is None:
        print(f"  no list of shared references at {corner}, so every point runs its own reference", flush=True)
    shared = (measured or {}).get(cell, set())
    searches = [grid for grid in constraint_tables(kind, cell, corner, netlist, shared) if grid.name in chosen]
    if not refine_searches:
        searches = [grid for grid in searches if _take_grid(grid, fixed, grid.group + (grid.table_name,))]
    if searches:
        with Step(log, f"constraints and pulse widths, grid{' and between points' if refine_searches else ''}") as step:
            step.runs = search_tables(workers, searches, refine_searches, store, voids)

    bench = latch_benches.pin_capacitance if isinstance(kind, Latch) else benches.pin_capacitance
    slews = kit.SLEW_INDEX
    found = {}

    def pin_runs():
        jobs = [(cell, corner, netlist, pin, slew) for pin in kind.inputs for slew in slews]
        found["pins"] = workers.map(bench, jobs)
        return {"results": found["pins"]}, sum(r[1] for r in found["pins"])

    def leakage_runs():
        found["leakage"] = workers.map(power.leakage, [(cell, corner, netlist, number) for number in range(len(states))])
        return {"results": found["leakage"]}, sum(r[1] for r in found["leakage"])

    def forced_runs():
        (levels, runs), = workers.map(benches.both_forced, [(cell, corner, netlist)])
        found["forced"] = levels
        return {"levels": levels, "runs": runs}, runs

    def restore(name, count=None, field="results"):
        def take(state):
            value = state[field]
            if count is not None and len(value) != count:
                raise ValueError(f"{len(value)} results where {count} are due")
            found[name] = value
        return take

    if PIN_TABLE in chosen:
        with Step(log, PIN_TABLE) as step:
            start = {"pins": list(kind.inputs), "slews": list(slews)}
            step.runs = kept_table(store, PIN_TABLE, start, pin_runs,
                                   restore("pins", len(kind.inputs) * len(slews)), voids) or 0
    states = power.leakage_states(kind)
    if LEAKAGE_TABLE in chosen:
        with Step(log, LEAKAGE_TABLE) as step:
            start = {"states": [state.when for state in states]}
            step.runs = kept_table(store, LEAKAGE_TABLE, start, leakage_runs,
                                   restore("leakage", len(states)), voids) or 0
    if FORCED_TABLE in chosen:
        with Step(log, FORCED_TABLE) as step:
            step.runs = kept_table(store, FORCED_TABLE, {}, forced_runs,
                                   restore("forced", field="levels"), voids) or 0

    if voids:
        raise VoidPoint(f"{cell} at {corner} stopped; every other table is kept. " + " | ".join(voids))

    for grid, groups in grids:
        log.append({"table": grid.name, "runs": grid.runs, "reruns": grid.reruns})
        misses += grid.misses
        for pin, related, timing_type, sense in groups:
            # an arc that misses between points stays out of the library, as does one the fixed grids left out
            left_out = [miss for miss in grid.misses if miss["table"].startswith(f"{pin}/")]
            for miss in left_out:
                miss["pending"] = pending.left_out_arc_key(cell, corner, pin, related, timing_type)
            if left_out:
                continue
            if not refine and not any(key[:3] == (pin, related, timing_type) for key in fixed):
                continue
            arcs.append({"pin": pin, "related_pin": related, "timing_type": timing_type, "timing_sense": sense,
                         "tables": _grid_tables(grid, pin)})
            energies.setdefault((pin, related), {}).update(_grid_tables(grid, pin, energy=True))

    groups = {}
    for grid in searches:
        log.append({"table": grid.name, "runs": grid.runs, "reruns": grid.reruns,
                    "widest_interval_ps": round(grid.widest * 1e12, 3)})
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
    for (pin, related, timing_type), by_name in groups.items():
        arcs.append({"pin": pin, "related_pin": related, "timing_type": timing_type, "tables": by_name})

    results = found.get("pins")
    for number, pin in enumerate(kind.inputs if PIN_TABLE in chosen else ()):
        edges = [r[0] for r in results[number * len(slews):(number + 1) * len(slews)]]
        caps = edges[slews.index(benches.PIN_CAP_SLEW)]
        pins[pin] = {"rise_capacitance": caps["rise"] * PF, "fall_capacitance": caps["fall"] * PF}
        energies[(pin, None)] = {f"{edge}_power": table(slews, None, [e[f"{edge}_power"] for e in edges], PJ)
                                 for edge in ("rise", "fall")}
    internal = [{"pin": pin, "related_pin": related, "tables": energy} for (pin, related), energy in energies.items()]
    # an input's energy holds in the state that its bench swings it in, and says so
    swinging = latch_benches if isinstance(kind, Latch) else benches
    for group in internal:
        if group["related_pin"] is None:
            group["when"] = power.when(kind, *swinging.passive_state(kind, group["pin"]), leave_out=group["pin"])

    leakage = [{"when": state.when, "value": watts * PW}
               for state, (watts, _) in zip(states, found.get("leakage", []))]
    state = {}
    if "forced" in found:
        state = {"clear_preset_var1": found["forced"]["Q"], "clear_preset_var2": found["forced"]["Q_N"]}
    made = [] if store is None else [{**entry, "kept": True} for entry in store.taken] + store.made

    return {"cell": cell, "corner": corner, "pins": pins, "arcs": arcs, "internal_power": internal,
            "leakage": leakage, "state": state, "steps": log, "tables": made, "misses": misses}
