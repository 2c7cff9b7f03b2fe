import pytest

from keirow.spice import SimulationError, load_bench

EXTRACTED = """.subckt array RWL0 RWLR RBLR VDD VSS
C0 RWLR VSS 26.5f
C1 RBLR VSS 23.5f
C2 RWLR RBLR 0.25f
.ends
"""


@pytest.fixture
def sense():
    return load_bench("sense")


def test_replica_wire_is_read_from_the_array(sense, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    assert sense.replica_wire(path) == {"RWLR": pytest.approx(26.75), "RBLR": pytest.approx(23.75)}


def test_schematic_array_gives_no_replica_wire(sense, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt array RWLR RBLR VDD VSS\nX16_6 A RWLR B C RBLR RBLR VDD VSS D VDD replica_cell\n.ends\n")
    with pytest.raises(SimulationError, match="replica loads"):
        sense.replica_wire(path)


def test_replica_section_holds_the_drawn_row_and_column(sense):
    from scripts.array_netlist import COLUMN_DISCHARGING_ROWS, COLUMNS, ROWS
    lines = sense.replica({"RWLR": 39.7, "RBLR": 9.5})
    devices = [line.split() for line in lines if line.startswith("X")]
    read_wordline = [words for words in devices if words[0].startswith("XRW") and words[2] == "RWLR"]
    on_bitline = [words for words in devices if words[0].startswith("XRS") and words[1] == "RBLR"]
    discharging = [words for words in on_bitline if words[2] == "VDD"]
    assert len(read_wordline) == 2 * (COLUMNS + 1) + 2 * ROWS
    assert len(on_bitline) == ROWS
    assert len(discharging) == len(COLUMN_DISCHARGING_ROWS)
    assert "CRWLR RWLR 0 39.700f" in lines
    assert "CRBLR RBLR 0 9.500f" in lines
    assert "XREPLICA RWLEN PCHB SAEC0 SAEC1 SAEC2 SE LCLK RWLR RBLR VDD 0 replica" in lines
