from pathlib import Path

import pytest

from keirow import icarus
from keirow.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SMOKE = Path(__file__).resolve().parent / "cases" / "model_smoke.sv"

CHECKS = ["write_then_read", "same_word_returns_old", "same_word_then_new", "dout_holds",
          "dout_still_holds", "dout_before_access", "dout_after_access", "weak_write_flips_weak_side",
          "weak_write_counted", "te_late_stores_x", "te_in_cycle_stores_x", "stuck_bit_reads_value"]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_smoke")
    output = icarus.simulate(folder, "model_smoke", [ROOT / "model" / "keirow.sv", SMOKE],
                             includes=[ROOT / "model"])
    lines = output.splitlines()
    assert "done" in lines
    checks = {}
    for line in lines:
        words = line.split()
        if words[:1] == ["check"]:
            assert len(words) == 3 and words[1] not in checks
            checks[words[1]] = words[2]
    return checks


def test_every_check_ran(results):
    assert sorted(results) == sorted(CHECKS)


@pytest.mark.parametrize("name", CHECKS)
def test_model_cycle(results, name):
    assert results.get(name) == "pass"


# READ AFTER A WEAK WRITE

def test_read_after_weak_write_reads_unknown(tmp_path):
    case = SMOKE.parent / "model_read_after_weak_write.sv"
    with pytest.raises(SimulationError, match="vvp failed"):
        icarus.simulate(tmp_path, "weak_read", [ROOT / "model" / "keirow.sv", case], includes=[ROOT / "model"])
    lines = (tmp_path / "weak_read_vvp.log").read_text().splitlines()
    assert "done" in lines
    assert "check read_after_weak_write_unknown pass" in lines
    assert "check read_after_idle_cycle pass" in lines
    flagged = [line for line in lines if "in the cycle after a weak write" in line]
    assert len(flagged) == 1 and "word 2" in flagged[0]
