import importlib.util
import re
from pathlib import Path

import klayout.db as db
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


# DRAWN BITCELL

def script(relative, name):
    spec = importlib.util.spec_from_file_location(name, Path(__file__).resolve().parent.parent / relative)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawing():
    """layout/array.py as a module; its name would clash with the standard library's array."""
    return script("layout/array.py", "layout_array")


BITCELL = """.subckt bitcell WWL RWL WBL WBLB RBL RBLB VDD VSS VGND
XPUQ  Q  QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XPUQB QB Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XPDQ  Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPDQB QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XAQ  WBL  WWL Q  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.173 as=0.173 pd=1.82 ps=1.82
XAQB WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.173 as=0.173 pd=1.82 ps=1.82
XRSB RBL  QB RMB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRWB RMB  RWL VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRS  RBLB Q  RM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XRW  RM   RWL VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
.ends bitcell
"""


def sizes_of(tmp_path, text):
    module = drawing()
    return module, module.device_sizes(write(tmp_path, text))


def test_sizes_are_read_in_nm(tmp_path):
    _, sizes = sizes_of(tmp_path, BITCELL)
    assert sizes["XRS"] == (420, 2000)
    assert sizes["XRW"] == (420, 150)
    assert sizes["XPDQ"] == (840, 150)


def test_schematic_sizes_are_drawable(tmp_path):
    module, sizes = sizes_of(tmp_path, BITCELL)
    assert module.check_sizes(sizes) is sizes


@pytest.mark.parametrize("old, new, word", [
    ("XRW  RM   RWL VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
     "XRW  RM   RWL VGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3", "XRW"),
    ("XRS  RBLB Q  RM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2",
     "XRS  RBLB Q  RM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1", "XRS/XRSB"),
    ("XAQB WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.64",
     "XAQB WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.84", "XAQ/XAQB"),
    ("XRWB RMB  RWL VGND VSS sky130_fd_pr__nfet_01v8 w=0.42", "", "XRWB"),
])
def test_sizes_the_drawing_cannot_show_fail(tmp_path, old, new, word):
    assert old in BITCELL
    module, sizes = sizes_of(tmp_path, BITCELL.replace(old, new))
    with pytest.raises(module.SizeError, match=word):
        module.check_sizes(sizes)


@pytest.mark.parametrize("device, width, word", [("XRS", "0.84", "equally wide"), ("XAQ", "1", "access")])
def test_unequal_read_widths_and_a_wide_access_fail(tmp_path, device, width, word):
    text = BITCELL
    for name in (device, device + "B"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        text = text.replace(line, re.sub(r"w=[\d.]+", f"w={width}", line))
    module, sizes = sizes_of(tmp_path, text)
    assert sizes[device][0] == sizes[device + "B"][0] == round(float(width) * 1000)
    with pytest.raises(module.SizeError, match=word):
        module.check_sizes(sizes)


def test_drawn_gates_have_the_schematic_sizes(tmp_path):
    module = drawing()
    layout = module.build(tmp_path / "array.gds")
    cell = layout.cell("bitcell")
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*module.POLY)))
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*module.DIFF)))
    channels = list((poly & diffusion).merged().each())
    assert all(channel.is_box() for channel in channels)
    gates = sorted(tuple(sorted((channel.bbox().width(), channel.bbox().height()))) for channel in channels)
    expected = sorted(tuple(sorted(size)) for size in module.SIZES.values())
    assert gates == expected
    assert gates.count((420, 2000)) == 2


# REPLICA ROW

def generator():
    return script("scripts/array_netlist.py", "array_netlist")


def test_replica_cell_ties_both_storage_gates():
    text = generator().replica_cell(BITCELL)
    lines = text.splitlines()
    assert lines[0] == ".subckt replica_cell WWL RWL WBL WBLB RBL RBLB VDD VSS VGND TIE TIEB"
    devices = {line.split()[0]: line.split() for line in lines[1:-1]}
    assert devices["XRS"][:4] == ["XRS", "RBLB", "TIE", "RM"]
    assert devices["XRSB"][:4] == ["XRSB", "RBL", "TIEB", "RMB"]
    assert devices["XPDQ"][2] == "QB"
    assert len(devices) == 10


def test_replica_cell_needs_both_read_devices():
    module = generator()
    with pytest.raises(module.BitcellError):
        module.replica_cell(BITCELL.replace("XRSB RBL  QB", "XRSX RBL  QB"))


def test_replica_row_keeps_its_stacks_off_the_replica_bitline():
    module = generator()
    cells = [line.split() for line in module.netlist(BITCELL).splitlines() if line.startswith(("X16_", "X17_"))]
    assert len(cells) == 34
    assert all(cell[-3:] == ["VSS", "VSS", "replica_cell"] for cell in cells)
    assert not any("RBLR" in cell for cell in cells)
    assert sum(cell[2] == "RWLR" for cell in cells) == 17


def test_replica_column_discharges_the_replica_bitline():
    module = generator()
    column = [line.split() for line in module.netlist(BITCELL).splitlines()
              if re.match(rf"X\d+_{module.COLUMNS}\s", line)]
    column = [cell for cell in column if int(cell[0][1:].split("_")[0]) < module.ROWS]
    assert len(column) == module.ROWS
    assert all(cell[1:3] == ["VSS", "RWLR"] and cell[5:7] == ["RBLR", "RBLB_COLUMN"] for cell in column)
    assert all(cell[-3] == "VSS" for cell in column)
    discharging = [cell for cell in column if cell[-2] == "VDD"]
    assert len(discharging) == len(module.COLUMN_DISCHARGING_ROWS)
    assert all(cell[-2] == "VSS" for cell in column if cell not in discharging)


def test_drawn_replica_cells_keep_the_bitcell_gates(tmp_path):
    module = drawing()
    layout = module.build(tmp_path / "array.gds")
    channels = {}
    for name in ("bitcell", "replica", "dummy", "column_vdd", "column_vss"):
        cell = layout.cell(name)
        if cell is None:
            continue
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*module.POLY)))
        diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*module.DIFF)))
        channels[name] = sorted(tuple(sorted((box.bbox().width(), box.bbox().height())))
                                for box in (poly & diffusion).merged().each())
    assert all(found == channels["bitcell"] for found in channels.values())


def test_array_has_one_top_cell(tmp_path):
    layout = drawing().build(tmp_path / "array.gds")
    assert [cell.name for cell in layout.top_cells()] == ["array"]


def test_replica_column_has_no_row_wordlines(tmp_path):
    module = drawing()
    layout = module.build(tmp_path / "array.gds")
    top = layout.cell("array")
    metal = db.Region(top.begin_shapes_rec(layout.layer(*module.MET2))).merged()
    left = module.COLUMNS * module.WIDTH + module.COLUMN_GAP
    for row in range(module.ROWS):
        for depth in (module.WWL_RAIL, module.RWL_RAIL):
            y = row * module.HEIGHT + depth if row % 2 else (row + 1) * module.HEIGHT - depth
            rail = next(piece for piece in metal.each() if piece.bbox().contains(db.Point(0, y)))
            assert rail.bbox().right <= left
