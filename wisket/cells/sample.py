"""The CI sample, a fixed part of one flip-flop that every CI run characterises afresh."""

from . import characterize

SAMPLE_CELL = "sg13g2_dfrbp_1"
SAMPLE_TABLES = (
    "outputs from CLK",
    "setup rise of D",
    "pulse width of CLK low",
    characterize.PIN_TABLE,
    characterize.LEAKAGE_TABLE,
)


def cut(result):
    """The sample's part of a result of the sample cell, from a sample run or a full one alike."""
    if result["cell"] != SAMPLE_CELL:
        raise ValueError(f"the CI sample is of {SAMPLE_CELL}, not {result['cell']}")
    return characterize.cut_result(result, list(SAMPLE_TABLES))
