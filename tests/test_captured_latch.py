"""A latch hold searched from the state that a real capture leaves, held to the written table."""

import numpy as np

from wisket import kit, liberty
from wisket.cells import search
from wisket.cells.grid import error_ratio, interpolate
from wisket.spice.decks import Run, simulate, voltage
from wisket.spice.stimulus import FAST_SLEW, Wave, ramp_time

from conftest import NETLISTS, REPO

CELL = "sg13g2_dlhq_1"
VDD = 1.2
# off the grid and in the last interval of both axes
SLEW_D, SLEW_GATE = 2.196, 2.196


def captured_hold_trial(x, ramp_d, ramp_gate):
    """D passes a 1 over a stored 0 while the latch is open, long before the close, then falls x after it.

    Passes while Q stays within 10% of VDD of its 1 from the time the
    passed 1 has settled to the stop.
    """
    fast = ramp_time(FAST_SLEW)
    t_pass = 0.3e-9
    t_ready = t_pass + 2.0e-9
    t_close = t_ready + ramp_d + ramp_gate / 2 + 0.8e-9
    gate = Wave(VDD).ramp(t_close, 0.0, ramp_gate)
    data = Wave(0.0).ramp(t_pass, VDD, fast).ramp(t_close + x, 0.0, ramp_d)
    stop = max(t_close + ramp_gate / 2, t_close + x + ramp_d / 2) + 1.2e-9
    run = Run(CELL, "tt", str(NETLISTS[CELL]), {"GATE": gate, "D": data}, {"Q": 1e-15}, stop, 5e-12,
              bench="captured_hold", reach=0.25e-9)
    simulate(run, ("Q",))
    q = voltage(run, "Q")
    assert abs(np.interp(t_ready, run.time, q) - VDD) < 0.05 * VDD, "the passed 1 did not reach Q"
    return bool(np.min(q[run.time >= t_ready]) >= 0.9 * VDD)


def test_the_hold_of_d_falling_holds_for_a_latch_that_has_just_passed_its_1(spice):
    """From the operating point the table was 7.9 ps short here, and at its value Q lost the 1."""
    table = next(t for t in liberty.read_tables(REPO / "lib" / "wisket_tt.lib", CELL)
                 if (t["pin"], t["timing_type"], t["table"]) == ("D", "hold_falling", "fall_constraint"))
    assert table["index_1"][-2] < SLEW_D < table["index_1"][-1]
    assert table["index_2"][-2] < SLEW_GATE < table["index_2"][-1]
    written = interpolate(table["index_1"], table["index_2"], table["values"], SLEW_D, SLEW_GATE) * 1e-9
    ramp_d, ramp_gate = ramp_time(SLEW_D), ramp_time(SLEW_GATE)
    span = ramp_d / 2 + ramp_gate / 2 + 0.6e-9
    found = search.bisect(lambda x: captured_hold_trial(x, ramp_d, ramp_gate), -span, span, 0.5e-12)
    assert found.interval <= 0.5e-12
    assert error_ratio(written, found.value) <= 1.0, (
        f"table {written * 1e12:.2f} ps against {found.value * 1e12:.2f} ps searched from a captured 1")
