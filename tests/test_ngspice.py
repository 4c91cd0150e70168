import ctypes
import math

import numpy as np
import pytest

from wisket.spice import decks
from wisket.cells.kinds import cell_kind
from wisket.spice.decks import Run, VoidPoint, simulate
from wisket.spice.ngspice import SpiceError, exact
from wisket.spice.stimulus import FAST_SLEW, Wave, ramp_time

from conftest import NETLIST

CELL = "sg13g2_dfrbp_1"
OUTPUTS = cell_kind(CELL).outputs


def clock_run(stop=2e-9):
    vdd = 1.2
    fast = ramp_time(FAST_SLEW)
    waves = {
        "CLK": Wave(0.0).ramp(0.6e-9, vdd, fast),
        "D": Wave(vdd),
        "RESET_B": Wave(0.0).ramp(0.1e-9, vdd, fast),
    }
    return Run(CELL, "tt", str(NETLIST), waves, {"Q": 1e-15}, stop, 10e-12, bench="test")


def test_a_clean_run_gives_every_vector(spice):
    simulate(clock_run(), OUTPUTS)
    loads = spice.loads
    run = simulate(clock_run(stop=2.5e-9), OUTPUTS)
    # a second point of the same deck is an alterparam and a reset, not a new load
    assert spice.loads == loads
    assert run.time[-1] == pytest.approx(2.5e-9, rel=1e-9, abs=0)
    assert set(run.vectors) >= {"v(q)", "v(clk)", "i(vclk)"}
    assert run.vectors["v(q)"][-1] == pytest.approx(1.2, abs=0.05)


def test_an_ngspice_error_voids_the_point_and_names_it(spice):
    run = clock_run()
    # a PWL whose corners run backwards in time is refused by ngspice
    run.waves["CLK"].points = [(0.0, 0.0), (0.5e-9, 0.0), (0.4e-9, 1.2)]
    # ngspice only warns, and the warning voids the run
    with pytest.raises(VoidPoint) as caught:
        simulate(run, OUTPUTS)
    text = str(caught.value)
    for word in ("deck cell.sp", "cell sg13g2_dfrbp_1", "corner tt", "@vclk[pwl]=[0 0 5e-10 0 4e-10 1.2]", "non-increasing PWL"):
        assert word in text


def test_the_session_recovers_after_a_void(spice):
    run = simulate(clock_run(), OUTPUTS)
    assert run.vectors["v(q)"][-1] == pytest.approx(1.2, abs=0.05)


def test_a_missing_vector_fails(spice):
    simulate(clock_run(), OUTPUTS)
    with pytest.raises(SpiceError, match="v\\(nowhere\\) is missing"):
        spice.transient(10e-12, 1e-9, 10e-12, ["v(nowhere)"])
    spice.command("destroy all")


def test_a_transient_outside_session_transient_is_refused(spice):
    # the step callback would not know the stop
    simulate(clock_run(), OUTPUTS)
    with pytest.raises(SpiceError, match="runs through Session.transient"):
        spice.command("tran 10p 1n")


def test_an_interrupted_transient_fails(spice):
    simulate(clock_run(), OUTPUTS)
    spice.command("reset")
    spice.command("stop when time > 1n")
    try:
        with pytest.raises(SpiceError, match="interrupted"):
            spice.transient(10e-12, 2e-9, 10e-12, ["v(q)"])
    finally:
        spice.command("delete all")
        spice.command("destroy all")
    run = simulate(clock_run(), OUTPUTS)
    assert run.time[-1] == pytest.approx(2e-9, rel=1e-9, abs=0)


def test_a_transient_that_stops_short_fails(spice, monkeypatch):
    real = type(spice).vector

    def short(self, name):
        wave = real(self, name)
        return wave[: len(wave) // 2]

    monkeypatch.setattr(type(spice), "vector", short)
    with pytest.raises(VoidPoint, match="transient stopped at"):
        simulate(clock_run(), OUTPUTS)
    monkeypatch.undo()
    spice.command("destroy all")


def test_stderr_lines_void_a_run_but_for_the_gmin_notes():
    from wisket.spice.ngspice import _troubles
    notes = ["stderr Note: Starting dynamic gmin stepping", "stderr Note: Dynamic gmin stepping completed"]
    assert _troubles(notes + ["stdout No. of Data Rows : 263"]) == []
    for line in ("stderr Warning : voltage source vclk has non-increasing PWL time points.",
                 "stderr Note: Starting true gmin stepping", "stdout Error: no such vector"):
        assert _troubles(notes + [line]) == [line]


def test_an_error_line_fails_a_command_that_returns_zero(spice):
    # ngspice prints "Error: RHS ... invalid" for this and still returns 0
    with pytest.raises(SpiceError, match="invalid"):
        spice.command("let broken = 1/")
    assert not spice._exited
    assert spice.command("echo still here") == ["stdout still here"]


def test_a_nonzero_return_fails_a_command_that_prints_nothing(spice, monkeypatch):
    # A real nonzero return stops ngspice for good, so a stand-in returns it.
    calls = []

    def refuse(text):
        calls.append(text)
        return 1

    monkeypatch.setattr(spice._lib, "ngSpice_Command", refuse)
    with pytest.raises(SpiceError, match="'echo quiet' failed"):
        spice.command("echo quiet")
    assert calls == [b"echo quiet"]
    monkeypatch.undo()
    assert not spice._exited
    assert spice.command("echo quiet") == ["stdout quiet"]


def test_a_quiet_stretch_steps_at_a_cap_off_the_round_step(spice):
    run = simulate(clock_run(stop=3e-9), OUTPUTS)
    # the second half of the run is quiet, so ngspice steps at the cap there
    quiet = np.diff(run.time[run.time > 1.5e-9])
    assert quiet.max() == pytest.approx(10e-12 * (1 + decks.OFF_GRID), rel=1e-9, abs=0)
    assert decks.step_cap(5e-12) / 5e-12 - 1 == pytest.approx(0.000381966, rel=1e-6)
    with pytest.raises(VoidPoint, match="step cap"):
        decks.step_cap(0.0)


def test_round_spans_stay_off_whole_and_simple_fractions_of_the_cap():
    cap = decks.step_cap(5e-12)
    spans = np.arange(1, 8000 * 5 * 6 + 1) / 6 * 1e-12
    steps = spans / cap
    nearest = min(np.min(np.abs(steps * q - np.round(steps * q)) / q) for q in (1, 2, 3, 4))
    assert nearest * cap > 3e-18 > 4e-19
    # a round cap lands whole steps on round spans
    round_steps = spans / 5e-12
    assert np.min(np.abs(round_steps - np.round(round_steps))) * 5e-12 < 4e-19


def test_windows_need_a_fine_step_no_larger_than_the_largest(spice):
    simulate(clock_run(), OUTPUTS)
    for fine in (None, 0.0, 10.001e-12):
        with pytest.raises(SpiceError, match="a fine step of"):
            spice.transient(10e-12, 1e-9, 10e-12, ["v(q)"], [(0.2e-9, 0.4e-9)], fine)
    time, _ = spice.transient(10e-12, 1e-9, 10e-12, ["v(q)"], [(0.2e-9, 0.4e-9)], 10e-12)
    assert time[-1] == pytest.approx(1e-9, rel=1e-9, abs=0)


def step_after(spice, time, proposed, location, windows=((1e-9, 2e-9),), fine=5e-12, stop=3e-9):
    """The step that the sync callback leaves, called as dctran calls it."""
    delta = ctypes.c_double(proposed)
    saved = spice._windows, spice._fine, spice._stop
    spice._windows, spice._fine, spice._stop = windows, fine, stop
    try:
        assert spice._on_sync(time, ctypes.pointer(delta), 0.0, 0, 0, location, None) == 0
    finally:
        spice._windows, spice._fine, spice._stop = saved
    return delta.value


def test_the_sync_callback_caps_steps_by_window(spice):
    # inside a window the fine step, before it at most one fine step into it, after all windows untouched
    assert step_after(spice, 1.5e-9, 100e-12, 0) == 5e-12
    assert step_after(spice, 0.5e-9, 100e-12, 0) == 100e-12
    assert step_after(spice, 0.95e-9, 100e-12, 0) == pytest.approx(55e-12, rel=1e-9, abs=0)
    assert step_after(spice, 2.5e-9, 100e-12, 0) == 100e-12
    # the end of a window is the first time outside it
    assert step_after(spice, 2e-9 - 1e-15, 100e-12, 0) == 5e-12
    assert step_after(spice, 2e-9, 100e-12, 0) == 100e-12
    # a step shorter than the cap stays as ngspice proposed it
    assert step_after(spice, 1.5e-9, 2e-12, 0) == 2e-12


def test_the_sync_callback_ends_a_step_past_the_stop_just_short_of_it(spice):
    stop = 3e-9
    last = stop - 50 * math.ulp(stop)
    # after a step, one that would pass the stop ends 50 units in the last place short of it
    assert step_after(spice, 2.95e-9, 100e-12, 1) == last - 2.95e-9
    # one that ends just short of that point, or a proposal before the step, is left alone
    short = last - 2.95e-9 - 1e-21
    assert step_after(spice, 2.95e-9, short, 1) == short
    assert step_after(spice, 2.95e-9, 100e-12, 0) == 100e-12


def test_an_alter_of_a_source_the_deck_lacks_fails_and_changes_nothing(spice):
    simulate(clock_run(), OUTPUTS)
    corners = [line for line in spice.command("print @vclk[pwl]")]
    with pytest.raises(SpiceError, match="has no device vnone"):
        spice.alter({"@vclk[pwl]": [0.0, 0.0, 1e-9, 1.2], "@vnone[pwl]": [0.0, 0.0, 1e-9, 1.2]})
    # the refused change left the source that the deck holds as it was
    assert spice.command("print @vclk[pwl]") == corners
    with pytest.raises(SpiceError, match="no list of PWL corners"):
        spice.alter({"@vclk[pwl]": [0.0, 0.0, 1e-9]})
    assert spice.command("print @vclk[pwl]") == corners


def test_a_run_changes_its_sources_and_loads_in_place_with_no_reset(spice, monkeypatch):
    simulate(clock_run(), OUTPUTS)
    sent = []
    command = spice.command
    monkeypatch.setattr(spice, "command", lambda text: sent.append(text) or command(text))
    run = clock_run(stop=2.5e-9)
    run.loads = {"Q": 7e-15}
    simulate(run, OUTPUTS)
    assert not any(text.split()[0] in ("reset", "alterparam") for text in sent)
    assert f"alter clq = {exact(7e-15)}" in sent
    print_out = spice.command("print @clq[capacitance]")
    assert float(print_out[0].split()[-1]) == pytest.approx(7e-15, rel=1e-6, abs=0)
