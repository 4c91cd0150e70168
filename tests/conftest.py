import os
from pathlib import Path

import pytest

from wisket import pool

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
