import importlib.util
from pathlib import Path

import numpy as np
import pytest

from keirow.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("plot_marginal",
                                              Path(__file__).parent.parent / "scripts" / "plot_marginal.py")
PLOT = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(PLOT)

VDD = 1.8
TIME = np.linspace(0, 20e-9, 2001)


def table(wordline_high=(12e-9, 15e-9), flips_at=13e-9):
    wordline = np.where((TIME > wordline_high[0]) & (TIME < wordline_high[1]), VDD, 0.0)
    q = np.where(TIME < flips_at, VDD, 0.0)
    return {"time": TIME, "v(wwl)": wordline, "v(xopen.q)": q, "v(xopen.qb)": VDD - q}


def test_decided_finds_the_pulse_and_the_split_before_it_closes():
    rise, fall, closing, end = PLOT.decided(table(), VDD)
    assert rise == pytest.approx(12e-9, abs=2e-11)
    assert fall == pytest.approx(15e-9, abs=2e-11)
    assert closing == pytest.approx(-VDD) and end == pytest.approx(-VDD)


def test_decided_tells_a_cell_that_held():
    _, _, closing, end = PLOT.decided(table(flips_at=30e-9), VDD)
    assert closing == pytest.approx(VDD) and end == pytest.approx(VDD)


def test_decided_refuses_a_pulse_that_never_falls():
    with pytest.raises(MeasureError):
        PLOT.decided(table(wordline_high=(12e-9, 30e-9)), VDD)
