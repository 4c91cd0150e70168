import csv
import json
from pathlib import Path

import numpy as np
import pytest

from wisket import cli, kit, liberty, pending
from wisket.cells import trials as study
from wisket.cells.kinds import cell_kind
from wisket.cells.constraints import constraint_run, constraint_span, trial_reach
from wisket.spice.decks import Run, simulate
from wisket.spice.stimulus import ramp_time

from conftest import NETLIST

LIBRARY = Path(__file__).resolve().parents[1] / "lib" / "wisket_tt.lib"
PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"

CELL = "sg13g2_dfrbp_1"
KIND = cell_kind(CELL)


def fake(trial, seconds, points, passed=None, delay=None):
    run = Run(trial.cell, "tt", "none", {}, {}, 1e-9, 5e-12, bench="synthetic")
    run.time = np.linspace(0.0, 1e-9, points)
    return study.record(trial, run, seconds, passed=passed, delay=delay)


def test_median_of_odd_and_even_counts_in_either_order():
    assert study.median([0.3, 0.1, 0.2]) == pytest.approx(0.2)
    assert study.median([0.1, 0.2, 0.3]) == pytest.approx(0.2)
    assert study.median([4.0, 1.0, 3.0, 2.0]) == pytest.approx(2.5)
    assert study.median([1.0, 2.0, 3.0, 4.0]) == pytest.approx(2.5)
    assert study.median([700]) == 700


def test_rows_by_cell_slew_and_kind_in_either_order():
    setup = study.Trial(CELL, 0.0186, "setup", "rise", 170e-12, "pass")
    pulse = study.Trial(CELL, 2.5074, "pulse", "low", 458e-12, "fail")
    scan = study.Trial("sg13g2_sdfbbp_1", 0.0186, "setup", "rise", 165e-12, "pass")
    records = [fake(setup, 0.30, 600), fake(pulse, 1.20, 2400), fake(setup, 0.10, 400),
               fake(scan, 0.9, 2000), fake(pulse, 1.60, 3000), fake(pulse, 1.00, 2600)]
    for order in (records, records[::-1]):
        rows = {(row["cell"], row["slew_ns"], row["kind"]): row for row in study.summary(order)}
        assert set(rows) == {(CELL, 0.0186, "setup of D"), (CELL, 2.5074, "CLK low pulse"),
                             ("sg13g2_sdfbbp_1", 0.0186, "setup of D")}
        first, second = rows[(CELL, 0.0186, "setup of D")], rows[(CELL, 2.5074, "CLK low pulse")]
        assert (first["runs"], first["median_seconds"], first["median_points"]) == (2, pytest.approx(0.2), 500)
        assert first["seconds_per_1000_points"] == pytest.approx((0.5 + 0.25) / 2)
        assert (second["runs"], second["median_seconds"], second["median_points"]) == (3, pytest.approx(1.2), 2600)
    assert [row["kind"] for row in study.summary(records)] == ["setup of D", "CLK low pulse", "setup of D"]


def test_a_trial_counts_as_run_again_only_when_its_record_says_so():
    trial = study.Trial(CELL, 0.0186, "hold", "fall", -26.5e-12, "pass")
    plain, again = study.Record(trial, 0.3, 600), study.Record(trial, 0.5, 900, rerun=True)
    assert not plain.rerun
    assert study.rerun_count([plain, again, fake(trial, 0.3, 600)]) == 1
    assert study.rerun_count([fake(trial, 0.3, 600), again, plain]) == 1
    assert study.rerun_count([plain]) == 0
    assert study.summary([again, plain])[0]["reruns"] == 1


def test_the_list_holds_three_trials_of_each_search_of_both_cells_at_both_slews():
    listed = study.searches()
    assert listed == study.searches()
    assert len(listed) == 2 * 2 * len(study.SEARCHES)
    for search in listed:
        assert [trial.role for trial in search] == ["reference", "pass", "fail"]
        reference, passing, failing = search
        found = study.FOUND_EDGES[(reference.cell, reference.slew, reference.check, reference.edge)] * 1e-12
        assert passing.offset == pytest.approx(found + study.MARGIN, abs=1e-18)
        assert failing.offset == pytest.approx(found - study.MARGIN, abs=1e-18)
    kinds = {trial.kind for trial in study.trials()}
    assert kinds == {"setup of D", "hold of D", "recovery of RESET_B", "removal of RESET_B", "CLK high pulse",
                     "CLK low pulse"}
    assert {trial.slew for trial in study.trials()} == {kit.SLEW_INDEX[0], kit.SLEW_INDEX[-1]}
    with pytest.raises(study.StudyError, match="no edges of nokit_cell"):
        study.searches(["nokit_cell"])


def test_removal_takes_its_reference_at_the_short_end_and_the_rest_at_the_long_end():
    ramp = ramp_time(0.0186)
    span = constraint_span(ramp, ramp)
    assert study.reference_offset("removal", 0.0186) == pytest.approx(-span, abs=0)
    assert study.reference_offset("recovery", 0.0186) == pytest.approx(span, abs=0)
    assert study.reference_offset("pulse", 0.0186) == pytest.approx(ramp + 2e-9, abs=0)


def written_edge(tables, cell, slew, check, edge):
    """The committed library's figure of one fixed edge, in ps, or None where the library lacks its table."""
    if check == "pulse":
        pin, timing_type, table = "CLK", "min_pulse_width", "rise_constraint" if edge == "high" else "fall_constraint"
    else:
        pin, timing_type, table = study.PINS[check], f"{check}_rising", f"{edge}_constraint"
    found = [t for t in tables if (t["pin"], t["timing_type"], t["table"]) == (pin, timing_type, table)]
    if not found:
        return None, pending.left_out_key(cell, "tt", pin, timing_type, table)
    row = found[0]["index_1"].index(slew)
    values = found[0]["values"]
    if found[0].get("index_2") is None:
        return values[row] * 1e3, None
    return values[row][found[0]["index_2"].index(slew)] * 1e3, None


def test_each_fixed_edge_lies_within_the_margin_of_the_committed_library_or_its_table_is_left_out():
    listed = {key for key, _ in pending.read(PENDING)}
    assert len(study.FOUND_EDGES) == 32
    for cell in study.CELLS:
        tables = liberty.read_tables(LIBRARY, cell)
        for (owner, slew, check, edge), value in study.FOUND_EDGES.items():
            if owner != cell:
                continue
            written, key = written_edge(tables, cell, slew, check, edge)
            if written is None:
                assert key in listed, (cell, slew, check, edge)
            else:
                assert abs(value - written) < study.MARGIN * 1e12, (cell, slew, check, edge)


def test_no_runs_and_no_values_fail():
    with pytest.raises(study.StudyError, match="no runs to group"):
        study.summary([])
    with pytest.raises(study.StudyError, match="no values to take a median of"):
        study.median([])


def test_a_run_without_a_time_vector_fails():
    trial = study.Trial(CELL, 0.0186, "setup", "fall", 145e-12, "fail")
    run = Run(CELL, "tt", "none", {}, {}, 1e-9, 5e-12, bench="synthetic")
    with pytest.raises(study.StudyError, match="setup of D falling, fail at 145.00 ps.*no time vector"):
        study.record(trial, run, 0.2)
    run.time = np.array([])
    with pytest.raises(study.StudyError, match="no time vector"):
        study.record(trial, run, 0.2)


def test_a_trial_on_the_wrong_side_of_its_edge_fails():
    reference = study.Trial(CELL, 0.0186, "hold", "rise", 631e-12, "reference")
    passing = study.Trial(CELL, 0.0186, "hold", "rise", -12e-12, "pass")
    failing = study.Trial(CELL, 0.0186, "hold", "rise", -20e-12, "fail")
    records = [fake(reference, 0.3, 600, True, 200e-12), fake(passing, 0.3, 600, True, 219e-12),
               fake(failing, 0.3, 600, False, 225e-12)]
    study.judge(records)
    records[2] = fake(failing, 0.3, 600, True, 215e-12)
    with pytest.raises(study.StudyError, match="hold of D rising, fail at -20.00 ps, slew 0.0186 ns passes"):
        study.judge(records)
    records[2] = fake(failing, 0.3, 600)
    with pytest.raises(study.StudyError, match="gives no outcome"):
        study.judge(records)


def test_a_removal_reference_must_fail_where_every_other_must_pass():
    removal = study.Trial(CELL, 0.0186, "removal", "rise", -631e-12, "reference")
    study.judge([fake(removal, 0.3, 600, False)])
    with pytest.raises(study.StudyError, match="removal of RESET_B rising, reference .* passes"):
        study.judge([fake(removal, 0.3, 600, True)])
    recovery = study.Trial(CELL, 0.0186, "recovery", "rise", 631e-12, "reference")
    with pytest.raises(study.StudyError, match="recovery of RESET_B rising, reference .* fails"):
        study.judge([fake(recovery, 0.3, 600, False)])


def test_the_reported_time_points_are_those_of_a_direct_run_at_the_reach_of_the_reference(spice):
    search = next(s for s in study.searches([CELL]) if (s[0].slew, s[0].check, s[0].edge) == (0.0186, "setup", "rise"))
    found = study.measure({CELL: str(NETLIST)}, search)
    assert [item.trial for item in found] == list(search)
    assert [item.passed for item in found] == [True, True, False]
    ramp = ramp_time(0.0186)
    reference, _, _ = constraint_run(KIND, CELL, "tt", str(NETLIST), "setup", "rise", search[0].offset, ramp, ramp,
                                     1.2)
    simulate(reference, KIND.outputs)
    run, _, _ = constraint_run(KIND, CELL, "tt", str(NETLIST), "setup", "rise", search[2].offset, ramp, ramp, 1.2,
                               reach=trial_reach(reference))
    simulate(run, KIND.outputs)
    assert found[2].points == len(run.time) and found[2].seconds > 0


def test_the_list_written_for_other_code_holds_every_trial_in_order(tmp_path):
    path = study.write_list(tmp_path / "list.json", study.searches(["sg13g2_sdfbbp_1"]))
    written = json.loads(path.read_text())
    assert len(written) == 16 and all(len(search) == 3 for search in written)
    first = written[0][0]
    assert first == {"cell": "sg13g2_sdfbbp_1", "slew": 0.0186, "check": "setup", "edge": "rise",
                     "offset": study.reference_offset("setup", 0.0186), "role": "reference", "pin": "D"}


def test_the_csv_matches_the_rows(tmp_path):
    trial = study.Trial(CELL, 2.5074, "pulse", "high", 611e-12, "pass")
    rows = study.summary([fake(trial, 1.5, 3000), fake(trial, 1.3, 2900)])
    path = study.write_csv(tmp_path / "report" / "trials.csv", rows)
    with open(path, newline="") as handle:
        written = list(csv.DictReader(handle))
    assert written == [{"cell": CELL, "slew_ns": "2.5074", "kind": "CLK high pulse", "runs": "2", "reruns": "0",
                        "median_seconds": "1.4000", "median_points": "2950", "seconds_per_1000_points": "0.4741"}]


def test_the_command_fails_before_any_run_without_the_netlist(tmp_path, capsys):
    assert cli.main(["study", "trials", "--build", str(tmp_path / "build")]) == 1
    assert "trials study failed: " in capsys.readouterr().err
    assert not (tmp_path / "build" / "run_trials").exists()
