"""Each deliberate test bug of tests/faults fails the test that guards against it (design review F5 to F9, F11 to F19)."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import code_with

TESTS = Path(__file__).resolve().parent

GUARDS = {
    "input_energy_late.patch": "test_benches.py::test_input_energy_takes_the_supply_from_before_the_ramp",
    "clear_rising_as_falling.patch": "test_benches.py::test_clear_arcs_against_the_crossings_of_the_same_run",
    "removal_rail_divided.patch":
        "test_constraints.py::test_a_removal_trial_holds_q_cleared_when_reset_lets_go_late_and_fails_early",
    "latch_store_before_zero.patch":
        "test_pin_capacitance.py::test_latch_pin_capacitance_against_the_small_signal_admittance",
    "header_without_output_rise.patch": "test_liberty.py::test_every_unit_and_threshold_of_the_header_is_the_kits",
    "preset_as_clear.patch": "test_benches.py::test_the_preset_arc_against_a_run_that_asserts_set_b",
    "latch_idle_open.patch":
        "test_latch_benches.py::test_the_d_bench_matches_a_swing_with_the_latch_shut_and_not_one_with_it_open",
    "latch_clear_checked_late.patch":
        "test_latch_benches.py::test_a_clear_arc_whose_q_is_low_when_the_clear_starts_voids",
    "strong_load_doubled.patch": "test_kit.py::test_each_cell_loads_on_the_steps_of_its_kit_tables[sg13g2_dfrbp_2]",
    "stability_smallest_move.patch":
        "test_stability.py::test_the_largest_move_is_picked_in_either_order_and_whichever_its_sign",
    "trial_rerun_by_default.patch": "test_trials.py::test_a_trial_counts_as_run_again_only_when_its_record_says_so",
    "gate_energy_into_closing.patch":
        "test_latch_benches.py::test_the_energy_of_an_opening_edge_ends_before_the_gate_shuts",
    "stalled_output_captures.patch":
        "test_constraints.py::test_an_output_that_crosses_half_and_stalls_off_its_rail_fails_as_a_trial",
    "trial_hold_edge_doubled.patch":
        "test_trials.py::test_each_fixed_edge_lies_within_the_margin_of_the_committed_library_or_its_table_is_left_out",
}


@pytest.mark.parametrize("patch", sorted(GUARDS))
def test_each_fault_fails_its_guard_on_a_copy(tmp_path, patch):
    folder = code_with(tmp_path / "copy", patch)
    env = dict(os.environ, PYTHONPATH=str(folder))
    found = subprocess.run([sys.executable, "-c", "import wisket; print(wisket.__file__)"], cwd=folder, env=env,
                           capture_output=True, text=True)
    assert Path(found.stdout.strip()) == folder / "wisket" / "__init__.py", found.stderr
    # a base folder of its own, since pytest drops old numbered ones and would take this session's
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--basetemp={tmp_path / 'base'}",
               str(TESTS / GUARDS[patch])]
    done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    summary = done.stdout.strip().splitlines()[-1] if done.stdout.strip() else ""
    # status 1 is tests that ran and failed, where collection or usage errors give 2 to 4
    assert done.returncode == 1, done.stdout[-3000:] + done.stderr[-3000:]
    assert re.fullmatch(r"=* ?\d+ failed in .*", summary), summary
