from pathlib import Path

import pytest

from keirow.icarus import simulate
from keirow.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
ECHO = CASES / "icarus_echo.sv"


def test_run_prints_its_plusargs_and_keeps_both_logs(tmp_path):
    output = simulate(tmp_path, "echo", [ECHO], [CASES], ["+code=3"])
    assert "code = 3" in output.splitlines()
    assert "width = 4" in output.splitlines()
    assert (tmp_path / "echo.vvp").is_file()
    assert (tmp_path / "echo_vvp.log").read_text() == output
    assert (tmp_path / "echo_iverilog.log").is_file()


def test_first_include_folder_wins(tmp_path):
    (tmp_path / "icarus_echo.svh").write_text("localparam integer WIDTH = 8;\n")
    assert "width = 8" in simulate(tmp_path, "echo", [ECHO], [tmp_path, CASES]).splitlines()


def test_compile_failure_quotes_the_log(tmp_path):
    with pytest.raises(SimulationError, match="iverilog failed on unfinished with exit 2: .*syntax error"):
        simulate(tmp_path, "unfinished", [CASES / "icarus_unfinished.sv"])
    assert not (tmp_path / "unfinished_vvp.log").exists()


def test_error_message_fails_although_vvp_exits_with_zero(tmp_path):
    with pytest.raises(SimulationError, match="vvp failed on echo with exit 0: .*complaint at code 5"):
        simulate(tmp_path, "echo", [ECHO], [CASES], ["+code=5", "+complain"])


def test_fatal_stop_fails(tmp_path):
    with pytest.raises(SimulationError, match="vvp failed on echo with exit 1: .*stopped at code 6"):
        simulate(tmp_path, "echo", [ECHO], [CASES], ["+code=6", "+stop"])


def test_missing_source_fails_before_compiling(tmp_path):
    with pytest.raises(SimulationError, match="missing .*absent.sv"):
        simulate(tmp_path, "echo", [ECHO, CASES / "absent.sv"], [CASES])
    assert not (tmp_path / "echo_iverilog.log").exists()
