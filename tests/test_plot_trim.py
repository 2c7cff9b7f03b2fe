import importlib.util
from pathlib import Path

import pytest

from keirow.spice import SimulationError

SPEC = importlib.util.spec_from_file_location("plot_trim", Path(__file__).parent.parent / "scripts" / "plot_trim.py")
PLOT = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(PLOT)

TEXT = """localparam real P_LEVEL7_MV = 600.223;
localparam real P_FLIP_OPEN_MV = 793.049;
localparam real P_FLIP_GOOD_MV = 513.079;
"""


def test_flip_levels_from_the_parameters():
    assert PLOT.flip_levels(TEXT) == {"flip_open_mv": pytest.approx(793.049), "flip_good_mv": pytest.approx(513.079)}


def test_flip_levels_refuse_a_missing_or_garbled_parameter():
    with pytest.raises(SimulationError, match="P_FLIP_GOOD_MV"):
        PLOT.flip_levels(TEXT.replace("P_FLIP_GOOD_MV", "P_FLIP_WEAK_MV"))
    with pytest.raises(SimulationError, match="P_FLIP_OPEN_MV"):
        PLOT.flip_levels(TEXT.replace("793.049", "seven"))
