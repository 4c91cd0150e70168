"""Each deliberate test bug of tests/faults fails the test that guards against it (design review F5 to F9)."""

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
