import numpy as np
import pytest

from wisket import benches, measure
from wisket.decks import Run, VoidPoint

from conftest import NETLIST

CELL = "sg13g2_dfrbp_1"
VDD = 1.2


def flat_run(level, stop=4e-9):
    time = np.linspace(0.0, stop, 401)
    run = Run(CELL, "tt", "none", {}, {}, stop, 1e-12, bench="synthetic")
    run.time, run.vectors = time, {"v(q)": np.full_like(time, level)}
    return run


def test_clock_to_output_against_the_clock_edge(spice):
    results, runs = benches.clock_arcs(CELL, "tt", str(NETLIST), 0.0186, 0.001)
    assert runs == 1
    # both outputs switch into 1 fF in roughly 0.16 to 0.2 ns; a swapped edge or lost factor would show
    for output in ("Q", "Q_N"):
        for edge in ("rise", "fall"):
            delay, slew = results[f"{output}/cell_{edge}"], results[f"{output}/{edge}_transition"]
            assert 0.1e-9 < delay < 0.25e-9
            assert 10e-12 < slew < 40e-12


def test_a_held_level_just_inside_and_just_past_the_band():
    benches.require_level(flat_run(VDD * 0.901), VDD, "Q", VDD, 1e-9)
    run = flat_run(VDD * 0.899)
    with pytest.raises(VoidPoint, match="holds"):
        benches.require_level(run, VDD, "Q", VDD, 1e-9)
    with pytest.raises(measure.MeasureError):
        benches.require_level(run, VDD, "Q", VDD, 5e-9)


def test_capacitance_from_charge_by_edge_and_sign():
    # 2.4 fC over 1.2 V is 2 fF; the source gives it out on a rise and takes it back on a fall
    assert benches.capacitance_from_charge(-2.4e-15, "rise", VDD) == pytest.approx(2e-15, rel=1e-12, abs=0)
    assert benches.capacitance_from_charge(2.4e-15, "fall", VDD) == pytest.approx(2e-15, rel=1e-12, abs=0)
    for charge, edge in ((2.4e-15, "rise"), (-2.4e-15, "fall"), (0.0, "rise")):
        with pytest.raises(ValueError):
            benches.capacitance_from_charge(charge, edge, VDD)
