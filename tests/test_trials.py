import csv
from pathlib import Path

import numpy as np
import pytest

from wisket import cli, kit, liberty
from wisket.cells import trials as study
from wisket.cells.kinds import cell_kind
from wisket.cells.constraints import constraint_run
from wisket.spice.decks import Run, simulate
from wisket.spice.stimulus import ramp_time

from conftest import NETLIST

LIBRARY = Path(__file__).resolve().parents[1] / "lib" / "wisket_tt.lib"

KIND = cell_kind(study.CELL)


def fake(trial, seconds, points, captured=None, delay=None):
    run = Run(study.CELL, "tt", "none", {}, {}, 1e-9, 5e-12, bench="synthetic")
    run.time = np.linspace(0.0, 1e-9, points)
    return study.record(trial, run, seconds, captured=captured, delay=delay)


def test_median_of_odd_and_even_counts_in_either_order():
    assert study.median([0.3, 0.1, 0.2]) == pytest.approx(0.2)
    assert study.median([0.1, 0.2, 0.3]) == pytest.approx(0.2)
    assert study.median([4.0, 1.0, 3.0, 2.0]) == pytest.approx(2.5)
    assert study.median([1.0, 2.0, 3.0, 4.0]) == pytest.approx(2.5)
    assert study.median([700]) == 700


def test_rows_by_slew_and_kind_in_either_order():
    setup = study.Trial(0.0186, "setup", "rise", 170e-12, "pass")
    pulse = study.Trial(2.5074, "pulse", "low", 458e-12, "fail")
    delay = study.Trial(0.0186, "delay", load=0.3)
    records = [fake(setup, 0.30, 600), fake(pulse, 1.20, 2400), fake(setup, 0.10, 400),
               fake(delay, 0.9, 2000), fake(pulse, 1.60, 3000), fake(pulse, 1.00, 2600)]
    for order in (records, records[::-1]):
        rows = {(row["slew_ns"], row["kind"]): row for row in study.summary(order)}
        assert set(rows) == {(0.0186, "setup of D"), (2.5074, "CLK low pulse"), (0.0186, "CLK to Q, 300 fF")}
        first, second = rows[(0.0186, "setup of D")], rows[(2.5074, "CLK low pulse")]
        assert (first["runs"], first["median_seconds"], first["median_points"]) == (2, pytest.approx(0.2), 500)
        assert first["seconds_per_1000_points"] == pytest.approx((0.5 + 0.25) / 2)
        assert (second["runs"], second["median_seconds"], second["median_points"]) == (3, pytest.approx(1.2), 2600)
    assert [row["kind"] for row in study.summary(records)] == ["setup of D", "CLK low pulse", "CLK to Q, 300 fF"]


def test_a_trial_counts_as_run_again_only_when_its_record_says_so():
    trial = study.Trial(0.0186, "hold", "fall", -26.5e-12, "pass")
    plain, again = study.Record(trial, 0.3, 600), study.Record(trial, 0.5, 900, rerun=True)
    assert not plain.rerun
    assert study.rerun_count([plain, again, fake(trial, 0.3, 600)]) == 1
    assert study.rerun_count([fake(trial, 0.3, 600), again, plain]) == 1
    assert study.rerun_count([plain]) == 0


def test_the_list_holds_a_fixed_count_of_each_kind_at_both_slews():
    listed = study.trials()
    assert listed == study.trials()
    kinds = {}
    for trial in listed:
        kinds.setdefault((trial.slew, trial.kind), []).append(trial)
    assert {slew for slew, _ in kinds} == {kit.SLEW_INDEX[0], kit.SLEW_INDEX[-1]}
    counts = {kind: len(group) for (slew, kind), group in kinds.items() if slew == kit.SLEW_INDEX[0]}
    assert counts == {"setup of D": 6, "hold of D": 6, "CLK high pulse": 3, "CLK low pulse": 3,
                      "CLK to Q, 1 fF": 3, "CLK to Q, 300 fF": 3}
    for trial in listed:
        if trial.role == "pass":
            assert trial.offset == pytest.approx(study.FOUND_EDGES[(trial.slew, trial.check, trial.edge)] * 1e-12
                                                 + study.MARGIN)


def written_edge(tables, slew, check, edge):
    """The committed library's figure of one fixed edge, in ps, with pin and clock at the same slew."""
    if check == "pulse":
        pin, timing_type, table = "CLK", "min_pulse_width", "rise_constraint" if edge == "high" else "fall_constraint"
    else:
        pin, timing_type, table = "D", f"{check}_rising", f"{edge}_constraint"
    found = [t for t in tables if (t["pin"], t["timing_type"], t["table"]) == (pin, timing_type, table)]
    assert len(found) == 1, (slew, check, edge)
    row = found[0]["index_1"].index(slew)
    values = found[0]["values"]
    if found[0].get("index_2") is None:
        return values[row] * 1e3
    return values[row][found[0]["index_2"].index(slew)] * 1e3


def test_each_fixed_edge_lies_within_the_margin_of_the_committed_library():
    tables = liberty.read_tables(LIBRARY, study.CELL)
    assert len(study.FOUND_EDGES) == 12
    for (slew, check, edge), value in study.FOUND_EDGES.items():
        assert abs(value - written_edge(tables, slew, check, edge)) < study.MARGIN * 1e12, (slew, check, edge)


def test_no_runs_and_no_values_fail():
    with pytest.raises(study.StudyError, match="no runs to group"):
        study.summary([])
    with pytest.raises(study.StudyError, match="no values to take a median of"):
        study.median([])


def test_a_run_without_a_time_vector_fails():
    trial = study.Trial(0.0186, "setup", "fall", 145e-12, "fail")
    run = Run(study.CELL, "tt", "none", {}, {}, 1e-9, 5e-12, bench="synthetic")
    with pytest.raises(study.StudyError, match="setup of D falling, fail at 145.00 ps.*no time vector"):
        study.record(trial, run, 0.2)
    run.time = np.array([])
    with pytest.raises(study.StudyError, match="no time vector"):
        study.record(trial, run, 0.2)


def test_a_trial_on_the_wrong_side_of_its_edge_fails():
    reference = study.Trial(0.0186, "hold", "rise", 631e-12, "reference")
    passing = study.Trial(0.0186, "hold", "rise", -12e-12, "pass")
    failing = study.Trial(0.0186, "hold", "rise", -20e-12, "fail")
    records = [fake(reference, 0.3, 600, True, 200e-12), fake(passing, 0.3, 600, True, 219e-12),
               fake(failing, 0.3, 600, True, 225e-12)]
    study.judge(records)
    records[2] = fake(failing, 0.3, 600, True, 215e-12)
    with pytest.raises(study.StudyError, match="hold of D rising, fail at -20.00 ps, slew 0.0186 ns passes"):
        study.judge(records)


def test_the_reported_time_points_are_those_of_a_direct_run(spice):
    trial = next(t for t in study.trials() if (t.slew, t.check, t.edge, t.role) == (0.0186, "setup", "rise", "fail"))
    found = study.measure(NETLIST, trial)
    assert found.seconds > 0 and found.captured is not None
    ramp = ramp_time(trial.slew)
    run, _, _ = constraint_run(KIND, study.CELL, "tt", str(NETLIST), "setup", "rise", trial.offset, ramp, ramp, 1.2)
    simulate(run, KIND.outputs)
    assert found.points == len(run.time)


def test_the_csv_matches_the_rows(tmp_path):
    trial = study.Trial(2.5074, "delay", load=0.001)
    rows = study.summary([fake(trial, 1.5, 3000), fake(trial, 1.3, 2900)])
    path = study.write_csv(tmp_path / "report" / "trials.csv", rows)
    with open(path, newline="") as handle:
        written = list(csv.DictReader(handle))
    assert written == [{"slew_ns": "2.5074", "kind": "CLK to Q, 1 fF", "runs": "2", "median_seconds": "1.4000",
                        "median_points": "2950", "seconds_per_1000_points": "0.4741"}]


def test_the_command_fails_before_any_run_without_the_netlist(tmp_path, capsys):
    assert cli.main(["study", "trials", "--build", str(tmp_path / "build")]) == 1
    assert "trials study failed: " in capsys.readouterr().err
    assert not (tmp_path / "build" / "run_trials").exists()
