import pytest

from keirow.macro import Cycle, Stimulus, array_is_flat, deck, stored_node
from keirow.spice import SimulationError

SCHEMATIC = """.subckt array RWL0 WWL0 RBL0 RBLB0 WBL0 WBLB0 VDD VSS VGND

* CELLS
X0_0 WWL0 RWL0 WBL0 WBLB0 RBL0 RBLB0 VDD VSS VGND bitcell
.ends array
"""

EXTRACTED = """* array, extracted by Magic
.subckt array RWL0 WWL0 RBL0 RBLB0 WBL0 WBLB0 VDD VSS VGND
X0 VGND RWL0 x0_0_rmb VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1344 ps=1.16 w=0.84 l=0.15
X1 x0_0_qb x0_0_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2022 pd=1.375 as=0.2394 ps=2.25 w=0.84 l=0.15
C0 RBL0 VSS 1.2f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


# ARRAY NETLIST

def test_schematic_array_is_not_flat(tmp_path):
    assert array_is_flat(write(tmp_path, SCHEMATIC)) is False


def test_extracted_array_is_flat(tmp_path):
    assert array_is_flat(write(tmp_path, EXTRACTED)) is True


def test_array_of_another_netlist_is_found(tmp_path):
    text = ".subckt bitcell A B\nX1 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n" + SCHEMATIC
    assert array_is_flat(write(tmp_path, text)) is False


@pytest.mark.parametrize("text", ["", ".subckt decoder A\nX1 A B inv\n.ends\n",
                                  ".subckt array A\n.ends array\n"])
def test_netlist_without_array_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        array_is_flat(write(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        array_is_flat(tmp_path / "none.spice")
    with pytest.raises(SimulationError):
        array_is_flat("")


# STORED WORDS

def test_stored_node_names():
    assert stored_node(6, 15, "q", flat=False) == "xkeirow.xarray.x6_15.q"
    assert stored_node(6, 15, "qb", flat=True) == "xkeirow.xarray.x6_15_qb"


def test_deck_sets_flat_nodes_of_an_extracted_array(tmp_path):
    stimulus = Stimulus([Cycle(read=7)], saec=3, initial={7: 0x0001})
    text = deck(stimulus, 1.8, netlist=write(tmp_path, EXTRACTED))
    assert ".ic v(xkeirow.xarray.x7_0_q)=1.8 v(xkeirow.xarray.x7_0_qb)=0.0" in text
    assert ".ic v(xkeirow.xarray.x7_1_q)=0.0 v(xkeirow.xarray.x7_1_qb)=1.8" in text
    assert "array.spice" not in text


def test_deck_sets_hierarchical_nodes_of_a_schematic_array(tmp_path):
    stimulus = Stimulus([Cycle(read=7)], saec=3, initial={7: 0x8000})
    text = deck(stimulus, 1.5, netlist=write(tmp_path, SCHEMATIC))
    assert ".ic v(xkeirow.xarray.x7_15.q)=1.5 v(xkeirow.xarray.x7_15.qb)=0.0" in text


def test_deck_without_stored_words_needs_no_netlist():
    assert ".ic" not in deck(Stimulus([Cycle()], saec=3), 1.8, netlist="")
