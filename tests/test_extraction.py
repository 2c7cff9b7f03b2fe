from pathlib import Path

import pytest

from keirow.extraction import (ExtractionError, capacitor_value, coupling, group_loads, joined, net_capacitance,
                               net_loads, read_loads, subcircuit)

CASES = Path(__file__).resolve().parent / "cases"

NETLIST = """* array, extracted by Magic
.subckt array RBL0 RBL1 RWL0 VSS
X0 RBL0 RWL0 n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

C0 RBL0 RWL0 1.0e-15
C1 RBL0 VSS 2.0f
c2 RBL1 VSS 4e-15
C3 RWL0 VSS 0.5f
.ends
"""


def test_values_with_and_without_suffix():
    assert capacitor_value("1.0312e-16") == pytest.approx(0.10312e-15)
    assert capacitor_value("2f") == pytest.approx(2e-15)
    assert capacitor_value("3.5fF") == pytest.approx(3.5e-15)
    assert capacitor_value("1p") == pytest.approx(1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3f", "2 f"])
def test_garbled_value_fails(text):
    with pytest.raises(ExtractionError):
        capacitor_value(text)


def test_coupling_counts_on_both_nets():
    totals = net_capacitance(NETLIST)
    assert totals["RBL0"] == pytest.approx(3.0)
    assert totals["RWL0"] == pytest.approx(1.5)
    assert totals["RBL1"] == pytest.approx(4.0)
    assert totals["VSS"] == pytest.approx(6.5)


def test_groups_pick_least_and_greatest_in_either_order():
    assert group_loads({"RBL0": 3.0, "RBL1": 4.0}, ["RBL"])["RBL"] == (3.0, 3.5, 4.0, 2)
    assert group_loads({"RBL0": 4.0, "RBL1": 3.0}, ["RBL"])["RBL"] == (3.0, 3.5, 4.0, 2)


def test_prefix_matches_whole_names_only():
    loads = group_loads({"RBL0": 3.0, "RBLB0": 9.0, "x0_0_rbl": 1.0}, ["RBL", "RBLB"])
    assert loads["RBL"] == (3.0, 3.0, 3.0, 1)
    assert loads["RBLB"] == (9.0, 9.0, 9.0, 1)


def test_missing_group_fails():
    with pytest.raises(ExtractionError):
        group_loads({"RBL0": 3.0}, ["WWL"])


def test_netlist_without_capacitors_fails():
    with pytest.raises(ExtractionError):
        net_capacitance(".subckt array A\n.ends\n")


def test_short_capacitor_line_fails():
    with pytest.raises(ExtractionError):
        net_capacitance("C0 RBL0 1f\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError):
        read_loads(tmp_path / "array.spice", ["RBL"])


# COLUMN LOADS

LIBRARY = """.subckt control CLK VSS
CCLK CLK VSS 30f
.ends control
.subckt array RBL15 WBL15 RWL0 VSS
C0 RBL15 WBL15 0.5f
C1 WBL15 RBL15 0.25f
C2 RBL15 VSS 10f
C3 WBL15 VSS 9f
C4 RWL0 VSS 27f
.ends array
"""


def test_coupling_adds_both_orders():
    assert coupling(LIBRARY, "RBL15", "WBL15") == pytest.approx(0.75)


def test_coupling_without_capacitor_fails():
    with pytest.raises(ExtractionError):
        coupling(LIBRARY, "RBL15", "RWL0")


def test_coupling_of_a_net_with_itself_fails():
    with pytest.raises(ExtractionError):
        coupling(LIBRARY, "RBL15", "rbl15")


def test_net_loads_read_the_array_alone(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LIBRARY)
    loads = net_loads(path, ["RBL15", "wbl15", "RWL0"], [("RBL15", "WBL15")])
    assert loads["RBL15"] == pytest.approx(10.75)
    assert loads["wbl15"] == pytest.approx(9.75)
    assert loads["RWL0"] == pytest.approx(27.0)
    assert loads[("RBL15", "WBL15")] == pytest.approx(0.75)
    with pytest.raises(ExtractionError):
        net_loads(path, ["CLK"])


def test_net_loads_without_array_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt control CLK VSS\nCCLK CLK VSS 30f\n.ends control\n")
    with pytest.raises(ExtractionError):
        net_loads(path, ["CLK"])


def test_net_loads_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError):
        net_loads(tmp_path / "cells.spice", ["RBL15"])


# ONE SUBCIRCUIT

def test_continuation_lines_join_the_line_they_continue():
    assert joined("XA 1 2\n+ w=1\n+ l=2\nXB 3 4\n").splitlines() == ["XA 1 2  w=1  l=2", "XB 3 4"]


def test_subcircuit_runs_to_the_end_of_its_ends_line():
    cell = subcircuit((CASES / "bitcell_continued.spice").read_text(), "bitcell")
    assert cell.splitlines()[0].startswith(".subckt bitcell WWL")
    assert cell.splitlines()[-1] == ".ends bitcell"
    assert "other" not in cell


def test_joined_subcircuit_puts_each_device_on_one_line():
    lines = joined(subcircuit((CASES / "bitcell_continued.spice").read_text(), "bitcell")).splitlines()
    assert [line.split()[0] for line in lines] == [".subckt", "XPUQ", "XPUQB", "XPDQ", "XPDQB", ".ends"]
    assert lines[1].split()[6:] == ["w=0.42", "l=0.15", "ad=0.113", "as=0.113", "pd=1.38", "ps=1.38"]


def test_subcircuit_name_is_matched_whole():
    text = ".subckt control_pass A B\nR1 A B 1k\n.ends control_pass\n.subckt control A\nR2 A 0 1k\n.ends control\n"
    assert subcircuit(text, "control").splitlines() == [".subckt control A", "R2 A 0 1k", ".ends control"]


def test_missing_subcircuit_fails():
    with pytest.raises(ExtractionError, match="no subcircuit readout"):
        subcircuit((CASES / "bitcell_continued.spice").read_text(), "readout")
