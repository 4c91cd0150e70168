import pytest

from wisket import characterize as ch
from wisket.decks import VoidPoint


def test_slowest_side_state_in_either_order():
    fast = {"Q/cell_fall": 200e-12, "Q/fall_transition": 18e-12, "Q_N/cell_rise": 250e-12, "Q_N/rise_transition": 30e-12}
    slow = {"Q/cell_fall": 240e-12, "Q/fall_transition": 16e-12, "Q_N/cell_rise": 210e-12, "Q_N/rise_transition": 33e-12}
    for order in ([fast, slow], [slow, fast]):
        picked = ch.slowest(order)
        # each output takes its own slowest state, with that state's slew
        assert picked == {"Q/cell_fall": 240e-12, "Q/fall_transition": 16e-12,
                          "Q_N/cell_rise": 250e-12, "Q_N/rise_transition": 30e-12}
    with pytest.raises(VoidPoint):
        ch.slowest([])
