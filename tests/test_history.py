"""A trial gives the same delays, slews and outcome whatever its session ran before (design review P6).

Run as a script, the module runs trials of its list by number in this
process's session, or each in a fresh one, and prints what they gave as JSON.
"""

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from wisket.cells import benches, constraints, latch_benches
from wisket.spice import pool
from wisket.cells.kinds import cell_kind
from wisket.spice.decks import VoidPoint
from wisket.spice.stimulus import ramp_time

from conftest import NETLISTS, REPO, code_with

VDD = 1.2
TOLERANCE = 0.1e-12
OUTCOMES = ("ran", "pass", "fail", "void")
FLOP, SCAN, LATCH = "sg13g2_dfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1"
DELAY_BENCHES = {"clock_arcs": benches.clock_arcs, "clear_arc": benches.clear_arc,
                 "gate_arcs": latch_benches.gate_arcs}


class Trial(NamedTuple):
    bench: str
    cell: str
    arguments: tuple
    # the outcome that the trial was placed for, None where it was not chosen
    expected: str = None

    @property
    def name(self):
        return f"{self.bench} of {self.cell} at {self.arguments}"


def arcs(bench, cell, *arguments):
    return Trial(bench, cell, arguments, "ran")


def constrained(cell, check, edge, pin, state, slew_pin, slew_clock, x, expected):
    return Trial("constraint", cell, (check, edge, pin, state, slew_pin, slew_clock, x), expected)


def pulse(cell, pin, level, slew, side, width, expected=None):
    return Trial("pulse", cell, (pin, level, slew, side, width), expected)


# Widths of the RESET_B low pulse width searches of sg13g2_sdfbbp_1 with CLK
# high, in the order they ran, recorded once by wrapping constraints.pulse_trial
# around constraints.pulse_width at each slew in turn, each search given the
# edge of the one before as its guess, as SearchLine.fill does. The code before
# the fix gave the same widths and stopped the 1.263 ns search at its second
# trial, the one that voided the full run, so the list ends there. Each search
# starts with its long end, the ramp plus 2 ns.
REPLAYED = {
    0.0186: [2.031e-09, 0.0, 1.0155e-09, 5.0775e-10, 2.53875e-10, 1.269375e-10, 1.9040625e-10, 1.58671875e-10,
             1.428046875e-10, 1.3487109375e-10, 1.38837890625e-10, 1.408212890625e-10, 1.3982958984375e-10,
             1.39333740234375e-10],
    0.51636: [2.8606000000000002e-09, 1.4782958984375e-10, 1.7982958984375e-10, 2.4382958984375e-10,
              3.7182958984374996e-10, 3.0782958984374997e-10, 3.3982958984374996e-10, 3.5582958984374996e-10,
              3.4782958984375e-10, 3.5182958984375e-10, 3.4982958984375e-10, 3.4882958984375e-10,
              3.4932958984375e-10],
    1.263: [4.104999999999999e-09, 3.5732958984375e-10],
}
# the trial that voided the full run of sg13g2_sdfbbp_1
VOIDED = pulse(SCAN, "RESET_B", "low", 1.263, 1, 0.35732958984375e-9, "fail")
# Every trial runs with no latest delay, as a search's reference run does. The
# waves and the delay do not depend on it, only whether a late capture passes.
REPLAY = [pulse(SCAN, "RESET_B", "low", slew, 1, width) for slew, widths in REPLAYED.items() for width in widths]
REPLAY[-1] = VOIDED

# The short end of the setup bracket at the constraint bench's slowest point, which
# voided the bench once every number went to ngspice in full with a round step cap
SLOW_SHORT_END = Trial("constraint", FLOP, ("setup", "rise", "D", {}, 2.0926, 2.3,
                                            -constraints.constraint_span(ramp_time(2.0926), ramp_time(2.3))), "fail")

# Constraint and pulse trials sit 5 ps to either side of the edge of a search
# with no latest delay, so each pair passes on one side and fails on the other.
TRIALS = [
    arcs("clock_arcs", FLOP, 0.0186, 0.001),
    constrained(FLOP, "setup", "rise", "D", {}, 0.0186, 0.0186, 119e-12, "pass"),
    arcs("clock_arcs", SCAN, 0.51636, 0.001),
    constrained(SCAN, "setup", "rise", "SCE", {"D": 0, "SCD": 1}, 0.0186, 0.0186, 129e-12, "fail"),
    pulse(FLOP, "CLK", "high", 0.0186, 0, 105e-12, "pass"),
    constrained(FLOP, "hold", "fall", "D", {}, 0.51636, 0.0186, -277e-12, "fail"),
    arcs("gate_arcs", LATCH, 0.51636, 0.001),
    constrained(FLOP, "recovery", "rise", "RESET_B", {}, 0.0966, 0.51636, 87e-12, "pass"),
    *REPLAY,
    arcs("clear_arc", FLOP, 0.0966, 0.0234, 1, 0),
    constrained(FLOP, "setup", "rise", "D", {}, 0.0186, 0.0186, 109e-12, "fail"),
    constrained(FLOP, "hold", "fall", "D", {}, 0.51636, 0.0186, -266e-12, "pass"),
    arcs("clock_arcs", FLOP, 1.263, 0.0234),
    constrained(SCAN, "setup", "rise", "SCE", {"D": 0, "SCD": 1}, 0.0186, 0.0186, 139e-12, "pass"),
    constrained(SCAN, "removal", "rise", "SET_B", {}, 0.0186, 0.0966, 71e-12, "fail"),
    pulse(SCAN, "CLK", "low", 0.51636, 0, 275e-12, "fail"),
    constrained(FLOP, "recovery", "rise", "RESET_B", {}, 0.0966, 0.51636, 77e-12, "fail"),
    pulse(FLOP, "RESET_B", "low", 0.0966, 0, 135e-12, "pass"),
    constrained(SCAN, "removal", "rise", "SET_B", {}, 0.0186, 0.0966, 81e-12, "pass"),
    arcs("clock_arcs", SCAN, 0.0186, 0.0234, 1),
    SLOW_SHORT_END,
]


def run_trial(trial):
    """What one trial gives: its outcome, and its delays and slews in seconds."""
    netlist = str(NETLISTS[trial.cell])
    kind = cell_kind(trial.cell)
    try:
        if trial.bench in DELAY_BENCHES:
            entries, _ = DELAY_BENCHES[trial.bench](trial.cell, "tt", netlist, *trial.arguments)
            return {"outcome": "ran",
                    "values": {name: value for name, value in entries.items() if not name.endswith("_power")}}
        if trial.bench == "constraint":
            check, edge, pin, state, slew_pin, slew_clock, x = trial.arguments
            passed, delay, _ = constraints.constraint_trial(kind, trial.cell, "tt", netlist, check, edge, x,
                                                            ramp_time(slew_pin), ramp_time(slew_clock), VDD, pin,
                                                            state, None)
        elif trial.bench == "pulse":
            pin, level, slew, side, width = trial.arguments
            passed, delay, _ = constraints.pulse_trial(kind, trial.cell, "tt", netlist, pin, level, width,
                                                       ramp_time(slew), side, VDD, None)
        else:
            raise ValueError(f"no bench {trial.bench}")
    except VoidPoint as error:
        return {"outcome": "void", "message": str(error)}
    return {"outcome": "pass" if passed else "fail", "values": {"delay": delay}}


def run_trials(trials):
    """Trials in order in this worker's session."""
    return {trial.name: run_trial(trial) for trial in trials}


def _garbled(result):
    if not isinstance(result, dict) or result.get("outcome") not in OUTCOMES:
        return f"no outcome in {result!r}"
    if result["outcome"] == "void":
        return None
    values = result.get("values")
    if not isinstance(values, dict) or not values:
        return f"no values in {result!r}"
    for key, value in values.items():
        if value is None and key == "delay":
            continue
        if not isinstance(value, float) or not math.isfinite(value):
            return f"{key} is {value!r}"
    return None


def disagreements(names, first, second, tolerance=TOLERANCE):
    """Each way in which two runs of the named trials differ; an empty list means that they agree.

    A trial missing from either side, one that neither side should hold, and
    a result without an outcome or with a value that is not a number count too.
    """
    lines = [f"{name}: not in the list" for name in sorted(set(first) | set(second)) if name not in names]
    for name in names:
        if name not in first or name not in second:
            lines.append(f"{name}: missing from the {'first' if name not in first else 'second'} run")
            continue
        a, b = first[name], second[name]
        garbled = _garbled(a) or _garbled(b)
        if garbled:
            lines.append(f"{name}: {garbled}")
            continue
        if a["outcome"] != b["outcome"]:
            lines.append(f"{name}: {a['outcome']} against {b['outcome']}")
            continue
        if a["outcome"] == "void":
            continue
        if set(a["values"]) != set(b["values"]):
            lines.append(f"{name}: {sorted(a['values'])} against {sorted(b['values'])}")
            continue
        for key, x in a["values"].items():
            y = b["values"][key]
            if x is None or y is None:
                if x is not y:
                    lines.append(f"{name}: {key} {x!r} against {y!r}")
            elif abs(x - y) > tolerance:
                lines.append(f"{name}: {key} {x!r} against {y!r}, {abs(x - y) * 1e12:.3g} ps apart")
    return lines


def run_apart(package_root, folder, trials, fresh=False):
    """Trials in a process of their own that imports wisket from package_root, in one session or each in a fresh one."""
    indices = [str(TRIALS.index(trial)) for trial in trials]
    command = [sys.executable, __file__, str(folder), *(["--fresh"] if fresh else []), *indices]
    done = subprocess.run(command, env=dict(os.environ, PYTHONPATH=str(package_root)), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-3000:]
    report = json.loads(done.stdout.splitlines()[-1])
    assert Path(report["package"]) == Path(package_root).resolve() / "wisket" / "__init__.py"
    return report["results"]


def where():
    return os.getpid(), os.getcwd()


def run_trials_where(trials):
    return where(), run_trials(trials)


# Comparison
def ran(**values):
    return {"outcome": "ran", "values": values}


def searched(outcome, delay):
    return {"outcome": outcome, "values": {"delay": delay}}


VOID = {"outcome": "void", "message": "timestep too small"}


def test_values_just_inside_the_limit_agree_and_just_past_it_do_not():
    base = ran(**{"Q/cell_rise": 200e-12, "Q/rise_transition": 30e-12})
    for key in base["values"]:
        inside = ran(**{**base["values"], key: base["values"][key] + 0.099e-12})
        past = ran(**{**base["values"], key: base["values"][key] + 0.101e-12})
        below = ran(**{**base["values"], key: base["values"][key] - 0.101e-12})
        for first, second in ((base, inside), (inside, base)):
            assert disagreements(["a"], {"a": first}, {"a": second}) == []
        for other in (past, below):
            for first, second in ((base, other), (other, base)):
                assert len(disagreements(["a"], {"a": first}, {"a": second})) == 1
    assert disagreements(["a"], {"a": searched("pass", 180e-12)}, {"a": searched("pass", 180.099e-12)}) == []
    assert len(disagreements(["a"], {"a": searched("pass", 180e-12)}, {"a": searched("pass", 180.101e-12)})) == 1


def test_outcomes_that_differ_disagree_in_either_order():
    pairs = [(searched("pass", 180e-12), searched("fail", 180e-12)), (VOID, searched("pass", 180e-12)),
             (VOID, searched("fail", None)), (VOID, ran(**{"Q/cell_rise": 200e-12})),
             (searched("fail", None), searched("fail", 190e-12))]
    for one, other in pairs:
        for first, second in ((one, other), (other, one)):
            assert len(disagreements(["a"], {"a": first}, {"a": second})) == 1
    assert disagreements(["a", "b"], {"a": VOID, "b": searched("fail", None)},
                         {"a": VOID, "b": searched("fail", None)}) == []


def test_a_missing_or_garbled_trial_disagrees():
    good = searched("pass", 180e-12)
    assert disagreements(["a", "b"], {"a": good, "b": good}, {"a": good}) == ["b: missing from the second run"]
    assert disagreements(["a", "b"], {"a": good}, {"a": good, "b": good}) == ["b: missing from the first run"]
    assert disagreements(["a"], {}, {}) == ["a: missing from the first run"]
    assert disagreements(["a"], {"a": good, "c": good}, {"a": good}) == ["c: not in the list"]
    garbled = [{"outcome": "maybe", "values": {"delay": 1e-10}}, {"values": {"delay": 1e-10}}, None,
               searched("pass", math.nan), searched("pass", "1e-10"), ran(), {"outcome": "ran"},
               ran(**{"Q/cell_rise": None})]
    for bad in garbled:
        # garbled alike on both sides still fails
        for first, second in ((good, bad), (bad, good), (bad, bad)):
            assert len(disagreements(["a"], {"a": first}, {"a": second})) == 1
    other_keys = ran(**{"Q/cell_rise": 200e-12, "Q/cell_fall": 210e-12})
    assert len(disagreements(["a"], {"a": ran(**{"Q/cell_rise": 200e-12})}, {"a": other_keys})) == 1


def test_the_list_mixes_benches_cells_and_slews():
    names = [trial.name for trial in TRIALS]
    assert len(set(names)) == len(names) >= 20
    assert {trial.bench for trial in TRIALS} == {"clock_arcs", "clear_arc", "gate_arcs", "constraint", "pulse"}
    assert {trial.cell for trial in TRIALS} == {FLOP, SCAN, LATCH}
    assert [TRIALS.index(trial) for trial in REPLAY] == list(range(TRIALS.index(REPLAY[0]), TRIALS.index(VOIDED) + 1))
    for bench in ("constraint", "pulse"):
        assert {trial.expected for trial in TRIALS if trial.bench == bench} >= {"pass", "fail"}


# Sessions
def test_a_fresh_pool_runs_each_job_in_a_process_and_folder_of_its_own(tmp_path):
    with pool.Pool(tmp_path / "fresh", count=1, fresh=True) as workers:
        fresh = workers.map(where, [(), ()])
    with pool.Pool(tmp_path / "kept", count=1) as workers:
        kept = workers.map(where, [(), ()])
    assert fresh[0][0] != fresh[1][0] and fresh[0][1] != fresh[1][1]
    assert all(Path(folder).parent.parent == tmp_path / "fresh" for _, folder in fresh)
    assert kept[0] == kept[1]


def test_the_voided_trial_voids_on_the_code_before_the_fix_and_runs_through_on_ours(tmp_path):
    """Review P6: a stop rounded to 9 digits left ngspice a last step of 1.6e-19 s that it could not take."""
    before = code_with(tmp_path / "before", "stop_rounded.patch")
    alone = run_apart(before, tmp_path / "before_alone", [VOIDED])[VOIDED.name]
    assert alone["outcome"] == "void" and "Timestep too small" in alone["message"]
    replayed = run_apart(before, tmp_path / "before_replay", REPLAY)
    outcomes = [replayed[trial.name]["outcome"] for trial in REPLAY]
    assert "void" not in outcomes[:-1] and outcomes[-1] == "void"
    assert "Timestep too small" in replayed[VOIDED.name]["message"]
    fixed = run_apart(REPO, tmp_path / "fixed_alone", [VOIDED])[VOIDED.name]
    # Q does not clear at this width, a failed trial and no void
    assert fixed == {"outcome": "fail", "values": {"delay": None}}


def test_full_precision_alone_voids_and_the_cap_off_the_round_step_does_not(tmp_path):
    """Review P6: with every number in full and a round cap, a quiet run's last point lands a sliver short of the stop."""
    without = code_with(tmp_path / "without", "round_cap.patch")
    found = run_apart(without, tmp_path / "without_run", [SLOW_SHORT_END])[SLOW_SHORT_END.name]
    assert found["outcome"] == "void" and "Timestep too small" in found["message"]
    fixed = run_apart(REPO, tmp_path / "fixed_run", [SLOW_SHORT_END])[SLOW_SHORT_END.name]
    assert fixed == {"outcome": "fail", "values": {"delay": None}}


def test_every_trial_gives_the_same_in_one_session_and_each_in_a_fresh_one(tmp_path):
    """Review P6: the list in one session in order, against each trial in a process and run folder of its own."""
    root = tmp_path / "run"
    with pool.Pool(root, count=2, fresh=True) as workers:
        found = workers.map(run_trials_where, [(TRIALS,)] + [([trial],) for trial in TRIALS])
    # every job in a process and run folder of its own
    assert len({place for place, _ in found}) == len(TRIALS) + 1
    one, fresh = found[0][1], {}
    for _, part in found[1:]:
        fresh.update(part)
    names = [trial.name for trial in TRIALS]
    assert disagreements(names, one, fresh) == []
    assert [name for name in names if one[name]["outcome"] == "void"] == []
    assert {trial.name: one[trial.name]["outcome"] for trial in TRIALS if trial.expected} == \
        {trial.name: trial.expected for trial in TRIALS if trial.expected}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--fresh", action="store_true", help="each trial in a process and session of its own")
    parser.add_argument("trials", nargs="+", type=int, help="numbers in the list")
    options = parser.parse_args(arguments)
    trials = [TRIALS[number] for number in options.trials]
    if options.fresh:
        results = {}
        with pool.Pool(options.folder, count=2, fresh=True) as workers:
            for part in workers.map(run_trials, [([trial],) for trial in trials]):
                results.update(part)
    else:
        pool.local_session(Path(options.folder) / "w00")
        results = run_trials(trials)
    import wisket
    print(json.dumps({"package": wisket.__file__, "results": results}))


if __name__ == "__main__":
    main(sys.argv[1:])
