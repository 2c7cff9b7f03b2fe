import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from array_netlist import COLUMN_DISCHARGING_ROWS  # noqa: E402

ROWS = 16
COLUMNS = 16

# The replica row sits above the last row with a dummy row as its mirrored partner, so the pair
# keeps the array's shared VGND and read contacts
REPLICA_ROW = ROWS
DUMMY_ROW = ROWS + 1
DRAWN_ROWS = ROWS + 2

# The replica column stands a gap past the last column. Its write wordlines are cut from the rows',
# and the last column's wordline contact on the shared edge leaves no room for a poly cut.
COLUMN_GAP = 800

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
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)

# RULES
# All lengths are in nm, the database unit
CUT = 170
CUT_TO_GATE = 55
CUT_IN_DIFF = 40
DIFF_SPACE = 270
DIFF_PAST_GATE = 250
POLY_SPACE = 210
POLY_TO_DIFF = 80
POLY_TO_TAP = 75
POLY_CUT_TO_DIFF = 195
POLY_CUT_TO_PDIFF = 240
POLY_PAD_LONG = CUT // 2 + 80
POLY_PAD_SHORT = CUT // 2 + 50
ENDCAP = 130
NWELL_TO_PDIFF = 180
NWELL_TO_NDIFF = 340
IMPLANT_PAST_DIFF = 125
IMPLANT_TO_OTHER_DIFF = 130
VIA_SIZE = 150
VIA2_SIZE = 200
MET2_AROUND_VIA2 = (85, 40)
MET3_AROUND_VIA2 = 65
PAD_WIDE = 320
PAD_NARROW = 260
TRACK = 230
METAL_SPACE = 140
LI_SPACE = 170

DEVICES = ("XPUQ", "XPUQB", "XPDQ", "XPDQB", "XAQ", "XAQB", "XRSB", "XRWB", "XRS", "XRW")
PAIRS = (("XPUQ", "XPUQB"), ("XPDQ", "XPDQB"), ("XAQ", "XAQB"), ("XRS", "XRSB"), ("XRW", "XRWB"))


class SizeError(ValueError):
    pass


def device_sizes(path=ROOT / "cells" / "bitcell.spice"):
    """Width and length in nm of each bitcell device, read from the schematic."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(X\w+)\s.*\bw=([\d.]+)\s+l=([\d.]+)", line, re.I)
        if match:
            sizes[match.group(1).upper()] = (round(float(match.group(2)) * 1000),
                                             round(float(match.group(3)) * 1000))
    return sizes


def check_sizes(sizes):
    """Refuse a schematic that the drawing below cannot represent."""
    missing = set(DEVICES) - set(sizes)
    if missing:
        raise SizeError(f"bitcell.spice has no size for {', '.join(sorted(missing))}")
    gate = sizes["XPUQ"][1]
    short = [name for name in DEVICES if name not in ("XRS", "XRSB") and sizes[name][1] != gate]
    if short:
        raise SizeError(f"the layout draws one gate length of {gate} nm outside the storage-gated "
                        f"read devices, which {', '.join(short)} do not have")
    unmatched = [f"{left}/{right}" for left, right in PAIRS if sizes[left] != sizes[right]]
    if unmatched:
        raise SizeError(f"the layout draws both sides of the cell alike, and {', '.join(unmatched)} differ")
    if sizes["XRS"][0] != sizes["XRW"][0]:
        raise SizeError("each read stack is one strip of diffusion, so its two devices must be equally wide")
    if sizes["XRS"][1] < gate:
        raise SizeError("the storage-gated read device is drawn no shorter than the other gates")
    if sizes["XAQ"][0] > sizes["XPDQ"][0]:
        raise SizeError("the access device is drawn on the pull-down's diffusion and can be no wider")
    return sizes


try:
    SIZES = check_sizes(device_sizes())
except SizeError as error:
    sys.exit(f"layout/array.py: {error}")
PULL_UP = SIZES["XPUQ"][0]
PULL_DOWN = SIZES["XPDQ"][0]
ACCESS = SIZES["XAQ"][0]
READ = SIZES["XRS"][0]
READ_LENGTH = SIZES["XRS"][1]
GATE = SIZES["XPUQ"][1]

# COLUMNS OF THE CELL
# x runs from the column edge, where a substrate tap and the write wordline contact are shared with the next column
TAP_HALF = CUT // 2 + CUT_IN_DIFF
TAP_LONG = CUT // 2 + 125
ISLAND_HALF = TAP_HALF + IMPLANT_PAST_DIFF
ISLAND_LONG = TAP_LONG + IMPLANT_PAST_DIFF

# Each read stack lies along the row, from its bitline tab through both devices to the VGND tab in the middle.
# Drawn across the row, the long storage-gated gate would add its whole length to the cell's height.
RBL_CUT = DIFF_SPACE // 2 + TAP_HALF
RS_LEFT = RBL_CUT + TAP_HALF + POLY_TO_DIFF
RS_RIGHT = RS_LEFT + READ_LENGTH
RW_LEFT = RS_RIGHT + DIFF_PAST_GATE
RW_RIGHT = RW_LEFT + GATE
BAND_MIDDLE = RW_RIGHT + POLY_TO_DIFF + TAP_HALF

CORE_LEFT = TAP_HALF + DIFF_SPACE
CORE_RIGHT = CORE_LEFT + PULL_DOWN
ACCESS_RIGHT = CORE_LEFT + ACCESS
WELL_LEFT = CORE_RIGHT + NWELL_TO_NDIFF
STRAP_LEFT = max(CORE_RIGHT + POLY_TO_DIFF, ACCESS_RIGHT + ENDCAP + POLY_SPACE)
STRAP_RIGHT = STRAP_LEFT + GATE
UP_LEFT = max(WELL_LEFT + NWELL_TO_PDIFF, STRAP_RIGHT + POLY_TO_DIFF)
UP_RIGHT = UP_LEFT + PULL_UP
UP_MIDDLE = (UP_LEFT + UP_RIGHT) // 10 * 5
# The gate contacts of Q and QB sit side by side in the gap, their pads a poly space apart,
# and the n-tap sits between the QB pad and Q's jog, its li one li space from the QB pad's li
Q_GATE_CUT = UP_RIGHT + POLY_CUT_TO_PDIFF + CUT // 2
QB_GATE_CUT = Q_GATE_CUT + 2 * POLY_PAD_LONG + POLY_SPACE
WELL_TAP = QB_GATE_CUT + max(POLY_PAD_LONG + POLY_TO_TAP + TAP_HALF, POLY_PAD_LONG + LI_SPACE + CUT // 2)
Q_JOG = WELL_TAP + TAP_HALF + POLY_TO_TAP + GATE // 2
CORE_MIDDLE = (UP_RIGHT + Q_JOG + GATE // 2 + POLY_TO_DIFF + 1) // 2
# The manufacturing grid is 5 nm, so the middle is rounded up to it and every mirrored edge stays on grid
MIDDLE = -(-max(BAND_MIDDLE, CORE_MIDDLE) // 5) * 5
WIDTH = 2 * MIDDLE

# The write bitline runs next to the column edge and the read bitline between a VSS track and VDD.
# A write bitline that switches while a slow read develops would otherwise couple straight into it.
WBL_TRACK = PAD_WIDE // 2 + METAL_SPACE + TRACK // 2
VSS_PAD = WBL_TRACK + TRACK // 2 + METAL_SPACE + PAD_WIDE // 2
VDD_TRACK = UP_MIDDLE
RBL_LEAST = VSS_PAD + PAD_WIDE // 2 + METAL_SPACE + TRACK // 2
RBL_MOST = VDD_TRACK - TRACK - METAL_SPACE
RBL_TRACK = (RBL_LEAST + RBL_MOST) // 10 * 5
# The write bitline contact ends the access diffusion with 40 nm past it, so it keeps 60 nm to the side
WBL_CUT_X = min(max(WBL_TRACK, CORE_LEFT + 60 + CUT // 2), ACCESS_RIGHT - 60 - CUT // 2)
# The bottom row's VSS contact has no diffusion of a row below around it, so it keeps 60 nm to the side
VSS_CUT_X = min(VSS_PAD, CORE_RIGHT - 60 - CUT // 2)
# A replica cell's VSS tie reaches the VSS track one li space clear of the write bitline's li
TIE_VSS_X = max(VSS_PAD, max(WBL_CUT_X + CUT // 2 + 80, WBL_TRACK + CUT // 2) + LI_SPACE + CUT // 2)

# ROWS OF THE CELL
# y runs up from the cell's bottom edge, where the mirrored row below shares the VSS, VDD and tap contacts
GATE_BOTTOM = CUT // 2 + CUT_TO_GATE
GATE_TOP = GATE_BOTTOM + GATE
GATE_MIDDLE = GATE_BOTTOM + GATE // 2
# The QB gate pad sits above the line's middle, one half poly space clear of the mirrored row's pad
QB_PAD = max(GATE_MIDDLE, POLY_SPACE // 2 + POLY_PAD_SHORT)
# The storage contacts sit where Q's poly, jogging back over the QB pad to its own pad, clears both gate lines
Q_CUT = max(QB_PAD + POLY_PAD_SHORT + POLY_SPACE + GATE // 2, GATE_TOP + POLY_SPACE + POLY_PAD_SHORT)
UP_TOP = Q_CUT + CUT // 2 + CUT_IN_DIFF
WWL_BOTTOM = Q_CUT + CUT // 2 + CUT_TO_GATE
WWL_TOP = WWL_BOTTOM + GATE
WWL_CUT = WWL_BOTTOM + GATE // 2
WBL_CUT = WWL_TOP + CUT_TO_GATE + CUT // 2
ACCESS_TOP = WBL_CUT + CUT // 2 + CUT_IN_DIFF
WELL_TOP = UP_TOP + NWELL_TO_PDIFF
BAND_BOTTOM = max(ACCESS_TOP + DIFF_SPACE, WELL_TOP + NWELL_TO_NDIFF)
BAND_TOP = BAND_BOTTOM + READ
BRIDGE_TOP = BAND_BOTTOM - POLY_TO_DIFF
RWL_CUT = BAND_BOTTOM - POLY_CUT_TO_DIFF - CUT // 2
HEIGHT = BAND_TOP + ENDCAP + POLY_SPACE // 2

# RAILS
# Metal 2 rails are given as depths below the cell's top edge, where the mirrored row above shares VGND
RAIL = 260
VSS_RAIL = HEIGHT
WWL_RAIL = HEIGHT - WWL_CUT
RWL_VIA = (WWL_CUT + RAIL + METAL_SPACE + HEIGHT - RAIL - METAL_SPACE) // 10 * 5
RWL_RAIL = HEIGHT - RWL_VIA

# ARRAY EDGES
TAP_ROW = 1600
SPINE = 400
VGND_SPINE = 1000 + SPINE // 2
VSS_SPINE = 1600 + SPINE // 2
PORT_END = 2400

CONFLICTS = [
    (STRAP_LEFT < RS_LEFT or STRAP_RIGHT > RS_RIGHT,
     "the storage-gated read device is too short to reach its gate strap"),
    (RBL_MOST < RBL_LEAST, "the read bitline has no room between the VSS via and the VDD track"),
    (WELL_TAP + ISLAND_HALF + IMPLANT_TO_OTHER_DIFF > WIDTH - UP_RIGHT,
     "the n-tap implant reaches the right pull-up"),
    (RWL_CUT - POLY_PAD_SHORT < Q_CUT + POLY_PAD_SHORT + POLY_SPACE,
     "the read wordline pad runs into the Q gate pad"),
]
for failed, reason in CONFLICTS:
    if failed:
        sys.exit(f"layout/array.py: {reason} with these device sizes")


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, layer):
        return self.layout.layer(*layer)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layer(layer)).insert(db.Box(min(left, right), min(bottom, top),
                                                          max(left, right), max(bottom, top)))

    def region(self, layer, region):
        self.cell.shapes(self.layer(layer)).insert(region)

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


def met2_to_met3(draw, x, y):
    draw.square(VIA2, x, y, VIA2_SIZE)
    wide, narrow = (VIA2_SIZE // 2 + side for side in MET2_AROUND_VIA2)
    draw.box(MET2, x - wide, y - narrow, x + wide, y + narrow)
    reach = VIA2_SIZE // 2 + MET3_AROUND_VIA2
    draw.box(MET3, x - reach, y - reach, x + reach, y + reach)


def draw_half(draw, mirror, kind="bitcell", tie=None):
    """One side of the cell: a read stack, its gate strap, the access and pull-down, and the pull-up.
    Outside the array's own cells the storage gate is tied to VDD or VSS instead.
    A replica cell cuts its write bitline from the row below and draws no read track.
    The read bitline contact that it shares with the dummy cell above is the dummy cell's,
    whose track ends just past that contact.
    A replica column cell keeps a real cell's tracks."""
    def x(value):
        return WIDTH - value if mirror else value

    def box(layer, left, right, bottom, top):
        draw.box(layer, x(left), bottom, x(right), top)

    track_bottom = METAL_SPACE if kind == "replica" else 0
    past_contact = HEIGHT + CUT // 2 + 60

    # READ STACK
    # The bitline contact sits on a tab at the top edge and is shared with the mirrored row above
    box(DIFF, RBL_CUT - TAP_HALF, MIDDLE, BAND_BOTTOM, BAND_TOP)
    box(DIFF, RBL_CUT - TAP_HALF, RBL_CUT + TAP_HALF, BAND_BOTTOM, HEIGHT + TAP_HALF)
    box(POLY, RS_LEFT, RS_RIGHT, BAND_BOTTOM - ENDCAP, BAND_TOP + ENDCAP)
    box(POLY, RW_LEFT, RW_RIGHT, RWL_CUT, BAND_TOP + ENDCAP)
    box(POLY, RW_LEFT, MIDDLE, RWL_CUT, BRIDGE_TOP)
    diffusion_cut(draw, x(RBL_CUT), HEIGHT, wide_x=True)
    box(LI, RBL_CUT - CUT // 2, RBL_TRACK + CUT // 2, HEIGHT - CUT // 2, HEIGHT + CUT // 2)
    if kind in ("bitcell", "column"):
        li_to_met1(draw, x(RBL_TRACK), HEIGHT, pad=False)
        box(MET1, RBL_TRACK - TRACK // 2, RBL_TRACK + TRACK // 2, 0, HEIGHT)
    elif kind == "dummy":
        li_to_met1(draw, x(RBL_TRACK), HEIGHT, pad=False)
        box(MET1, RBL_TRACK - TRACK // 2, RBL_TRACK + TRACK // 2, HEIGHT - 300, past_contact)

    if tie is None:
        # GATE STRAP
        # The storage gate of the read device reaches the core's gate line past the end of the pull-down
        box(POLY, STRAP_LEFT, STRAP_RIGHT, GATE_BOTTOM, BAND_BOTTOM - ENDCAP)
    else:
        # STORAGE GATE TIE
        # The gate contact sits under the VDD track at the read wordline contact's height
        poly_cut(draw, x(VDD_TRACK), RWL_CUT)
        box(POLY, VDD_TRACK - POLY_PAD_LONG, VDD_TRACK + POLY_PAD_LONG, RWL_CUT, BAND_BOTTOM)
        if not mirror:
            # Closer than the npc spacing to the cross-coupling's npc, so the two are joined
            box(NPC, VDD_TRACK, Q_GATE_CUT - CUT // 2 - 100, RWL_CUT - CUT // 2 - 100, RWL_CUT + CUT // 2 + 100)
        if tie == "VDD":
            li_to_met1(draw, x(VDD_TRACK), RWL_CUT, pad=False)
        else:
            box(LI, TIE_VSS_X - CUT // 2, VDD_TRACK, RWL_CUT - CUT // 2, RWL_CUT + CUT // 2)
            li_to_met1(draw, x(TIE_VSS_X), RWL_CUT, pad=False)
            box(MET1, VSS_PAD - TRACK // 2, TIE_VSS_X + CUT // 2 + 30,
                RWL_CUT - CUT // 2 - 60, RWL_CUT + CUT // 2 + 60)

    # ACCESS AND PULL-DOWN
    # The VSS contact sits on the bottom edge and is shared with the mirrored row below
    box(DIFF, CORE_LEFT, CORE_RIGHT, -TAP_HALF, Q_CUT - CUT // 2)
    box(DIFF, CORE_LEFT, ACCESS_RIGHT, Q_CUT - CUT // 2, ACCESS_TOP)
    box(POLY, 0, ACCESS_RIGHT + ENDCAP, WWL_BOTTOM, WWL_TOP)
    diffusion_cut(draw, x(VSS_CUT_X), 0, wide_x=True)
    box(LI, 0, VSS_PAD + CUT // 2, -CUT // 2, CUT // 2)
    li_to_met1(draw, x(VSS_PAD), 0, pad=False)
    met1_to_met2(draw, x(VSS_PAD), 0)
    box(MET1, VSS_PAD - TRACK // 2, VSS_PAD + TRACK // 2, 0, HEIGHT)
    diffusion_cut(draw, x(WBL_CUT_X), WBL_CUT, wide_x=True)
    box(LI, min(WBL_CUT_X, WBL_TRACK) - CUT // 2, max(WBL_CUT_X, WBL_TRACK) + CUT // 2,
        WBL_CUT - CUT // 2, WBL_CUT + CUT // 2)
    li_to_met1(draw, x(WBL_TRACK), WBL_CUT, pad=False)
    box(MET1, WBL_TRACK - TRACK // 2, WBL_TRACK + TRACK // 2, track_bottom, HEIGHT)
    storage_cut = ACCESS_RIGHT - CUT_IN_DIFF - CUT // 2
    diffusion_cut(draw, x(storage_cut), Q_CUT, wide_x=True)

    # PULL-UP
    box(DIFF, UP_LEFT, UP_RIGHT, -TAP_HALF, UP_TOP)
    diffusion_cut(draw, x(UP_MIDDLE), 0, wide_x=True)
    li_to_met1(draw, x(VDD_TRACK), 0, pad=False)
    box(MET1, VDD_TRACK - TRACK // 2, VDD_TRACK + TRACK // 2, 0, HEIGHT)
    diffusion_cut(draw, x(UP_MIDDLE), Q_CUT, wide_x=True)

    # STORAGE NODE
    box(LI, storage_cut, UP_MIDDLE, Q_CUT - CUT // 2, Q_CUT + CUT // 2)


def draw_bitcell(layout, kind="bitcell", ties=(None, None), name=None):
    """A cell of the array, the replica row, its dummy partner or the replica column. Ties gives the
    supply on the storage gate of the RBL side and of the RBLB side, None where the gate strap is drawn."""
    cell = layout.create_cell(name or kind)
    draw = Drawing(layout, cell)
    draw_half(draw, mirror=False, kind=kind, tie=ties[0])
    draw_half(draw, mirror=True, kind=kind, tie=ties[1])
    half = GATE // 2

    # VGND CONTACT
    # One contact on the top edge serves both read stacks of the cell and of the mirrored row above
    draw.box(DIFF, MIDDLE - TAP_HALF, BAND_BOTTOM, MIDDLE + TAP_HALF, HEIGHT + TAP_HALF)
    diffusion_cut(draw, MIDDLE, HEIGHT, wide_x=True)
    li_to_met1(draw, MIDDLE, HEIGHT, pad=False)
    met1_to_met2(draw, MIDDLE, HEIGHT)

    # READ WORDLINE CONTACT
    # Both read-wordline gates hang from one poly bridge below the read stacks
    poly_cut(draw, MIDDLE, RWL_CUT)
    li_to_met1(draw, MIDDLE, RWL_CUT, pad=False)
    draw.box(MET1, MIDDLE - PAD_WIDE // 2, RWL_CUT - PAD_NARROW // 2, MIDDLE + PAD_WIDE // 2, RWL_VIA)
    met1_to_met2(draw, MIDDLE, RWL_VIA)

    # CROSS-COUPLING
    # QB's gate line runs into the gap to its contact, and Q's line jogs back over it to a contact beside Q
    draw.box(POLY, CORE_LEFT - ENDCAP, GATE_BOTTOM, QB_GATE_CUT, GATE_TOP)
    poly_cut(draw, QB_GATE_CUT, QB_PAD)
    draw.box(POLY, Q_JOG - half, GATE_BOTTOM, WIDTH - CORE_LEFT + ENDCAP, GATE_TOP)
    draw.box(POLY, Q_JOG - half, GATE_BOTTOM, Q_JOG + half, Q_CUT + half)
    draw.box(POLY, Q_GATE_CUT, Q_CUT - half, Q_JOG + half, Q_CUT + half)
    poly_cut(draw, Q_GATE_CUT, Q_CUT, li_wide_x=False)
    # The npc runs to the bottom edge to join the mirrored row's, and up to the read wordline
    # contact's, since either would otherwise sit closer than the npc spacing
    npc_left, npc_right = Q_GATE_CUT - CUT // 2 - 100, QB_GATE_CUT + CUT // 2 + 100
    npc_top = Q_CUT + CUT // 2 + 100
    draw.box(NPC, npc_left, 0, npc_right, npc_top)
    draw.box(NPC, npc_left, npc_top, MIDDLE + CUT // 2 + 100, RWL_CUT + CUT // 2 + 100)
    draw.box(LI, UP_MIDDLE, Q_CUT - CUT // 2, Q_GATE_CUT + CUT // 2, Q_CUT + CUT // 2)
    storage_cut = WIDTH - (ACCESS_RIGHT - CUT_IN_DIFF - CUT // 2)
    draw.box(LI, QB_GATE_CUT - CUT // 2, Q_CUT - CUT // 2, storage_cut, Q_CUT + CUT // 2)
    draw.box(LI, QB_GATE_CUT - CUT // 2, QB_PAD, QB_GATE_CUT + CUT // 2, Q_CUT + CUT // 2)

    # SUPPLY
    # The n-tap in the gap ties each pair of rows' well to the VDD bar on the bottom edge
    draw.box(TAP, WELL_TAP - TAP_HALF, -TAP_LONG, WELL_TAP + TAP_HALF, TAP_LONG)
    diffusion_cut(draw, WELL_TAP, 0)
    li_to_met1(draw, WELL_TAP, 0, pad=False)
    draw.box(MET1, VDD_TRACK - TRACK // 2, -PAD_NARROW // 2, WIDTH - VDD_TRACK + TRACK // 2, PAD_NARROW // 2)

    # RAILS
    # The dummy row has no write wordline. The replica column has neither row wordline, and its
    # read wordline contact reaches up to the strap from the replica wordline.
    rails = {"dummy": (0, VSS_RAIL, RWL_RAIL), "column": (0, VSS_RAIL)}.get(kind, (0, VSS_RAIL, WWL_RAIL, RWL_RAIL))
    for y in rails:
        draw.box(MET2, 0, HEIGHT - y - RAIL // 2, WIDTH, HEIGHT - y + RAIL // 2)
    if kind == "column":
        met2_to_met3(draw, MIDDLE, RWL_VIA)

    # WELL AND IMPLANTS
    # The n-tap and the p-taps on the column edges cut islands out of the implant around them
    draw.box(NWELL, WELL_LEFT, 0, WIDTH - WELL_LEFT, WELL_TOP)
    n_island = db.Region(db.Box(WELL_TAP - ISLAND_HALF, -ISLAND_LONG, WELL_TAP + ISLAND_HALF, ISLAND_LONG))
    p_islands = db.Region()
    for x in (0, WIDTH):
        p_islands.insert(db.Box(x - ISLAND_HALF, -ISLAND_LONG, x + ISLAND_HALF, ISLAND_LONG))
    psdm = db.Region(db.Box(WELL_LEFT, 0, WIDTH - WELL_LEFT, WELL_TOP)) - n_island
    draw.region(PSDM, psdm)
    draw.region(NSDM, (db.Region(db.Box(0, 0, WIDTH, HEIGHT)) - psdm - p_islands) + n_island)
    return cell


def draw_column_edge(layout, tied=False):
    """The write wordline contact and a substrate tap on the edge between two columns, shared by both."""
    cell = layout.create_cell("column_edge_tied" if tied else "column_edge")
    draw = Drawing(layout, cell)
    poly_cut(draw, 0, WWL_CUT)
    if tied:
        # The replica row never writes, so its write wordline is tied in li to the tap below
        draw.box(LI, -CUT // 2, 0, CUT // 2, WWL_CUT)
    else:
        li_to_met1(draw, 0, WWL_CUT)
        met1_to_met2(draw, 0, WWL_CUT)

    # SUBSTRATE TAP
    draw.box(TAP, -TAP_HALF, -TAP_LONG, TAP_HALF, TAP_LONG)
    draw.box(PSDM, -ISLAND_HALF, -ISLAND_LONG, ISLAND_HALF, ISLAND_LONG)
    diffusion_cut(draw, 0, 0, wide_x=True)
    return cell


def column_lefts():
    """Left edges of the array's columns and of the replica column past them."""
    return [column * WIDTH for column in range(COLUMNS)] + [COLUMNS * WIDTH + COLUMN_GAP]


def draw_tap_row(layout, read_bitlines=True):
    """Substrate and well taps below the array, with the VDD and VSS rails that join the columns.
    Above the dummy row the read bitlines end, so that the replica row's read contacts carry no stub."""
    cell = layout.create_cell("tap_row" if read_bitlines else "tap_row_top")
    draw = Drawing(layout, cell)
    lefts = column_lefts()
    total = lefts[-1] + WIDTH
    vss, vdd = -800, -1300
    rail = 300
    p_taps, n_taps, p_fill, n_fill = db.Region(), db.Region(), db.Region(), db.Region()

    draw.box(MET2, -PORT_END, vss - rail // 2, total + PORT_END, vss + rail // 2)
    draw.box(MET2, -PORT_END, vdd - rail // 2, total + PORT_END, vdd + rail // 2)
    edges = sorted(set(lefts) | {left + WIDTH for left in lefts})
    for x in edges:
        # SUBSTRATE TAP
        # Its implant runs up to the bottom row's own tap, which reaches into the tap row
        draw.box(TAP, x - 250, vss - 200, x + 250, vss + 200)
        p_taps.insert(db.Box(x - 375, vss - 325, x + 375, vss + 325))
        p_taps.insert(db.Box(x - ISLAND_HALF, vss, x + ISLAND_HALF, 0))
        diffusion_cut(draw, x, vss)
        draw.box(LI, x - CUT // 2, vss - 200, x + CUT // 2, vss + 200)
        li_to_met1(draw, x, vss)
        met1_to_met2(draw, x, vss)

    # The implants of the taps on both sides of the replica column's gap are joined across it
    p_taps.insert(db.Box(COLUMNS * WIDTH, vss - 325, lefts[-1], 0))

    for x in lefts:
        # WELL TAP
        well = x + WELL_TAP
        draw.box(NWELL, x + WELL_LEFT, -TAP_ROW, x + WIDTH - WELL_LEFT, 0)
        draw.box(TAP, well - 250, vss - 200, well + 250, vss + 200)
        n_taps.insert(db.Box(well - 375, vss - 325, well + 375, vss + 325))
        n_taps.insert(db.Box(well - ISLAND_HALF, vss, well + ISLAND_HALF, 0))
        diffusion_cut(draw, well, vss)
        li_to_met1(draw, well, vss, pad=False)
        draw.box(MET1, well - TRACK // 2, vdd, well + TRACK // 2, 0)
        met1_to_met2(draw, well, vdd)
        for track in (VDD_TRACK, WIDTH - VDD_TRACK):
            draw.box(MET1, x + track - TRACK // 2, -TAP_ROW, x + track + TRACK // 2, 0)
            met1_to_met2(draw, x + track, vdd)

        # BITLINES
        # Each bitline runs through the tap row to its port on the row's lower edge.
        # The bottom row's diffusions reach 125 nm into the tap row, so its implants do too.
        p_fill.insert(db.Box(x + WELL_LEFT, -2 * CUT, x + WIDTH - WELL_LEFT, 0))
        n_fill.insert(db.Box(x, -2 * CUT, x + WIDTH, 0))
        tracks = (RBL_TRACK, WBL_TRACK, WIDTH - WBL_TRACK, WIDTH - RBL_TRACK)
        for track in tracks if read_bitlines else tracks[1:3]:
            draw.box(MET1, x + track - TRACK // 2, -TAP_ROW, x + track + TRACK // 2, 0)

    psdm = p_taps + (p_fill - n_taps)
    draw.region(PSDM, psdm)
    draw.region(NSDM, n_taps + (n_fill - psdm))
    return cell


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = draw_bitcell(layout)
    replica = draw_bitcell(layout, "replica", ("VSS", "VSS"))
    dummy = draw_bitcell(layout, "dummy", ("VSS", "VSS"))
    ties = {"VDD" if row in COLUMN_DISCHARGING_ROWS else "VSS" for row in range(ROWS)}
    columns = {tie: draw_bitcell(layout, "column", (tie, "VSS"), name=f"column_{tie.lower()}") for tie in ties}
    edge = draw_column_edge(layout)
    tied_edge = draw_column_edge(layout, tied=True)
    taps = draw_tap_row(layout)
    top_taps = draw_tap_row(layout, read_bitlines=False)
    top = layout.create_cell("array")
    draw = Drawing(layout, top)
    lefts = column_lefts()
    array_end = COLUMNS * WIDTH
    column_left = lefts[-1]
    total = column_left + WIDTH
    height = DRAWN_ROWS * HEIGHT

    # CELLS
    # Odd rows are mirrored, so each pair of rows shares its VGND rail and read contacts,
    # and each row shares its VSS rail and supply contacts with the next pair.
    # The replica column's write wordlines are tied low in its edges.
    for row in range(DRAWN_ROWS):
        if row % 2:
            placement = db.Trans(db.Trans.M0, 0, (row + 1) * HEIGHT)
        else:
            placement = db.Trans(0, row * HEIGHT)
        for column, left in enumerate(lefts):
            cell = bitcell
            if row == REPLICA_ROW:
                cell = replica
            elif row == DUMMY_ROW:
                cell = dummy
            elif column == COLUMNS:
                cell = columns["VDD" if row in COLUMN_DISCHARGING_ROWS else "VSS"]
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(left, 0)) * placement))
        for x in sorted(set(lefts) | {left + WIDTH for left in lefts}):
            tied = row >= ROWS or x >= column_left
            top.insert(db.CellInstArray((tied_edge if tied else edge).cell_index(),
                                        db.Trans(db.Vector(x, 0)) * placement))
    top.insert(db.CellInstArray(taps.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(top_taps.cell_index(), db.Trans(db.Trans.M0, 0, height)))

    def rail_y(row, t):
        return row * HEIGHT + t if row % 2 else (row + 1) * HEIGHT - t

    # REPLICA COLUMN GAP
    # Only the supply rails and the replica and dummy rows' rails cross it. Its implant joins the
    # p-tap islands on both sides.
    draw.box(PSDM, array_end, 0, column_left, height)
    crossing = [rail_y(row, 0) for row in range(0, DRAWN_ROWS, 2)]
    crossing += [rail_y(row, VSS_RAIL) for row in range(DRAWN_ROWS)]
    crossing += [rail_y(REPLICA_ROW, t) for t in (WWL_RAIL, RWL_RAIL)] + [rail_y(DUMMY_ROW, RWL_RAIL)]
    for y in crossing:
        draw.box(MET2, array_end, y - RAIL // 2, column_left, y + RAIL // 2)

    # REPLICA WORDLINE STRAP
    # Metal 3 runs down the replica column from the replica wordline at the row's far end, since
    # metal 2 carries the supply rails across the column and metal 1 its bitlines
    strap = column_left + MIDDLE
    reach = VIA2_SIZE // 2 + MET3_AROUND_VIA2
    draw.box(MET3, strap - reach, rail_y(0, RWL_RAIL) - reach, strap + reach, rail_y(REPLICA_ROW, RWL_RAIL) + reach)
    met2_to_met3(draw, strap, rail_y(REPLICA_ROW, RWL_RAIL))

    # SPINES
    for x in (-VGND_SPINE, total + VGND_SPINE, -VSS_SPINE, total + VSS_SPINE):
        draw.box(MET1, x - SPINE // 2, -TAP_ROW, x + SPINE // 2, height + TAP_ROW)
    for y in (-800, height + 800):
        for x in (-VSS_SPINE, total + VSS_SPINE):
            met1_to_met2(draw, x, y)

    # VGND STRAPS
    # Each pair of rows has one VGND rail, joined to the spines at both array edges
    for row in range(0, DRAWN_ROWS, 2):
        y = rail_y(row, 0)
        draw.box(MET2, -VGND_SPINE - SPINE // 2, y - RAIL // 2, 0, y + RAIL // 2)
        draw.box(MET2, total, y - RAIL // 2, total + VGND_SPINE + SPINE // 2, y + RAIL // 2)
        met1_to_met2(draw, -VGND_SPINE, y)
        met1_to_met2(draw, total + VGND_SPINE, y)

    # VSS STRAPS
    # The dummy row's read wordline and the replica row's write-wordline rail are held low from the
    # VSS spine. The replica row's write wordline is tied in its edges, and the rail stays so that the
    # replica wordline has a real row's neighbours.
    for row in range(DRAWN_ROWS):
        y = rail_y(row, VSS_RAIL)
        draw.box(MET2, -VSS_SPINE - SPINE // 2, y - RAIL // 2, 0, y + RAIL // 2)
        draw.box(MET2, total, y - RAIL // 2, total + VSS_SPINE + SPINE // 2, y + RAIL // 2)
        met1_to_met2(draw, -VSS_SPINE, y)
        met1_to_met2(draw, total + VSS_SPINE, y)
    for row, t in ((DUMMY_ROW, RWL_RAIL), (REPLICA_ROW, WWL_RAIL)):
        y = rail_y(row, t)
        draw.box(MET2, -VSS_SPINE - SPINE // 2, y - RAIL // 2, 0, y + RAIL // 2)
        met1_to_met2(draw, -VSS_SPINE, y)

    # PORTS
    # The replica wordline enters with the others at the driver's end. The replica bitline leaves
    # through the tap row like the array's read bitlines.
    for row in range(ROWS):
        for name, t in (("RWL", RWL_RAIL), ("WWL", WWL_RAIL)):
            y = rail_y(row, t)
            draw.box(MET2, -PORT_END, y - RAIL // 2, 0, y + RAIL // 2)
            draw.label(MET2_LABEL, f"{name}{row}", -PORT_END + 100, y)
    y = rail_y(REPLICA_ROW, RWL_RAIL)
    draw.box(MET2, -PORT_END, y - RAIL // 2, 0, y + RAIL // 2)
    draw.label(MET2_LABEL, "RWLR", -PORT_END + 100, y)
    for column in range(COLUMNS):
        x = column * WIDTH
        for name, track in (("RBL", RBL_TRACK), ("WBL", WBL_TRACK),
                            ("WBLB", WIDTH - WBL_TRACK), ("RBLB", WIDTH - RBL_TRACK)):
            draw.label(MET1_LABEL, f"{name}{column}", x + track, -TAP_ROW + 100)
    draw.label(MET1_LABEL, "RBLR", column_left + RBL_TRACK, -TAP_ROW + 100)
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
