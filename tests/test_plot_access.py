import importlib.util
from pathlib import Path

import pytest

from keirow.spice import SimulationError

SPEC = importlib.util.spec_from_file_location("plot_access", Path(__file__).parent.parent / "scripts" / "plot_access.py")
PLOT = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(PLOT)

LINE = "saec_sweep ss: " + ", ".join(f"access_ns_saec{code}={2 + code / 100:g}" for code in range(8))


def test_sweep_line_reads_each_code_in_order():
    shuffled = "saec_sweep ss: " + ", ".join(reversed(LINE.split(": ")[1].split(", ")))
    for text in (LINE, shuffled):
        assert PLOT.sweep_line("# header\n" + text, "ss") == pytest.approx([2 + code / 100 for code in range(8)])


def test_sweep_line_refuses_missing_or_garbled_records():
    with pytest.raises(SimulationError, match="0 lines"):
        PLOT.sweep_line(LINE, "ff")
    with pytest.raises(SimulationError, match="unreadable"):
        PLOT.sweep_line(LINE.replace("=2.03", "=fast"), "ss")
    with pytest.raises(SimulationError, match="lacks codes"):
        PLOT.sweep_line(LINE.rsplit(",", 1)[0], "ss")
