import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wisket.spice import pool

REPO = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).resolve().parent / "faults"
FIXTURES = Path(__file__).parent / "fixtures"
CASES = Path(__file__).parent / "cases"
NETLIST = FIXTURES / "sg13g2_dfrbp_1.spice"
NETLISTS = {cell: FIXTURES / f"{cell}.spice"
            for cell in ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1")}


@pytest.fixture(scope="session")
def spice(tmp_path_factory):
    """This process's ngspice session; the test keeps its own working folder."""
    here = os.getcwd()
    session = pool.local_session(tmp_path_factory.mktemp("run") / "w00")
    os.chdir(here)
    return session


def code_with(folder, patch):
    """A copy of wisket with one deliberate test bug of tests/faults."""
    shutil.copytree(REPO / "wisket", folder / "wisket", ignore=shutil.ignore_patterns("__pycache__"))
    # patch refuses, rather than fuzzes, a hunk whose lines have moved on
    command = ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(FAULTS / patch)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch} no longer applies: {done.stdout}{done.stderr}"
    return folder


def first_crossing(time, wave, level, rising, after):
    """The first time a wave passes a level after a given time, found apart from measure.crossing."""
    above = wave > level
    for i in np.flatnonzero(time > after):
        if above[i] == rising and above[i - 1] != rising:
            return time[i - 1] + (level - wave[i - 1]) * (time[i] - time[i - 1]) / (wave[i] - wave[i - 1])
    raise AssertionError(f"no crossing of {level} V after {after} s")
