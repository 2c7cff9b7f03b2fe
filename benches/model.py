import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.extraction import ExtractionError, joined, net_loads, subcircuit  # noqa: E402
from keirow.icarus import simulate  # noqa: E402
from keirow.macro import EDGE, PERIOD, RAMP, Cycle, Stimulus, checkerboard, input_levels, pwl  # noqa: E402
from keirow.model import PARAMETERS, model_access, params_text, printed, stimulus  # noqa: E402
from keirow.spice import ROOT, Corner, SimulationError, bench, codes, load_bench, run  # noqa: E402
from scripts.array_netlist import COLUMN_DISCHARGING_ROWS, COLUMNS, ROWS  # noqa: E402

ACCESS = load_bench("access")
SENSE = load_bench("sense")
WEAKWRITE = load_bench("weakwrite")

FIRST = ACCESS.FIRST
SECOND = ACCESS.SECOND
MAX_STEP = ACCESS.MAX_STEP
CODES = range(8)

# The two columns of the read path, whose second read takes DOUT up in one and down in the other
READ_COLUMNS = (14, 15)

# The small circuits wait until the supply has ramped and the precharge of their own bitlines has let go
RELEASE = 3e-9
START = 4e-9
RAMP_STOP = 48e-9

# A 2 uA pull moves the replica bitline by about 0.1 V/ns, slow against the detector's own delay
PULL = 2e-6

MODEL = ROOT / "model" / "keirow.sv"


# NETLIST PIECES

def cell_text(netlist_text, name):
    try:
        return joined(subcircuit(netlist_text, name))
    except ExtractionError as error:
        raise SimulationError(str(error)) from None


def gate_widths(text, gate):
    """Gate width of each device kind on one net of a subcircuit, scaled to a 0.15 um length."""
    widths = {"n": 0.0, "p": 0.0}
    for line in text.splitlines():
        words = line.split()
        found = re.search(r"sky130_fd_pr__([np])fet_01v8\s.*\bw=([\d.]+)\s+l=([\d.]+)", line)
        if found and len(words) > 2 and words[2].upper() == gate.upper():
            widths[found.group(1)] += float(found.group(2)) * float(found.group(3)) / 0.15
    if not any(widths.values()):
        raise SimulationError(f"no gate on {gate}")
    return widths


def gate_load(name, node, widths, count, rail="0", supply="VDD"):
    """Devices standing for the gates on one net of count more blocks."""
    lines = []
    for kind, width in widths.items():
        if not width:
            continue
        total = width * count
        body = supply if kind == "p" else "0"
        source = supply if kind == "p" else rail
        lines.append(f"X{name}{kind.upper()} {source} {node} {source} {body} sky130_fd_pr__{kind}fet_01v8 "
                     f"w={total:.4g} l=0.15 ad={total * 0.27:.4g} as={total * 0.27:.4g} "
                     f"pd={2 * total + 0.54:.4g} ps={2 * total + 0.54:.4g}")
    return lines


def read_stack(bitcell):
    """One read stack of the bitcell as subcircuit model_stack BL GATE WL VGND, from the RBLB side's devices."""
    names = {"RBLB": "BL", "Q": "GATE", "RWL": "WL", "VGND": "VGND", "VSS": "0"}
    lines = []
    for line in bitcell.splitlines():
        words = line.split()
        if words and words[0].upper() in ("XRS", "XRW"):
            middle = {"XRS": 3, "XRW": 1}[words[0].upper()]
            nodes = [names.get(word.upper(), "MID" if index == middle else word)
                     for index, word in enumerate(words[1:5], 1)]
            lines.append(" ".join([words[0], *nodes, *words[5:]]))
    if len(lines) != 2:
        raise SimulationError(f"found {len(lines)} of the bitcell's read devices XRS and XRW")
    return [".subckt model_stack BL GATE WL VGND", *lines, ".ends model_stack"]


def enable_widths(driver):
    """Gate widths on a row driver's enable input, the third input of its NAND3."""
    for line in driver.splitlines():
        if "decoder_nand3" in line.split():
            found = dict(re.findall(r"\b(wp|wn)=([\d.]+)", line))
            if set(found) == {"wp", "wn"}:
                return {"p": float(found["wp"]), "n": float(found["wn"])}
    raise SimulationError("the decoder's row driver has no NAND3 with its sizes")


def replica_subcircuit(wire):
    """The replica with its drawn row's and column's stacks and extracted wire, as model_replica."""
    lines = [".subckt model_replica RWLEN PCHB SAEC0 SAEC1 SAEC2 SE LCLK RWLR RBLR VDD VGND",
             "XREPLICA RWLEN PCHB SAEC0 SAEC1 SAEC2 SE LCLK RWLR RBLR VDD 0 replica",
             f"CRWLR RWLR 0 {wire['RWLR']:.4g}f",
             f"CRBLR RBLR 0 {wire['RBLR']:.4g}f"]
    for column in range(COLUMNS + 1):
        for side in ("L", "R"):
            lines.append(f"XROW{column}{side} VDD 0 RWLR VGND model_stack")
    for row in range(ROWS):
        gate = "VDD" if row in COLUMN_DISCHARGING_ROWS else "0"
        lines += [f"XCOLUMN{row}L RBLR {gate} RWLR VGND model_stack",
                  f"XCOLUMN{row}R VDD 0 RWLR VGND model_stack"]
    return lines + [".ends model_replica"]


def loads(netlist):
    nets = ["RWLR", "RBLR", f"RWL{FIRST}", f"RWL{SECOND}"]
    for column in READ_COLUMNS:
        nets += [f"RBL{column}", f"RBLB{column}"]
    try:
        found = net_loads(netlist, nets)
    except ExtractionError as error:
        raise SimulationError(f"the extracted array gives no loads: {error}") from None
    if min(found.values()) <= 0:
        raise SimulationError(f"the extracted array gives a load of zero: {found}")
    return found


# BLOCK DECK

def reads():
    return Stimulus([Cycle(read=FIRST, expected=checkerboard(FIRST)),
                     Cycle(read=SECOND, expected=checkerboard(SECOND))], saec=0)


def selects(timing, vdd):
    """The predecoded select of each read row, which follows the address once control's read address
    latches open at the falling clock."""
    levels = input_levels(timing)
    lines = []
    for row in (FIRST, SECOND):
        steps = []
        for index, (time, _) in enumerate(levels["RE"]):
            address = sum(levels[f"RA{bit}"][index][1] << bit for bit in range(4))
            opens = time if index == 0 else max(time, timing.edge(index - 1) + PERIOD / 2)
            steps.append((opens, int(address == row)))
        lines += [f"VSEL{row} SEL{row}_SOURCE 0 {pwl(steps, vdd)}", f"RSEL{row} SEL{row}_SOURCE SEL{row} 1k"]
    return lines


def read_path(corner, code, text, wire):
    """Control, two row drivers, two full columns with their readouts, and the replica, for the
    access run's two reads."""
    vdd = corner.vdd
    timing = reads()
    readout = cell_text(text, "readout")
    bitcell = cell_text(text, "bitcell")
    others = COLUMNS - len(READ_COLUMNS)
    connections = {"CLK": "CLK", "RE": "RE", "WE": "WE", "SE": "SE", "PCHB": "PCHB", "RWLEN": "RWLEN",
                   "WWLEN": "WWLEN", "WEN": "WEN", "WIN": "WIN", "VDD": "VDD", "VSS": "0"}
    lines = ["* READ PATH",
             "VVGND VGND_SOURCE 0 0",
             "RVGND VGND_SOURCE VGND 10",
             f"VCLK CLK_SOURCE 0 pulse(0 {vdd} {timing.edge(0) - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
             f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
             "RCLK CLK_SOURCE CLK 200",
             f"VRE RE_SOURCE 0 {pwl(input_levels(timing)['RE'], vdd)}",
             "RRE RE_SOURCE RE 1k",
             "VWE WE 0 0",
             *selects(timing, vdd)]
    lines += [f"VSAEC{bit} SAEC{bit} 0 {((code >> bit) & 1) * vdd}" for bit in range(3)]
    lines += SENSE.bench_control(text, connections)

    lines += ["* Row drivers of the two rows read, and the enable inputs of the other 14",
              *[f"XROW{row} SEL{row} VDD RWLEN RWL{row} VDD 0 decoder_driver" for row in (FIRST, SECOND)],
              *gate_load("RWLEN", "RWLEN", enable_widths(cell_text(text, "decoder_driver")), ROWS - 2)]
    for row in (FIRST, SECOND):
        lines += [f"CRWL{row} RWL{row} 0 {wire[f'RWL{row}']:.4g}f",
                  *gate_load(f"RWL{row}", f"RWL{row}", gate_widths(bitcell, "RWL"), others, rail="VGND")]

    lines.append("* Columns read, the other rows on their wordlines held low")
    for column in READ_COLUMNS:
        for row in range(ROWS):
            wordline = f"RWL{row}" if row in (FIRST, SECOND) else "0"
            pair = f"RBL{column} RBLB{column}"
            if row == SECOND:
                pair = f"RBL{column}_CELL RBLB{column}_CELL"
                lines += [f"VPROBE_RBL{column} RBL{column} RBL{column}_CELL 0",
                          f"VPROBE_RBLB{column} RBLB{column} RBLB{column}_CELL 0"]
            lines.append(f"XC{column}_{row} 0 {wordline} VDD VDD {pair} VDD 0 VGND bitcell")
        lines += [f"CRBL{column} RBL{column} 0 {wire[f'RBL{column}']:.4g}f",
                  f"CRBLB{column} RBLB{column} 0 {wire[f'RBLB{column}']:.4g}f",
                  f"XREAD{column} RBL{column} RBLB{column} PCHB SE LCLK DOUT{column} VDD 0 readout",
                  f"CDOUT{column} DOUT{column} 0 20f"]
    lines += ["* Precharge, SAE and LCLK gates of the other 14 readouts",
              *gate_load("PCHB", "PCHB", gate_widths(readout, "PCHB"), others),
              *gate_load("SAE", "SE", gate_widths(readout, "SAE"), others),
              *gate_load("LCLK", "LCLK", gate_widths(readout, "LCLK"), others),
              "XREP RWLEN PCHB SAEC0 SAEC1 SAEC2 SE LCLK RWLR RBLR VDD VGND model_replica"]
    initial = [f".ic v(xc{column}_{row}.q)={bit * vdd} v(xc{column}_{row}.qb)={(1 - bit) * vdd}"
               for column in READ_COLUMNS for row in range(ROWS)
               for bit in [(checkerboard(row) >> column) & 1]]
    return lines + initial


def copy_replica(code, readout):
    """A second replica at another SAEC code, on copies of RWLEN and PCHB so that it loads neither."""
    return ["* REPLICA AT ANOTHER CODE",
            "EB_RWLEN B_RWLEN 0 RWLEN 0 1",
            "EB_PCHB B_PCHB 0 PCHB 0 1",
            "VB_VGND B_VGND_SOURCE 0 0",
            "RB_VGND B_VGND_SOURCE B_VGND 10",
            *[f"VB_SAEC{bit} B_SAEC{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(3)],
            "XCOPY B_RWLEN B_PCHB B_SAEC0 B_SAEC1 B_SAEC2 B_SE B_LCLK B_RWLR B_RBLR VDD B_VGND model_replica",
            *gate_load("B_SAE", "B_SE", gate_widths(readout, "SAE"), COLUMNS),
            *gate_load("B_LCLK", "B_LCLK", gate_widths(readout, "LCLK"), COLUMNS)]


def replica_stack():
    """One replica stack on copies of the replica wordline and bitline, through a probe for its current."""
    return ["* REPLICA STACK",
            "EF_RWLR F_RWLR 0 RWLR 0 1",
            "EF_RBLR F_RBLR 0 RBLR 0 1",
            "VPROBE_RBLR F_RBLR F_STACK 0",
            "XF_STACK F_STACK VDD F_RWLR VGND model_stack"]


def pulled(prefix, node):
    """A precharge that lets go, and the small current that then pulls the node down."""
    return [f"V{prefix}_PCHB {prefix}_PCHB 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {{vdd}})",
            f"I{prefix}_PULL {node} 0 pwl(0 0 {START:.4e} 0 {START + EDGE:.4e} {PULL:.4e})"]


def detector(wire):
    """The replica block on its bitline with the column's stacks off, pulled down by a small current."""
    # The replica's precharge lets go only once its own wordline is up, so RWLEN rises with the release
    # here. The column's stacks take their wordline from a node held low, so only the current pulls.
    lines = ["* DETECTOR AND REPLICA BITLINE",
             *pulled("C", "C_RBLR"),
             "XDET C_PCHB C_PCHB 0 0 0 C_SE C_LCLK C_RWLR C_RBLR VDD 0 replica",
             f"CC_RBLR C_RBLR 0 {wire['RBLR']:.4g}f",
             f"CC_RWLR C_RWLR 0 {wire['RWLR']:.4g}f"]
    for row in range(ROWS):
        gate = "VDD" if row in COLUMN_DISCHARGING_ROWS else "0"
        lines.append(f"XC_COLUMN{row} C_RBLR {gate} 0 0 model_stack")
    return lines


def stacks():
    """A selected stack on a slow drain ramp, and an unselected one with its storage gate high."""
    return ["* READ STACKS",
            f"VE1 E_D1 0 pwl(0 0 {RAMP:.4e} {{vdd}} {START:.4e} {{vdd}} {RAMP_STOP:.4e} 0)",
            "XE_SELECTED E_D1 VDD VDD 0 model_stack",
            f"VE2 E_D2 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
            "XE_UNSELECTED E_D2 VDD 0 0 model_stack"]


def saved():
    names = ["v(clk)", "v(rwlen)", "v(rwlr)", f"v(rwl{SECOND})", "v(rblr)", "v(xrep.xreplica.release)", "v(se)",
             "v(b_rblr)", "v(b_se)", "v(c_rblr)", "v(xdet.det)", "v(e_d1)",
             "ve1#branch", "ve2#branch", "vprobe_rblr#branch"]
    for column in READ_COLUMNS:
        names += [f"v(xread{column}.qb)", f"v(dout{column})", f"v(rbl{column})", f"v(rblb{column})",
                  f"vprobe_rbl{column}#branch", f"vprobe_rblb{column}#branch"]
    return names


def block_deck(corner, code, other):
    text = corner.netlist.read_text()
    wire = loads(corner.netlist)
    readout = cell_text(text, "readout")
    stop = reads().stop
    lines = [f"VVDD VDD 0 pwl(0 0 {RAMP:.3e} {corner.vdd})",
             *read_stack(cell_text(text, "bitcell")),
             *replica_subcircuit(wire),
             *read_path(corner, code, text, wire),
             *copy_replica(other, readout),
             *replica_stack(),
             *detector(wire),
             *stacks(),
             "* ANALYSIS",
             ".options klu",
             f".tran 20p {stop:.4e} 0 {MAX_STEP:.3e}",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "save " + " ".join(saved()),
             "run",
             "wrdata blocks.data " + " ".join(saved()),
             ".endc"]
    return "\n".join(lines)


# PARAMETERS

def other_code(code):
    return 7 if code < 4 else 0


def block_figures(corner, code, other):
    """The model's read parameters, in their units, from the block deck's waveforms."""
    table = {name.lower(): values for name, values in
             measure.read_table(corner.folder / "blocks.data").items()}
    time = table["time"]
    vdd = corner.vdd
    half = vdd / 2
    timing = reads()

    def cross(name, level, edge, after):
        return measure.crossing(time, table[name], level, edge, after)

    # DETECTOR
    trip = cross("v(xdet.det)", half, "rise", START)
    v_detector = float(numpy.interp(trip, time, table["v(c_rblr)"]))
    if not 0 < v_detector < vdd:
        raise SimulationError(f"the detector trips at {v_detector:.3f} V")

    # STACK CURRENTS
    ramp = (time > START) & (time < RAMP_STOP)
    i_replica = measure.current_at(table["v(e_d1)"][ramp], -table["ve1#branch"][ramp], (vdd + v_detector) / 2)
    i_stack = measure.mean_current(time, -table["ve1#branch"], RELEASE, START)
    i_leak = measure.mean_current(time, -table["ve2#branch"], RELEASE, RAMP_STOP)
    if min(i_replica, i_stack) <= 0 or i_leak < 0:
        raise SimulationError(f"stack currents of the wrong sign: {i_replica:g}, {i_stack:g}, {i_leak:g} A")

    # READ PATH, SECOND READ
    clock = cross("v(clk)", half, "rise", timing.edge(1) - 1e-9)
    enable = cross("v(rwlen)", half, "rise", clock)
    replica_wordline = cross("v(rwlr)", half, "rise", clock)
    wordline = cross(f"v(rwl{SECOND})", half, "rise", clock)
    rise = measure.rise_time(time, table["v(rwlr)"], vdd, clock)
    row_rise = measure.rise_time(time, table[f"v(rwl{SECOND})"], vdd, clock)
    sense = cross("v(se)", half, "rise", clock)
    detected = cross("v(rblr)", v_detector, "fall", clock)
    copy_sense = cross("v(b_se)", half, "rise", clock)
    copy_detected = cross("v(b_rblr)", v_detector, "fall", clock)
    t_code = sense - detected
    t_other = copy_sense - copy_detected
    step = (t_other - t_code) / (other - code)

    readouts, douts, differentials, charges = [], [], [], []
    for column in READ_COLUMNS:
        bit = (checkerboard(SECOND) >> column) & 1
        flip = cross(f"v(xread{column}.qb)", half, "fall" if bit else "rise", sense)
        dout = cross(f"v(dout{column})", half, "rise" if bit else "fall", flip)
        readouts.append((flip - sense, dout - flip))
        douts.append(dout)
        pair = table[f"v(rbl{column})"] - table[f"v(rblb{column})"]
        differentials.append(float(numpy.interp(sense, time, pair if bit else -pair)))
        charges.append(read_charge(table, column, bit, (clock, wordline, row_rise, sense),
                                   i_stack - (ROWS - 1) * i_leak))
    latch, dout = measure.later_readout(readouts)

    # REPLICA DISCHARGE
    # The replica's precharge holds RBLR until RELEASE rises, and takes the charge that the stacks shed onto it
    # meanwhile. The stacks then pull RBLR from its level at the release to the trip. They draw less than the
    # ramp at P_I_REPLICA_UA gives over that time, and only that shortfall is their charge term.
    replica_stack = table["vprobe_rblr#branch"]
    release = cross("v(xrep.xreplica.release)", half, "rise", clock)
    if not replica_wordline < release < detected:
        raise SimulationError(f"the replica's precharge lets go {(release - replica_wordline) * 1e12:.0f} ps "
                              f"after RWLR, where the trip comes {(detected - replica_wordline) * 1e12:.0f} ps "
                              "after it")
    v_release = float(numpy.interp(release, time, table["v(rblr)"]))
    replica_drawn = measure.integral(time, replica_stack, release, detected)
    q_replica = (measure.ramp_charge(i_replica, detected - replica_wordline, rise)
                 - measure.ramp_charge(i_replica, release - replica_wordline, rise) - replica_drawn)

    # The precharge still feeds RBLR while RELEASE rises, so the capacitance is taken from RELEASE's 90% crossing
    # to the trip, where only the stacks move it
    released = cross("v(xrep.xreplica.release)", 0.9 * vdd, "rise", release)
    if detected <= released:
        raise SimulationError(f"the replica trips {(detected - release) * 1e12:.0f} ps after its release, "
                              "inside the release's rise")
    c_replica = len(COLUMN_DISCHARGING_ROWS) * measure.charge_capacitance(time, replica_stack, table["v(rblr)"],
                                                                          released, detected)

    # A read cell's stack also waits for its storage node to recover after its wordline's charge, and the read
    # figures come from the column with the least differential
    q_row, c_bitline = charges[int(numpy.argmin(differentials))]

    # Each read's bit, just before the next edge
    for column in READ_COLUMNS:
        for index, word in enumerate((FIRST, SECOND)):
            level = float(numpy.interp(timing.edge(index + 1) - 0.2e-9, time, table[f"v(dout{column})"]))
            if (level > half) != bool((checkerboard(word) >> column) & 1):
                raise SimulationError(f"DOUT{column} reads {level:.3f} V for word {word}")

    params = {"P_VDD_V": vdd,
              "P_T_ENABLE_NS": (enable - clock) * 1e9,
              "P_T_WORDLINE_NS": (replica_wordline - enable) * 1e9,
              "P_T_LEAD_NS": (wordline - replica_wordline) * 1e9,
              "P_T_RISE_NS": rise * 1e9,
              "P_T_ROW_RISE_NS": row_rise * 1e9,
              "P_T_RELEASE_NS": (release - replica_wordline) * 1e9,
              "P_V_RELEASE_V": v_release,
              "P_C_REPLICA_FF": c_replica * 1e15,
              "P_V_DETECTOR_V": v_detector,
              "P_I_REPLICA_UA": i_replica * 1e6,
              "P_N_REPLICA_ON": float(len(COLUMN_DISCHARGING_ROWS)),
              "P_T_SAEC0_NS": (t_code - code * step) * 1e9,
              "P_T_STEP_NS": step * 1e9,
              "P_T_LATCH_NS": latch * 1e9,
              "P_T_DOUT_NS": dout * 1e9,
              "P_I_STACK_UA": i_stack * 1e6,
              "P_I_LEAK_UA": i_leak * 1e6,
              "P_N_ROWS": float(ROWS),
              "P_C_BITLINE_FF": c_bitline * 1e15,
              "P_Q_RISE_FC": q_replica * 1e15,
              "P_Q_ROW_RISE_FC": q_row * 1e15}
    checks = {"block_access_ns": (max(douts) - clock) * 1e9,
              "replica_measured_ns": (detected - replica_wordline) * 1e9,
              "block_differential_mv": min(differentials) * 1e3}
    return params, checks


def read_charge(table, column, bit, moments, current):
    """The charge that the selected cell of a column has not drawn by SE against the model's ramp at the
    current given, and the capacitance of its pair from the 90% crossing of its wordline to SE."""
    clock, wordline, rise, sense = moments
    time = table["time"]
    selected, other = ("rblb", "rbl") if bit else ("rbl", "rblb")
    net = table[f"vprobe_{selected}{column}#branch"] - table[f"vprobe_{other}{column}#branch"]
    pair = table[f"v({selected}{column})"] - table[f"v({other}{column})"]
    settled = wordline + rise
    if sense <= settled:
        raise SimulationError(f"SE comes {(sense - wordline) * 1e12:.0f} ps after the wordline, inside its rise")
    drawn = measure.integral(time, net, clock, sense)
    shortfall = measure.ramp_charge(current, sense - wordline, rise) - drawn
    return shortfall, measure.charge_capacitance(time, net, pair, settled, sense)


def open_trip(corner, name):
    """Q of the open-pull-up cell where it crosses QB in the first weak write of the staircase that flips it.

    The weakwrite bench gives the trip of the first weak write alone, and at ss code 0 leaves the cell holding.
    """
    waves = {key.lower(): value for key, value in measure.read_table(corner.folder / f"{name}.data").items()}
    time = waves["time"]
    first = WEAKWRITE.Timeline(writes=(1,), codes=CODES).weak_edge()
    rise = measure.crossing(time, waves["v(wwl)"], corner.vdd / 2, "rise", first)
    flip = measure.crossing(time, waves["v(xopen.q)"] - waves["v(xopen.qb)"], 0.0, "fall", rise)
    return float(numpy.interp(flip, time, waves["v(xopen.q)"]))


def weak_figures(corner):
    """Levels and both flip levels from the weakwrite bench's runs of the nominal cells.

    The open-pull-up cell's is its trip in the staircase. The good cell's lies between the levels that
    flip it and those that it holds at, in the staircase and with WLEV forced to VDD. Where it holds
    even there, as at tt, the lowest level is an upper bound.
    """
    run = WEAKWRITE.staircase(corner, "staircase")
    if not any(run["open_flips"]):
        raise SimulationError("the open-pull-up cell flips at no code, so it gives no trip")
    strongest = WEAKWRITE.single(corner, 0, "strongest", level=corner.vdd)
    params = {f"P_LEVEL{code}_MV": run["levels"][code] * 1e3 for code in CODES}
    params["P_FLIP_OPEN_MV"] = open_trip(corner, "staircase") * 1e3
    params["P_FLIP_GOOD_MV"] = measure.flip_level([*run["levels"], strongest["level"]],
                                                  [*run["good_flips"], strongest["good_flipped"]]) * 1e3
    return params, run


def parameters(corner, code):
    """Every parameter of the model at the corner, with the block deck's own figures and the staircase run."""
    other = other_code(code)
    blocks = corner.in_folder("blocks")
    run(blocks, "blocks", block_deck(blocks, code, other))
    params, checks = block_figures(blocks, code, other)
    weak, staircase = weak_figures(corner.in_folder("weakwrite"))
    params.update(weak)
    return params, checks, staircase


# MODEL IN ICARUS

def simulate_model(corner, params, saec, name="model"):
    """The model's access in ns from its DOUT edges, and the figures its functions print."""
    include = corner.folder / "keirow_params.svh"
    include.write_text(params_text(params, f"Generated by benches/model.py at {corner.name}; do not edit."))
    source = corner.folder / f"{name}_bench.sv"
    source.write_text(stimulus(saec))
    log = simulate(corner.folder, name, [MODEL, source], [corner.folder, MODEL.parent])
    access = model_access(log)
    return {"access_ns": access,
            "differential_mv": printed(log, "differential_mv"),
            "replica_ns": printed(log, "replica_ns"),
            "levels_mv": [printed(log, f"weak_level_mv_{code}") for code in CODES]}


# TRANSISTORS

def transistor_access(corner, saec, name):
    return ACCESS.access(corner.in_folder(name), saec, name)[0]


# MAIN

def report(params, checks, model, transistor):
    print(f"access_error_pct = {measure.error_pct(model['access_ns'], transistor):.3f}")
    print(f"access_ns = {model['access_ns']:.4f}")
    print(f"transistor_access_ns = {transistor:.4f}")
    print(f"differential_mv = {model['differential_mv']:.2f}")
    print(f"differential_error_pct = "
          f"{measure.error_pct(model['differential_mv'], checks['block_differential_mv']):.3f}")
    print(f"replica_ns = {model['replica_ns']:.4f}")
    for name, value in checks.items():
        print(f"{name} = {value:.4f}")
    for name in PARAMETERS:
        print(f"{name.lower()} = {params[name]:.6g}")


def main(arguments):
    corner = Corner()
    code = codes(corner.name, "saec")

    # CODE SWEEP
    # Every SAEC code against its own transistor run, and the weak write at every WWC code
    if arguments == ["--codes"]:
        with ThreadPoolExecutor(2) as pool:
            found = pool.submit(parameters, corner, code)
            runs = {saec: pool.submit(transistor_access, corner, saec, f"access_saec{saec}") for saec in CODES}
            params, checks, staircase = found.result()
            for saec in CODES:
                model = simulate_model(corner, params, saec, f"model_saec{saec}")
                transistor = runs[saec].result()
                print(f"access_ns_saec{saec} = {model['access_ns']:.4f}")
                print(f"transistor_access_ns_saec{saec} = {transistor:.4f}")
                print(f"access_error_pct_saec{saec} = {measure.error_pct(model['access_ns'], transistor):.3f}")
        disagreements = 0
        for wwc in CODES:
            level = model["levels_mv"][wwc]
            outcomes = {"good": (level < params["P_FLIP_GOOD_MV"], staircase["good_flips"][wwc]),
                        "open": (level < params["P_FLIP_OPEN_MV"], staircase["open_flips"][wwc])}
            print(f"level{wwc}_mv = {level:.1f}")
            for cell, (predicted, seen) in outcomes.items():
                print(f"{cell}_flips_wwc{wwc} = {int(seen)}")
                disagreements += predicted != seen
        print(f"weak_write_disagreements = {disagreements}")
        print(f"flip_open_mv = {params['P_FLIP_OPEN_MV']:.1f}")
        print(f"flip_good_mv = {params['P_FLIP_GOOD_MV']:.1f}")
        return
    if arguments:
        raise SimulationError(f"unknown arguments {' '.join(arguments)}")

    with ThreadPoolExecutor(1) as pool:
        access = pool.submit(transistor_access, corner, code, "access")
        params, checks, _ = parameters(corner, code)
        model = simulate_model(corner, params, code)
        transistor = access.result()
    report(params, checks, model, transistor)


if __name__ == "__main__":
    bench("model", lambda: main(sys.argv[1:]))
