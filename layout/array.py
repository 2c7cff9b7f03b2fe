import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16
COLUMNS = 16

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)

# RULES
# All lengths are in nm, the database unit
CUT = 170
CUT_TO_GATE = 55
DIFF_SPACE = 270
POLY_SPACE = 210
POLY_TO_DIFF = 80
POLY_CUT_TO_DIFF = 195
POLY_CUT_TO_PDIFF = 240
POLY_PAD_LONG = CUT // 2 + 80
POLY_PAD_SHORT = CUT // 2 + 50
ENDCAP = 130
NWELL_TO_PDIFF = 180
NWELL_TO_NDIFF = 340
VIA_SIZE = 150
PAD_WIDE = 320
PAD_NARROW = 260
TRACK = 230
METAL_SPACE = 140


def device_sizes(path=ROOT / "cells" / "bitcell.spice"):
    """Width and length in nm of each bitcell device, read from the schematic."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(X\w+)\s.*\bw=([\d.]+)\s+l=([\d.]+)", line, re.I)
        if match:
            sizes[match.group(1).upper()] = (round(float(match.group(2)) * 1000),
                                             round(float(match.group(3)) * 1000))
    missing = {"XPUQ", "XPUQB", "XPDQ", "XPDQB", "XAQ", "XAQB", "XRSB", "XRWB", "XRS", "XRW"} - set(sizes)
    if missing:
        sys.exit(f"bitcell.spice has no size for {', '.join(sorted(missing))}")
    return sizes


SIZES = device_sizes()
PULL_UP = SIZES["XPUQ"][0]
PULL_DOWN = SIZES["XPDQ"][0]
ACCESS = SIZES["XAQ"][0]
READ = SIZES["XRSB"][0]
GATE = SIZES["XPUQ"][1]
PAIRS = (("XPUQ", "XPUQB"), ("XPDQ", "XPDQB"), ("XAQ", "XAQB"), ("XRSB", "XRWB", "XRS", "XRW"))
if any(length != GATE for _, length in SIZES.values()) or ACCESS > PULL_DOWN \
        or any(len({SIZES[name] for name in group}) > 1 for group in PAIRS):
    sys.exit("the layout draws one gate length, matched sides and an access no wider than the pull-down")

# COLUMNS OF THE CELL
# x runs from the cell's left wordline contact, shared with the column to the left
READ_LEFT = CUT // 2 + POLY_CUT_TO_DIFF + 15
READ_RIGHT = READ_LEFT + READ
CORE_LEFT = READ_RIGHT + DIFF_SPACE
CORE_RIGHT = CORE_LEFT + PULL_DOWN
ACCESS_RIGHT = CORE_LEFT + ACCESS
WELL_LEFT = CORE_RIGHT + NWELL_TO_NDIFF
UP_LEFT = WELL_LEFT + NWELL_TO_PDIFF
UP_RIGHT = UP_LEFT + PULL_UP
# The gate contacts of Q and QB sit side by side in the gap, their li legs one li space apart
Q_GATE_CUT = UP_RIGHT + POLY_CUT_TO_PDIFF + CUT // 2
QB_GATE_CUT = Q_GATE_CUT + CUT + 170 + 20
Q_JOG = QB_GATE_CUT + POLY_PAD_LONG + POLY_SPACE + GATE // 2 + 10
GAP = (Q_JOG + GATE // 2 + POLY_TO_DIFF) - UP_RIGHT
# The manufacturing grid is 5 nm, so the gap is a multiple of 10 nm and the middle is on grid
GAP = -(-GAP // 10) * 10
MIDDLE = UP_RIGHT + GAP // 2
WIDTH = 2 * MIDDLE

RBL_TRACK = max(PAD_WIDE // 2 + METAL_SPACE + TRACK // 2, READ_LEFT + 40 + CUT // 2)
VGND_PAD = RBL_TRACK + TRACK // 2 + METAL_SPACE + PAD_WIDE // 2
WBL_TRACK = VGND_PAD + PAD_WIDE // 2 + METAL_SPACE + TRACK // 2
VSS_PAD = WBL_TRACK + TRACK // 2 + METAL_SPACE + PAD_WIDE // 2

# ROWS OF THE CELL
# t runs down from the cell's top edge, where the row above shares the VGND contact
RWL_GATE = CUT // 2 + CUT_TO_GATE
# The read wordline contact sits 40 nm below its gate, so that its pad keeps poly spacing
# to the mirrored row's pad across the top edge
RWL_CUT = RWL_GATE + GATE // 2 + 40
QB_GATE = RWL_CUT + POLY_PAD_SHORT + POLY_SPACE + 10
READ_BOTTOM = QB_GATE + GATE + CUT_TO_GATE + CUT + 60
RBL_CUT = QB_GATE + GATE + CUT_TO_GATE + CUT // 2
CORE_TOP = QB_GATE - CUT_TO_GATE - CUT - 60
VSS_CUT = QB_GATE - CUT_TO_GATE - CUT // 2
# The storage contacts sit 0.49 um below the gate line, where the Q gate pad clears the QB gate pad
Q_CUT = QB_GATE + GATE // 2 + 490
WWL_GATE = Q_CUT + CUT // 2 + CUT_TO_GATE
WWL_CUT = WWL_GATE + GATE // 2
HEIGHT = max(WWL_CUT + POLY_PAD_SHORT + POLY_SPACE // 2 + 10, WWL_GATE + GATE + CUT_TO_GATE + CUT // 2 + 5)
VDD_CUT = 215
UP_TOP = 0
UP_BOTTOM = Q_CUT + CUT // 2 + 60
VSS_RAIL = 470
RWL_RAIL = 910
WWL_RAIL = WWL_CUT
RAIL = 260

# ARRAY EDGES
TAP_ROW = 1600
SPINE = 400
VGND_SPINE = 1000 + SPINE // 2
VSS_SPINE = 1600 + SPINE // 2
PORT_END = 2400


class Drawing:
    def __init__(self, layout, cell, height=None):
        self.layout = layout
        self.cell = cell
        self.height = height

    def layer(self, layer):
        return self.layout.layer(*layer)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layer(layer)).insert(db.Box(min(left, right), min(bottom, top),
                                                          max(left, right), max(bottom, top)))

    def cell_box(self, layer, left, right, t_top, t_bottom):
        """A box whose vertical extent is given as depths below the cell's top edge."""
        self.box(layer, left, self.height - t_bottom, right, self.height - t_top)

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(x, y)))


def li_over_cut(draw, x, y, wide_x):
    """Li over a contact, reaching 80 nm past it along one axis."""
    if wide_x:
        draw.box(LI, x - CUT // 2 - 80, y - CUT // 2, x + CUT // 2 + 80, y + CUT // 2)
    else:
        draw.box(LI, x - CUT // 2, y - CUT // 2 - 80, x + CUT // 2, y + CUT // 2 + 80)


def diffusion_cut(draw, x, y, wide_x=False):
    """A contact from diffusion to li, with li running over it along one axis."""
    draw.square(LICON, x, y, CUT)
    li_over_cut(draw, x, y, wide_x)


def poly_cut(draw, x, y, li_wide_x=True):
    """A contact from poly to li, with its pad, li and npc."""
    draw.square(LICON, x, y, CUT)
    draw.box(POLY, x - POLY_PAD_LONG, y - POLY_PAD_SHORT, x + POLY_PAD_LONG, y + POLY_PAD_SHORT)
    draw.box(NPC, x - CUT // 2 - 100, y - CUT // 2 - 100, x + CUT // 2 + 100, y + CUT // 2 + 100)
    li_over_cut(draw, x, y, li_wide_x)


def li_to_met1(draw, x, y, pad=True):
    draw.square(MCON, x, y, CUT)
    if pad:
        draw.box(MET1, x - PAD_WIDE // 2, y - PAD_NARROW // 2, x + PAD_WIDE // 2, y + PAD_NARROW // 2)


def met1_to_met2(draw, x, y):
    draw.square(VIA, x, y, VIA_SIZE)
    draw.box(MET1, x - PAD_WIDE // 2, y - PAD_NARROW // 2, x + PAD_WIDE // 2, y + PAD_NARROW // 2)
    draw.box(MET2, x - PAD_WIDE // 2, y - PAD_NARROW // 2, x + PAD_WIDE // 2, y + PAD_NARROW // 2)


def draw_half(draw, mirror):
    """One side of the cell: a read stack, the access and pull-down, and the pull-up."""
    def x(value):
        return WIDTH - value if mirror else value

    def box(layer, left, right, t_top, t_bottom):
        draw.cell_box(layer, x(left), x(right), t_top, t_bottom)

    def at(value, t):
        return x(value), draw.height - t

    # READ STACK
    # The VGND contact sits on the top edge and is shared with the mirrored row above
    box(DIFF, READ_LEFT, READ_RIGHT, -CUT // 2 - 60, READ_BOTTOM)
    box(POLY, 0, READ_RIGHT + ENDCAP, RWL_GATE, RWL_GATE + GATE)
    diffusion_cut(draw, *at(VGND_PAD, 0))
    li_to_met1(draw, *at(VGND_PAD, 0), pad=False)
    met1_to_met2(draw, *at(VGND_PAD, 0))
    diffusion_cut(draw, *at(RBL_TRACK, RBL_CUT))
    li_to_met1(draw, *at(RBL_TRACK, RBL_CUT), pad=False)
    box(MET1, RBL_TRACK - TRACK // 2, RBL_TRACK + TRACK // 2, 0, draw.height)

    # ACCESS AND PULL-DOWN
    # The write bitline contact sits on the bottom edge and is shared with the mirrored row below
    box(DIFF, CORE_LEFT, CORE_RIGHT, CORE_TOP, Q_CUT - CUT // 2)
    box(DIFF, CORE_LEFT, ACCESS_RIGHT, Q_CUT - CUT // 2, draw.height + CUT // 2 + 60)
    box(POLY, 0, ACCESS_RIGHT + ENDCAP, WWL_GATE, WWL_GATE + GATE)
    diffusion_cut(draw, *at(VSS_PAD, VSS_CUT))
    li_to_met1(draw, *at(VSS_PAD, VSS_CUT), pad=False)
    box(MET1, VSS_PAD - PAD_WIDE // 2, VSS_PAD + PAD_WIDE // 2, VSS_CUT - CUT // 2 - 30, VSS_RAIL + PAD_NARROW // 2)
    met1_to_met2(draw, *at(VSS_PAD, VSS_RAIL))
    wbl_cut = CORE_LEFT + 40 + CUT // 2
    diffusion_cut(draw, *at(wbl_cut, draw.height), wide_x=True)
    box(LI, WBL_TRACK - CUT // 2, wbl_cut, draw.height - CUT // 2, draw.height + CUT // 2)
    li_to_met1(draw, *at(WBL_TRACK, draw.height), pad=False)
    box(MET1, WBL_TRACK - TRACK // 2, WBL_TRACK + TRACK // 2, 0, draw.height)
    storage_cut = ACCESS_RIGHT - 40 - CUT // 2
    diffusion_cut(draw, *at(storage_cut, Q_CUT), wide_x=True)

    # PULL-UP
    box(DIFF, UP_LEFT, UP_RIGHT, UP_TOP, UP_BOTTOM)
    diffusion_cut(draw, *at((UP_LEFT + UP_RIGHT) // 2, VDD_CUT), wide_x=True)
    diffusion_cut(draw, *at((UP_LEFT + UP_RIGHT) // 2, Q_CUT), wide_x=True)

    # STORAGE NODE
    box(LI, storage_cut, UP_RIGHT - PULL_UP // 2, Q_CUT - CUT // 2, Q_CUT + CUT // 2)


def draw_bitcell(layout):
    cell = layout.create_cell("bitcell")
    draw = Drawing(layout, cell, HEIGHT)
    draw_half(draw, mirror=False)
    draw_half(draw, mirror=True)

    def box(layer, left, right, t_top, t_bottom):
        draw.cell_box(layer, left, right, t_top, t_bottom)

    def at(value, t):
        return value, HEIGHT - t

    # CROSS-COUPLING
    # QB's gate line runs into the gap to its contact; Q's line jogs under it to a contact beside Q
    half = GATE // 2
    box(POLY, READ_LEFT - ENDCAP, QB_GATE_CUT, QB_GATE, QB_GATE + GATE)
    poly_cut(draw, *at(QB_GATE_CUT, QB_GATE + half))
    box(POLY, Q_JOG - half, WIDTH - READ_LEFT + ENDCAP, QB_GATE, QB_GATE + GATE)
    box(POLY, Q_JOG - half, Q_JOG + half, QB_GATE, Q_CUT + half)
    box(POLY, Q_GATE_CUT, Q_JOG + half, Q_CUT - half, Q_CUT + half)
    poly_cut(draw, *at(Q_GATE_CUT, Q_CUT), li_wide_x=False)
    box(NPC, Q_GATE_CUT - CUT // 2 - 100, QB_GATE_CUT + CUT // 2 + 100,
        QB_GATE + half - CUT // 2 - 100, Q_CUT + CUT // 2 + 100)
    box(LI, UP_RIGHT - PULL_UP // 2, Q_GATE_CUT + CUT // 2, Q_CUT - CUT // 2, Q_CUT + CUT // 2)
    storage_cut = WIDTH - (ACCESS_RIGHT - 40 - CUT // 2)
    box(LI, QB_GATE_CUT - CUT // 2, storage_cut, Q_CUT - CUT // 2, Q_CUT + CUT // 2)
    box(LI, QB_GATE_CUT - CUT // 2, QB_GATE_CUT + CUT // 2, QB_GATE + half, Q_CUT + CUT // 2)

    # SUPPLY
    up = (UP_LEFT + UP_RIGHT) // 2
    box(LI, up, WIDTH - up, VDD_CUT - CUT // 2, VDD_CUT + CUT // 2)
    li_to_met1(draw, *at(MIDDLE, VDD_CUT), pad=False)
    box(MET1, MIDDLE - TRACK // 2, MIDDLE + TRACK // 2, 0, HEIGHT)
    box(MET2, 0, WIDTH, -RAIL // 2, RAIL // 2)
    box(MET2, 0, WIDTH, VSS_RAIL - RAIL // 2, VSS_RAIL + RAIL // 2)
    box(MET2, 0, WIDTH, RWL_RAIL - RAIL // 2, RWL_RAIL + RAIL // 2)
    box(MET2, 0, WIDTH, WWL_RAIL - RAIL // 2, WWL_RAIL + RAIL // 2)

    # WELL AND IMPLANTS
    box(NWELL, WELL_LEFT, WIDTH - WELL_LEFT, 0, HEIGHT)
    box(PSDM, WELL_LEFT, WIDTH - WELL_LEFT, 0, HEIGHT)
    box(NSDM, 0, WELL_LEFT, 0, HEIGHT)
    box(NSDM, WIDTH - WELL_LEFT, WIDTH, 0, HEIGHT)
    return cell


def draw_wordline_contact(layout):
    """The read and write wordline contacts on the edge between two columns, shared by both."""
    cell = layout.create_cell("wordline_contact")
    draw = Drawing(layout, cell, HEIGHT)

    def at(t):
        return 0, HEIGHT - t

    poly_cut(draw, *at(RWL_CUT))
    draw.cell_box(NPC, -CUT // 2 - 100, CUT // 2 + 100, 0, RWL_CUT)
    draw.cell_box(LI, -CUT // 2, CUT // 2, RWL_CUT, RWL_RAIL + CUT // 2)
    li_to_met1(draw, *at(RWL_RAIL))
    met1_to_met2(draw, *at(RWL_RAIL))
    poly_cut(draw, *at(WWL_CUT))
    draw.cell_box(NPC, -CUT // 2 - 100, CUT // 2 + 100, WWL_CUT, HEIGHT)
    li_to_met1(draw, *at(WWL_CUT))
    met1_to_met2(draw, *at(WWL_CUT))
    return cell


def draw_tap_row(layout):
    """Substrate and well taps below the array, with the VDD and VSS rails that join the columns."""
    cell = layout.create_cell("tap_row")
    draw = Drawing(layout, cell)
    total = COLUMNS * WIDTH
    vss, vdd = -800, -1300
    rail = 300

    draw.box(MET2, -PORT_END, vss - rail // 2, total + PORT_END, vss + rail // 2)
    draw.box(MET2, -PORT_END, vdd - rail // 2, total + PORT_END, vdd + rail // 2)
    for column in range(COLUMNS + 1):
        x = column * WIDTH

        # SUBSTRATE TAP
        # The outer two reach VSS through the substrate alone, since the dummy bitlines pass over them
        draw.box(TAP, x - 250, vss - 200, x + 250, vss + 200)
        draw.box(PSDM, x - 375, vss - 325, x + 375, vss + 325)
        diffusion_cut(draw, x, vss)
        draw.box(LI, x - CUT // 2, vss - 200, x + CUT // 2, vss + 200)
        if 0 < column < COLUMNS:
            li_to_met1(draw, x, vss)
            met1_to_met2(draw, x, vss)
        if column == COLUMNS:
            break

        # WELL TAP
        middle = x + MIDDLE
        draw.box(NWELL, x + WELL_LEFT, -TAP_ROW, x + WIDTH - WELL_LEFT, 0)
        draw.box(TAP, middle - 250, vss - 200, middle + 250, vss + 200)
        draw.box(NSDM, middle - 375, vss - 325, middle + 375, vss + 325)
        diffusion_cut(draw, middle, vss)
        li_to_met1(draw, middle, vss, pad=False)
        draw.box(MET1, middle - TRACK // 2, -TAP_ROW, middle + TRACK // 2, 0)
        met1_to_met2(draw, middle, vdd)

        # BITLINES
        # Each bitline runs through the tap row to its port on the row's lower edge
        draw.box(NSDM, x, -2 * CUT, x + WELL_LEFT, 0)
        draw.box(NSDM, x + WIDTH - WELL_LEFT, -2 * CUT, x + WIDTH, 0)
        for track in (RBL_TRACK, WBL_TRACK, WIDTH - WBL_TRACK, WIDTH - RBL_TRACK):
            draw.box(MET1, x + track - TRACK // 2, -TAP_ROW, x + track + TRACK // 2, 0)

    return cell


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = draw_bitcell(layout)
    contact = draw_wordline_contact(layout)
    taps = draw_tap_row(layout)
    top = layout.create_cell("array")
    draw = Drawing(layout, top)
    total = COLUMNS * WIDTH
    height = ROWS * HEIGHT

    # CELLS
    # Odd rows are mirrored, so each pair of rows shares its VGND rail and contacts
    for row in range(ROWS):
        if row % 2:
            placement = db.Trans(db.Trans.M0, 0, (row + 1) * HEIGHT)
        else:
            placement = db.Trans(0, row * HEIGHT)
        for column in range(COLUMNS):
            top.insert(db.CellInstArray(bitcell.cell_index(),
                                        db.Trans(db.Vector(column * WIDTH, 0)) * placement))
        for column in range(COLUMNS + 1):
            top.insert(db.CellInstArray(contact.cell_index(),
                                        db.Trans(db.Vector(column * WIDTH, 0)) * placement))
    top.insert(db.CellInstArray(taps.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(taps.cell_index(), db.Trans(db.Trans.M0, 0, height)))

    def rail_y(row, t):
        return row * HEIGHT + t if row % 2 else (row + 1) * HEIGHT - t

    # SPINES
    for x in (-VGND_SPINE, total + VGND_SPINE, -VSS_SPINE, total + VSS_SPINE):
        draw.box(MET1, x - SPINE // 2, -TAP_ROW, x + SPINE // 2, height + TAP_ROW)
    for y in (-800, height + 800):
        for x in (-VSS_SPINE, total + VSS_SPINE):
            met1_to_met2(draw, x, y)

    # DUMMY BITLINES
    # The outer read bitlines get a VSS track beside them, as every inner one has a neighbour
    for x in (-RBL_TRACK, total + RBL_TRACK):
        draw.box(MET1, x - TRACK // 2, -800, x + TRACK // 2, height + 800)
        met1_to_met2(draw, x, -800)
        met1_to_met2(draw, x, height + 800)

    # VGND STRAPS
    # Each pair of rows has one VGND rail, joined to the spines at both array edges
    for row in range(0, ROWS, 2):
        y = rail_y(row, 0)
        draw.box(MET2, -VGND_SPINE - SPINE // 2, y - RAIL // 2, 0, y + RAIL // 2)
        draw.box(MET2, total, y - RAIL // 2, total + VGND_SPINE + SPINE // 2, y + RAIL // 2)
        met1_to_met2(draw, -VGND_SPINE, y)
        met1_to_met2(draw, total + VGND_SPINE, y)

    # VSS STRAPS
    for row in range(ROWS):
        y = rail_y(row, VSS_RAIL)
        draw.box(MET2, -VSS_SPINE - SPINE // 2, y - RAIL // 2, 0, y + RAIL // 2)
        draw.box(MET2, total, y - RAIL // 2, total + VSS_SPINE + SPINE // 2, y + RAIL // 2)
        met1_to_met2(draw, -VSS_SPINE, y)
        met1_to_met2(draw, total + VSS_SPINE, y)

    # PORTS
    for row in range(ROWS):
        for name, t in (("RWL", RWL_RAIL), ("WWL", WWL_RAIL)):
            y = rail_y(row, t)
            draw.box(MET2, -PORT_END, y - RAIL // 2, 0, y + RAIL // 2)
            draw.label(MET2_LABEL, f"{name}{row}", -PORT_END + 100, y)
    for column in range(COLUMNS):
        x = column * WIDTH
        for name, track in (("RBL", RBL_TRACK), ("WBL", WBL_TRACK),
                            ("WBLB", WIDTH - WBL_TRACK), ("RBLB", WIDTH - RBL_TRACK)):
            draw.label(MET1_LABEL, f"{name}{column}", x + track, -TAP_ROW + 100)
    draw.label(MET2_LABEL, "VDD", -PORT_END + 100, -1300)
    draw.label(MET1_LABEL, "VSS", -VSS_SPINE, -TAP_ROW + 100)
    draw.label(MET1_LABEL, "VGND", -VGND_SPINE, -TAP_ROW + 100)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "array.gds"
    build(target)
    area = WIDTH * HEIGHT / 1e6
    print(f"bitcell {WIDTH / 1000:.3f} um by {HEIGHT / 1000:.3f} um, {area:.2f} um2")
