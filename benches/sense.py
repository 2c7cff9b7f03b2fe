import re
import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.extraction import ExtractionError, joined, net_loads, subcircuit  # noqa: E402
from keirow.macro import PERIOD  # noqa: E402
from keirow.spice import (Corner, SimulationError, at_temperature, bench, codes, run,  # noqa: E402
                          temperature_ends, values)
from scripts.array_netlist import COLUMN_DISCHARGING_ROWS, COLUMNS as REPLICA_COLUMNS  # noqa: E402

ROWS = 16
CODES = 8
RAMP = 0.5e-9
EDGE = 150e-12

# The read follows one cycle that stores the read data in the far column's write flop. Its high
# phase is short, since nothing is read in it, and its low phase is the full half period, so the
# write pair is where control leaves it at 50 MHz when the read edge comes.
WRITE_EDGE = 1.5e-9
WRITE_HIGH = 1e-9
LOW_PHASE = PERIOD / 2
CLOCK_EDGE = WRITE_EDGE + WRITE_HIGH + LOW_PHASE
READ_STOP = CLOCK_EDGE + 3e-9
INPUT_DELAY = 0.2e-9

# The trip runs hold both read bitlines through 1 kohm, so the write pair cannot reach them. They
# skip the write cycle and read at TRIP_EDGE, to save most of the simulated time of a sample.
TRIP_FIRST = 0.7e-9
TRIP_HIGH = 0.2e-9
TRIP_EDGE = 1.6e-9
TRIP_AFTER_SE = 1.5e-9

# The drawn column and row that the bench stands for
COLUMN = 15
ROW = 0

# Near the trip the latch regenerates slowly at ss and -20 C, where the thresholds of its nfet and
# pfet add up to about VDD. A step left below this output split lies within a fraction of a mV of
# the trip, so its sign still serves, but more than a few such steps mean the amplifier is not deciding.
SPLIT = 0.01
UNRESOLVED = 2
TRIP_RANGE = 0.064
TRIP_STEPS = 7

# The bracket is offset by half a step so that no step sits at exactly zero, where a
# mismatch-free amplifier balances for longer than the run
TRIP_STEP = 2 * TRIP_RANGE / 2 ** TRIP_STEPS
BRACKET = (-TRIP_RANGE - TRIP_STEP / 2, TRIP_RANGE - TRIP_STEP / 2)
TIME_STEP = 20e-12
TRIP_BELOW_PRECHARGE = 0.030

# Nominal margin the SAEC search asks for, the design target plus 3 sigma of a 20 mV offset
TARGET = 0.060 + 3 * 0.020

# A read counts as resolved when the latch outputs have split by 80% of VDD within 0.5 ns of SE,
# the plan's budget for the amplifier and output latch together. Held to the amplifier alone, it
# still leaves DOUT at ss about 3 ns inside the 5 ns access limit, and a latch left balancing
# near its trip takes several times longer.
RESOLVED_SPLIT = 0.8
RESOLVE_LIMIT = 0.5e-9


class ReadFailed(SimulationError):
    pass


def pwl(steps):
    """PWL text from (time, level) steps, each level reached one edge after its time."""
    points = ["0 0", f"{RAMP:.4e} {{{steps[0][1]}*vdd}}"]
    level = steps[0][1]
    for time, new in steps[1:]:
        points.append(f"{{{time}}} {{{level}*vdd}}")
        points.append(f"{{{time}+{EDGE:.4e}}} {{{new}*vdd}}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def replica_wire(netlist_path):
    """The extracted wire of the replica wordline and bitline in fF, from the run's netlist."""
    try:
        return net_loads(netlist_path, ["RWLR", "RBLR"])
    except ExtractionError as error:
        raise SimulationError(f"replica loads: {error}") from None


def stack(name, bitline, storage, wordline):
    """One read stack with the bitcell's sizes."""
    return [f"XRS{name} {bitline} {storage} RM{name} 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 "
            "ad=0.113 as=0.113 pd=1.38 ps=1.38",
            f"XRW{name} RM{name} {wordline} VGND 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
            "ad=0.113 as=0.113 pd=1.38 ps=1.38"]


def replica(wire):
    """The replica with the drawn replica row's and column's stacks and the extracted wire of its wordline and bitline."""
    lines = ["* REPLICA",
             "XREPLICA RWLEN PCHB SAEC0 SAEC1 SAEC2 SE LCLK RWLR RBLR VDD 0 replica",
             "* Wire of the drawn replica wordline and bitline, from the extraction",
             f"CRWLR RWLR 0 {wire['RWLR']:.3f}f",
             f"CRBLR RBLR 0 {wire['RBLR']:.3f}f",
             "* Replica row and the replica column's corner cell: read gates on the replica wordline,",
             "* stacks tied off on stubs cut from the columns and held at VDD here"]
    for column in range(REPLICA_COLUMNS + 1):
        for side in ("L", "R"):
            lines += stack(f"{column}{side}", "VDD", "0", "RWLR")
    lines.append("* Replica column: RBL side on the replica bitline, RBLB side tied off on its own bitline")
    for row in range(ROWS):
        lines += stack(f"C{row}L", "RBLR", "VDD" if row in COLUMN_DISCHARGING_ROWS else "0", "RWLR")
        lines += stack(f"C{row}R", "VDD", "0", "RWLR")
    lines += ["* SAE gates of the other 15 readouts",
              "XSENP VDD SE VDD VDD sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=6.804 as=6.804 pd=50.94 ps=50.94",
              "XSENN 0 SE 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.05 as=4.05 pd=30.54 ps=30.54",
              "* LCLK gates of the other 15 readouts",
              "XLCLKP VDD LCLK VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.402 as=3.402 pd=25.74 ps=25.74",
              "XLCLKN 0 LCLK 0 0 sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=6.804 as=6.804 pd=50.94 ps=50.94",
              ""]
    return lines


def column_loads(corner):
    """Wiring of the drawn far column and accessed row, from the extracted array in signoff's netlist."""
    nets = [f"RBL{COLUMN}", f"RBLB{COLUMN}", f"WBL{COLUMN}", f"WBLB{COLUMN}", f"RWL{ROW}"]
    pairs = [(f"WBL{COLUMN}", f"RBL{COLUMN}"), (f"WBLB{COLUMN}", f"RBLB{COLUMN}")]
    try:
        found = net_loads(corner.netlist, nets, pairs)
    except ExtractionError as error:
        raise SimulationError(f"the extracted array gives no column loads: {error}") from None
    loads = {"rbl": found[nets[0]], "rblb": found[nets[1]], "wbl": found[nets[2]], "wblb": found[nets[3]],
             "rwl": found[nets[4]], "coupling": found[pairs[0]], "coupling_b": found[pairs[1]]}
    if min(loads.values()) <= 0:
        raise SimulationError(f"the extracted array gives a load of zero: {loads}")
    return loads


def bench_control(netlist_text, connections):
    """Control from the netlist as subcircuit sense_control, without the storage elements whose outputs
    the bench leaves open, and its instance with the given nets.

    Their clock gates stay on CLKI and CLKBI as lumped devices of the pass gates' width. Each 400 kit
    devices add about 7 s to the netlist expansion of a sample, and these are most of control's.
    """
    try:
        lines = joined(subcircuit(netlist_text, "control")).splitlines()
        passes = joined(subcircuit(netlist_text, "control_pass"))
    except ExtractionError as error:
        raise SimulationError(str(error)) from None
    widths = {}
    for line in passes.splitlines():
        found = re.search(r"sky130_fd_pr__([np])fet_01v8\s.*\bw=([\d.]+)", line)
        if found:
            widths[found.group(1)] = float(found.group(2))
    if set(widths) != {"n", "p"}:
        raise SimulationError("control_pass lacks an nfet or a pfet with a width")

    ports = lines[0].split()[2:]
    kept, flops, latches = [], 0, 0
    for line in lines[1:-1]:
        words = line.split()
        kind = words[-1].lower() if words and line[:1] in ("x", "X") else ""
        if kind in ("control_flop", "control_latch") and words[2] in ports and words[2] not in connections:
            flops += kind == "control_flop"
            latches += kind == "control_latch"
            continue
        kept.append(line)
    if not flops + latches:
        raise SimulationError("control has no storage element that the bench leaves open")

    # A flop puts two nfet and two pfet pass gates on each clock phase, a latch one of each
    for clock in ("CLKI", "CLKBI"):
        for kind, rail in (("n", "VSS"), ("p", "VDD")):
            width = widths[kind] * (2 * flops + latches)
            kept.append(f"XLOAD{clock}{kind.upper()} {rail} {clock} {rail} {rail} sky130_fd_pr__{kind}fet_01v8 "
                        f"w={width:.4g} l=0.15 ad={width * 0.27:.4g} as={width * 0.27:.4g} "
                        f"pd={2 * width + 0.54:.4g} ps={2 * width + 0.54:.4g}")
    used = set(" ".join(kept).split())
    ports = [port for port in ports if port in used]
    missing = [port for port in ports if port not in connections]
    if missing:
        raise SimulationError("the bench gives control no net for " + ", ".join(missing))
    return ["* Control without its unused storage elements",
            ".subckt sense_control " + " ".join(ports), *kept, ".ends sense_control",
            "XCONTROL " + " ".join(connections[port] for port in ports) + " sense_control"]


def netlist(code, loads, control_text, wire):
    lines = [".param data=1 trip=0",
             f".param first={{trip > 0.5 ? {TRIP_FIRST:.4e} : {WRITE_EDGE:.4e}}}",
             f".param high={{trip > 0.5 ? {TRIP_HIGH:.4e} : {WRITE_HIGH:.4e}}}",
             f".param edge={{trip > 0.5 ? {TRIP_EDGE:.4e} : {CLOCK_EDGE:.4e}}}",
             "",
             "* SUPPLIES",
             f"VVDD VDD 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
             "VVGND VGND_SOURCE 0 0",
             "RVGND VGND_SOURCE VGND 10",
             ""]

    # Every cell is written during the ramp with the inverse of the accessed cell, then the
    # accessed row alone takes the read data, so the unselected stacks leak against the read.
    # The data sources reach the write pair through switches of 10 ohm, which overpower the
    # write driver while control's flops power up and open before the first clock edge.
    lines += ["* CELL DATA",
              "VWWLO WWLO_SOURCE 0 " + pwl([(0, 1), ("0.7n", 0)]),
              "RWWLO WWLO_SOURCE WWLO 1k",
              "VWWLA WWLA_SOURCE 0 " + pwl([(0, 1), ("1.2n", 0)]),
              "RWWLA WWLA_SOURCE WWLA 1k",
              "VWBL WBL_SOURCE 0 " + pwl([(0, "(1-data)"), ("0.85n", "data")]),
              "VWBLB WBLB_SOURCE 0 " + pwl([(0, "data"), ("0.85n", "(1-data)")]),
              "VDATA DATA 0 " + pwl([(0, 1), ("1.25n", 0)]),
              "SWBL WBL_SOURCE WBL DATA 0 data_switch",
              "SWBLB WBLB_SOURCE WBLB DATA 0 data_switch",
              ".model data_switch sw vt=0.5 vh=0 ron=10 roff=1e12",
              ""]

    # The write cycle stores the read data in the flop, and the read cycle's data is its inverse, so
    # an enabled write driver swings both write bitlines against the read at the read edge. The trip
    # runs leave out the write cycle's clock pulse and read from the start.
    changed = f"first+high+{INPUT_DELAY:.4e}"
    lines += ["* CLOCK AND INPUTS",
              "VCLK CLK_SOURCE 0 " + pwl([(0, 0), ("first", "(1-trip)"), ("first+high", 0), ("edge", 1)]),
              "RCLK CLK_SOURCE CLK 200",
              "VRE RE_SOURCE 0 " + pwl([(0, "trip"), (changed, 1)]),
              "RRE RE_SOURCE RE 1k",
              "VWE WE_SOURCE 0 {vdd}",
              "RWE WE_SOURCE WE 1k",
              "VDIN DIN_SOURCE 0 " + pwl([(0, "data"), (changed, "(1-data)")]),
              "RDIN DIN_SOURCE DIN 1k",
              "VLOW LOW 0 0",
              "VADDRESS ADDRESS_SOURCE 0 {(1-trip)*vdd}",
              "RADDRESS ADDRESS_SOURCE ADDRESS 1k"]
    for bit in range(3):
        lines += [f"VSAEC{bit} SAEC{bit}_SOURCE 0 {{{(code >> bit) & 1}*vdd}}",
                  f"RSAEC{bit} SAEC{bit}_SOURCE SAEC{bit} 1k"]
    lines.append("")

    connections = {"CLK": "CLK", "RE": "RE", "WE": "WE", f"DIN{COLUMN}": "DIN", "SE": "SE", "PCHB": "PCHB",
                   "RWLEN": "RWLEN", "WWLEN": "WWLEN", "WEN": "WEN", "WIN": "WIN", f"DQ{COLUMN}": "DQ",
                   "VDD": "VDD", "VSS": "0"}
    lines += ["* CONTROL",
              *bench_control(control_text, connections),
              "* Enable inputs of the other 15 row drivers",
              "XRWLP VDD RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.402 as=3.402 pd=25.74 ps=25.74",
              "XRWLN 0 RWLEN 0 0 sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.103 as=5.103 pd=38.34 ps=38.34",
              "* Precharge gates of the other 15 readouts",
              "XPCHP VDD PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 ad=8.505 as=8.505 pd=63.54 ps=63.54",
              "* Enable and window inputs of the other 15 write drivers",
              "XWENP VDD WEN VDD VDD sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=6.804 as=6.804 pd=50.94 ps=50.94",
              "XWENN 0 WEN 0 0 sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.402 as=3.402 pd=25.74 ps=25.74",
              "XWINP VDD WIN VDD VDD sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=6.804 as=6.804 pd=50.94 ps=50.94",
              "XWINN 0 WIN 0 0 sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.402 as=3.402 pd=25.74 ps=25.74",
              ""]

    lines += ["* ACCESSED ROW",
              "* Sizes of the decoder's read row driver",
              "XRDPA RWLN ADDRESS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22",
              "XRDPB RWLN ADDRESS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22",
              "XRDPC RWLN RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22",
              "XRDNA RWLN ADDRESS RDM1 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.340 as=0.340 pd=3.06 ps=3.06",
              "XRDNB RDM1 ADDRESS RDM2 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.340 as=0.340 pd=3.06 ps=3.06",
              "XRDNC RDM2 RWLEN 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.340 as=0.340 pd=3.06 ps=3.06",
              "XRDP RWLA RWLN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54",
              "XRDN RWLA RWLN 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54",
              "* Read-wordline gates of the other 15 columns, and the drawn row's wire",
              "XRWLOAD VGND RWLA VGND 0 sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.402 as=3.402 pd=25.74 ps=25.74",
              f"CRWLA RWLA 0 {loads['rwl']:.4g}f",
              ""]

    # The column's wire capacitances are the drawn ones, with each write bitline's coupling to its
    # read bitline taken out of both totals and placed between them
    lines.append("* FAR COLUMN")
    lines.append("XCELL0 WWLA RWLA WBL WBLB RBL RBLB VDD 0 VGND bitcell")
    for row in range(1, ROWS):
        lines.append(f"XCELL{row} WWLO 0 WBL WBLB RBL RBLB VDD 0 VGND bitcell")
    lines += [f"CRBL RBL 0 {loads['rbl'] - loads['coupling']:.4g}f",
              f"CRBLB RBLB 0 {loads['rblb'] - loads['coupling_b']:.4g}f",
              f"CWBL WBL 0 {loads['wbl'] - loads['coupling']:.4g}f",
              f"CWBLB WBLB 0 {loads['wblb'] - loads['coupling_b']:.4g}f",
              f"CCOUPLE WBL RBL {loads['coupling']:.4g}f",
              f"CCOUPLEB WBLB RBLB {loads['coupling_b']:.4g}f",
              "XREADOUT RBL RBLB PCHB SE LCLK DOUT VDD 0 readout",
              "CDOUT DOUT 0 20f",
              "",
              "* WRITE DRIVER",
              "XWRITE DQ WEN WIN LOW LOW WBL WBLB VDD 0 write_driver",
              ""]

    # The trip search holds the bitlines through 1 kohm, which is opened to 1 Tohm for the reads
    lines += ["* TRIP SOURCES",
              "VFORCEL FORCEL 0 0",
              "RFORCEL FORCEL RBL {trip > 0.5 ? 1e3 : 1e12}",
              "VFORCER FORCER 0 0",
              "RFORCER FORCER RBLB {trip > 0.5 ? 1e3 : 1e12}",
              ""]

    lines += replica(wire)
    return lines


def control(vdd):
    half = vdd / 2
    after = f"td={CLOCK_EDGE:.4e}"

    # Vectors live in the plot of their run, so results carried between runs are variables
    def read(name, data, bitlines):
        figures = ("edge", "wordline", "replica_wordline", "replica", "se", "diff", "dout", "swing")
        return [*([f"alterparam data={data}", "reset"] if data != 1 else []),
                f"tran {TIME_STEP:.4e} {READ_STOP:.4e}",
                f"meas tran edge_{name} when v(rwlen)={half} rise=1 {after}",
                f"meas tran wordline_{name} when v(rwla)={half} rise=1 {after}",
                f"meas tran replica_wordline_{name} when v(rwlr)={half} rise=1 {after}",
                f"meas tran replica_{name} when v(rblr)={half} fall=1 {after}",
                f"meas tran se_{name} when v(se)={half} rise=1 {after}",
                f"let bitlines = {bitlines}",
                f"meas tran diff_{name} find bitlines at=$&se_{name}",
                "let pair = v(wbl) - v(wblb)",
                f"meas tran pair_edge_{name} find pair at={CLOCK_EDGE:.4e}",
                f"meas tran pair_se_{name} find pair at=$&se_{name}",
                f"let swing_{name} = abs(pair_se_{name} - pair_edge_{name})",
                f"let dout_{name} = v(dout)[length(v(dout))-1]",
                f"wrdata latch_{name}.data v(se) v(xreadout.sal) v(xreadout.sar)",
                *[f'set {figure}_{name} = "$&{figure}_{name}"' for figure in figures],
                *[f"echo {figure}_{name} = ${figure}_{name}" for figure in figures],
                "destroy all"]

    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += read("one", 1, "v(rbl) - v(rblb)")
    lines += read("zero", 0, "v(rblb) - v(rbl)")

    # The trip is searched with the pair centred where a read with the design target differential
    # leaves it. The midpoint of a full swing would sit near VDD/2, where no small differential is
    # ever sensed and the nfet pair is too slow to decide at ss.
    lines += [f"set common = {vdd - TRIP_BELOW_PRECHARGE:.4f}",
              f"let stop = $se_one + {TRIP_AFTER_SE - (CLOCK_EDGE - TRIP_EDGE):.4e}",
              'set stop = "$&stop"',
              f"set low = {BRACKET[0]:.5f}",
              f"set high = {BRACKET[1]:.5f}",
              "set unresolved = 0",
              "alterparam trip=1",
              "reset",
              f"repeat {TRIP_STEPS}",
              "let middle = ($low + $high) / 2",
              "let left = $common + middle / 2",
              "let right = $common - middle / 2",
              'set middle = "$&middle"',
              "alter vforcel dc=$&left",
              "alter vforcer dc=$&right",
              f"tran {TIME_STEP:.4e} $stop",
              "let decision = v(xreadout.sar)[length(v(xreadout.sar))-1] - v(xreadout.sal)[length(v(xreadout.sal))-1]",
              f"if abs(decision) < {SPLIT}",
              "let unresolved = $unresolved + 1",
              'set unresolved = "$&unresolved"',
              "end",
              "if decision > 0",
              'set high = "$middle"',
              "else",
              'set low = "$middle"',
              "end",
              "destroy all",
              "end",
              "let trip = ($low + $high) / 2",
              "echo trip = $&trip",
              "echo common = $common",
              "echo unresolved = $unresolved",
              ".endc"]
    return lines


def sample(corner, code, name="sense"):
    """One session: both reads on the far column, then the sense amplifier's trip on the same draw."""
    body = (netlist(code, column_loads(corner), corner.netlist.read_text(), replica_wire(corner.netlist))
            + control(corner.vdd))
    log = run(corner, name, "\n".join(body))
    figures = values(log, "edge_one", "wordline_one", "replica_wordline_one", "replica_one", "se_one",
                     "diff_one", "dout_one", "diff_zero", "dout_zero", "swing_one", "swing_zero", "trip", "unresolved")

    if figures["dout_one"] < 0.8 * corner.vdd or figures["dout_zero"] > 0.2 * corner.vdd:
        raise ReadFailed(f"{name}: DOUT read {figures['dout_one']:.3f} V for a 1 and "
                         f"{figures['dout_zero']:.3f} V for a 0")
    if figures["unresolved"] > UNRESOLVED:
        raise SimulationError(f"{name}: the sense amplifier did not resolve in "
                              f"{figures['unresolved']:.0f} of {TRIP_STEPS} trip steps")
    if not BRACKET[0] + TRIP_STEP < figures["trip"] < BRACKET[1] - TRIP_STEP:
        raise SimulationError(f"{name}: trip point outside +-{TRIP_RANGE * 1e3:.0f} mV")
    if figures["diff_one"] <= 0 or figures["diff_zero"] <= 0:
        raise SimulationError(f"{name}: bitline differential has the wrong sign at sense enable")

    figures["margin"] = measure.sense_margin(figures["diff_one"], figures["diff_zero"], figures["trip"])
    figures["resolve"] = measure.slower_resolution(resolution(corner, "one", "sar", "sal"),
                                                   resolution(corner, "zero", "sal", "sar"))
    return figures


def resolution(corner, name, high, low):
    """Time from SE to the latch split of one read, where high is the output that stays up."""
    table = {key.lower(): value for key, value in
             measure.read_table(corner.folder / f"latch_{name}.data").items()}
    columns = ["time", "v(se)", f"v(xreadout.{high})", f"v(xreadout.{low})"]
    missing = [column for column in columns if column not in table]
    if missing:
        raise SimulationError(f"latch_{name}.data lacks " + ", ".join(missing))
    return measure.resolve_time(*(table[column] for column in columns), corner.vdd,
                                RESOLVED_SPLIT, after=CLOCK_EDGE)


def search_saec(corner):
    """The shortest SAEC code whose nominal margin reaches the target with the latch resolved in time,
    at the corner's own temperature and at both ends of the range."""
    # A part is trimmed once and then runs across the whole range, so every code is judged at
    # its worst temperature. At fs the margin at 85 C lies about two codes below that at -20 C.
    temps = sorted({corner.temp, *temperature_ends()})
    runs = {temp: corner if temp == corner.temp else at_temperature(corner, temp) for temp in temps}
    found = []
    for code in range(CODES):
        results = []
        for temp, own in runs.items():
            try:
                figures = sample(own, code, name=f"saec{code}")
            except (ReadFailed, measure.UnresolvedError) as error:
                found.append(f"{code} at {temp:g} C: {error}")
                break
            margin, resolve = figures["margin"], figures["resolve"]
            found.append(f"{code} at {temp:g} C: {margin * 1e3:.1f} mV, {resolve * 1e9:.3f} ns")
            if margin < TARGET or resolve > RESOLVE_LIMIT:
                break
            results.append((margin, resolve, temp))
        else:
            margin, _, temp = min(results)
            return {"code": code, "margin_mv": margin * 1e3, "temp": temp,
                    "resolve_ns": max(resolve for _, resolve, _ in results) * 1e9, "tried": found}
    raise SimulationError(f"no SAEC code reaches {TARGET * 1e3:.0f} mV resolved within "
                          f"{RESOLVE_LIMIT * 1e9:.1f} ns at {corner.name} ({'; '.join(found)})")


def main():
    corner = Corner()
    figures = sample(corner, codes(corner.name, "saec"))
    edge = figures["edge_one"]
    print(f"margin_mv = {figures['margin'] * 1e3:.2f}")
    print(f"diff_one_mv = {figures['diff_one'] * 1e3:.2f}")
    print(f"diff_zero_mv = {figures['diff_zero'] * 1e3:.2f}")
    print(f"trip_mv = {figures['trip'] * 1e3:.2f}")
    print(f"resolve_ns = {figures['resolve'] * 1e9:.3f}")
    print(f"write_swing_mv = {max(figures['swing_one'], figures['swing_zero']) * 1e3:.1f}")
    print(f"wordline_far_ns = {(figures['wordline_one'] - edge) * 1e9:.3f}")
    print(f"replica_wordline_ns = {(figures['replica_wordline_one'] - edge) * 1e9:.3f}")
    print(f"replica_ns = {(figures['replica_one'] - edge) * 1e9:.3f}")
    print(f"se_ns = {(figures['se_one'] - edge) * 1e9:.3f}")


if __name__ == "__main__":
    bench("sense", main)
