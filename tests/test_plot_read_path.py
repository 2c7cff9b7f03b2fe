import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("plot_read_path",
                                              Path(__file__).parent.parent / "scripts" / "plot_read_path.py")
PLOT = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(PLOT)


def write_run(folder, names):
    time = np.linspace(0.0, 40e-9, 401)
    columns = [time, 1.8 * (np.sin(time * 1e9) > 0)] + [np.full(time.size, 1.8) for _ in names]
    header = " ".join(["time", "v(clk)", *names])
    (folder / "macro.data").write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row)
                                                                 for row in zip(*columns)) + "\n")


def test_picture_is_drawn_from_a_whole_run(tmp_path):
    write_run(tmp_path, [name for name, _, _ in PLOT.TRACES])
    PLOT.main(tmp_path, tmp_path / "read_path.png")
    assert (tmp_path / "read_path.png").stat().st_size > 1000


def test_a_run_without_se_fails(tmp_path):
    write_run(tmp_path, [name for name, _, _ in PLOT.TRACES if name != "v(xkeirow.se)"])
    with pytest.raises(SystemExit, match="lacks v\\(xkeirow.se\\)"):
        PLOT.main(tmp_path, tmp_path / "read_path.png")
