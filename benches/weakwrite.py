import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import spice  # noqa: E402
from keirow.extraction import ExtractionError, joined, subcircuit  # noqa: E402
from keirow.macro import EDGE, PERIOD, RAMP  # noqa: E402
from keirow.measure import (MeasureError, bitline_timing, crossing, holding_code, read_table,  # noqa: E402
                            weak_write_misses, widest_reach, write_margin)

FIRST_EDGE = 5e-9
# Delay of control from the falling clock to WWLEN, which the stand-in pulse reproduces
STANDIN_DELAY = 0.83e-9
ROWS = 16
COLUMNS = 16
CODES = 8

# TE is raised this long before the rising edge of the weak-write cycle. WLEV with its 16 leg
# gates settles to a quarter step within 11.2 ns at every corner, see tap_settle().
TE_LEAD = 20e-9

# Cycle 0 writes a 1 into every cell of the two bench columns. TE rises once that write
# pulse is over, and the weak write of a 0 into the bench row follows TE_LEAD later.
FIRST_PULSE_END = PERIOD / 2 + 8e-9

# Transients run at once on one pool, each holding one core
PARALLEL = 2


class BenchError(RuntimeError):
    pass


# BENCH CELLS

def _bitcell(netlist_text):
    try:
        lines = joined(subcircuit(netlist_text, "bitcell")).splitlines()
    except ExtractionError:
        raise BenchError("the netlist has no bitcell subcircuit") from None
    pull_ups = [index for index, line in enumerate(lines)
                if re.match(r"^\s*x", line, re.I) and "pfet" in line.lower()
                and line.split()[1].lower() == "q"]
    if len(pull_ups) != 1:
        raise BenchError(f"expected one pfet with its drain on Q in bitcell, found {len(pull_ups)}")
    return lines, pull_ups[0]


def _renamed(lines, name, parameters=""):
    lines[0] = re.sub(r"(?i)^\.subckt\s+bitcell\b", f".subckt {name}", lines[0]) + parameters
    lines[-1] = f".ends {name}"
    return "\n".join(lines)


def open_pullup_cell(netlist_text):
    """The bitcell subcircuit with the pull-up of Q removed, renamed bitcell_open_pullup."""
    lines, pull_up = _bitcell(netlist_text)
    del lines[pull_up]
    return _renamed(lines, "bitcell_open_pullup")


def weak_pullup_cell(netlist_text):
    """The bitcell with a resistor of 'ohms' in the drain of the pull-up of Q, named bitcell_weak_pullup."""
    lines, pull_up = _bitcell(netlist_text)
    fields = lines[pull_up].split()
    fields[1] = "QWEAK"
    lines[pull_up] = " ".join(fields)
    lines.insert(pull_up + 1, "RWEAK QWEAK Q {ohms}")
    return _renamed(lines, "bitcell_weak_pullup", " ohms=1k")


# STIMULUS

class Timeline:
    """Normal writes of the given data with TE low, then one weak write of a 0 per code with TE high."""

    def __init__(self, writes=(1,), codes=(0,)):
        if not writes or not codes:
            raise BenchError("a run needs at least one normal write and one weak write")
        self.writes = list(writes)
        self.codes = list(codes)
        last_pulse_end = (len(self.writes) - 1) * PERIOD + FIRST_PULSE_END
        self.first_weak = math.ceil((last_pulse_end + TE_LEAD) / PERIOD)

    def edge(self, cycle):
        return FIRST_EDGE + cycle * PERIOD

    def weak_edge(self, index=0):
        return self.edge(self.first_weak + index)

    def te_rise(self):
        return self.weak_edge() - TE_LEAD

    def stop(self):
        return self.weak_edge(len(self.codes) - 1) + PERIOD

    def cycle_values(self):
        """WE and DIN for every cycle up to the last weak write."""
        enables, data = [], []
        for cycle in range(self.first_weak + len(self.codes)):
            if cycle < len(self.writes):
                enables.append(1)
                data.append(self.writes[cycle])
            elif cycle < self.first_weak:
                enables.append(0)
                data.append(0)
            else:
                enables.append(1)
                data.append(0)
        return enables, data


def pwl(steps, vdd):
    points = [(0.0, steps[0][1])]
    for time, level in steps[1:]:
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level))
    return "pwl(" + " ".join(f"{time:.4e} {level * vdd:.4g}" for time, level in points) + ")"


def cycle_pwl(timeline, values, vdd):
    # Each cycle's value is set up three quarters of a period before its rising edge
    steps = [(0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            steps.append((timeline.edge(cycle - 1) + PERIOD / 4, values[cycle]))
    return pwl(steps, vdd)


def source(name, node, text, resistance="1k"):
    return [f"V{name} {node}_SOURCE 0 {text}", f"R{name} {node}_SOURCE {node} {resistance}"]


def deck(corner, cell_text, name, timeline, level=None, width=None, weak=None):
    """The weak-write transient, with WLEV from the string or forced to a level in volts.

    With a width in seconds, a stand-in pulse of that width replaces the write pulse of control
    in the first weak-write cycle. With weak, a resistance in ohms, a cell with that resistance
    in the drain of its pull-up replaces the open-pull-up cell, and the row's other 14 cells
    take the same data as the bench columns.
    """
    vdd = corner.vdd
    enables, data = timeline.cycle_values()

    lines = [cell_text, "",
             "* SUPPLIES",
             f"VVDD VDD 0 pwl(0 0 0.2n 0 {0.2e-9 + RAMP:.4e} {vdd:g})",
             "VVSS VSS 0 0",
             "VVGND VGND_SOURCE 0 0",
             "RVGND VGND_SOURCE VGND 10",
             "",
             "* CLOCK AND INPUTS",
             *source("CLK", "CLK", f"pulse(0 {vdd:g} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
                                   f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})", "200"),
             *source("WE", "WE", cycle_pwl(timeline, enables, vdd)),
             *source("DIN", "DIN", cycle_pwl(timeline, data, vdd)),
             *source("TE", "TE", pwl([(0, 0), (timeline.te_rise(), 1)], vdd)),
             *source("LOW", "LOW", "0"),
             *source("HIGH", "HIGH", f"{vdd:g}"),
             ]

    # The code steps at the rising edge of each weak-write cycle, 10 ns before its wordline opens
    for bit in range(3):
        steps = [(0, (timeline.codes[0] >> bit) & 1)]
        for index in range(1, len(timeline.codes)):
            steps.append((timeline.weak_edge(index), (timeline.codes[index] >> bit) & 1))
        lines += source(f"WWC{bit}", f"WWC{bit}", pwl(steps, vdd))

    # The bench's rows other than row 0 are written by a source pulse in cycle 0 only
    rest = FIRST_EDGE + PERIOD / 2 + 0.3e-9
    lines += source("WWLREST", "WWLREST", pwl([(0, 0), (rest, 1), (rest + 2.5e-9, 0)], vdd))

    row_data = ["DIN"] * 16 if weak is not None else ["DIN", "DIN"] + ["LOW"] * 14
    lines += ["",
              "* CONTROL",
              "XCONTROL CLK LOW LOW LOW LOW LOW WE LOW LOW LOW LOW",
              "+ " + " ".join(row_data),
              "+ LOW PCHB RWLEN RAL0 RAL1 RAL2 RAL3 WWLEN WAQ0 WAQ1 WAQ2 WAQ3 WEN WIN",
              "+ " + " ".join(f"DQ{bit}" for bit in range(16)) + " VDD VSS control",
              "",
              "* WORDLINE DRIVER",
              f"XWLN {'WWLEN' if width is None else 'WWLSTANDIN'} HIGH HIGH WWLN VDD VSS weakwrite_nand3",
              "XWLP WWL WWLN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54",
              "XWLD WWL WWLN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54",
              "CWWL WWL 0 15f",
              ""]
    if width is not None:
        start = timeline.weak_edge() + PERIOD / 2 + STANDIN_DELAY
        lines += source("WWLSTANDIN", "WWLSTANDIN",
                        pwl([(0, 0), (FIRST_EDGE + PERIOD / 2 + STANDIN_DELAY, 1),
                             (FIRST_EDGE + PERIOD / 2 + STANDIN_DELAY + 3e-9, 0),
                             (start, 1), (start + width, 0)], vdd)) + [""]
    lines += ["* TAP STRING"]
    if level is None:
        lines += ["XTAPS TE WWC0 WWC1 WWC2 WLEV VDD VSS tap_string"]
    else:
        te_rise = timeline.te_rise()
        lines += source("WLEV", "WLEV", f"pwl(0 0 {te_rise:.4e} 0 {te_rise + EDGE:.4e} {level:.4g})", "10")

    lines += ["", "* BENCH COLUMNS",
              "XGOOD WWL LOW WBL0 WBLB0 VSS VSS VDD VSS VGND bitcell",
              "XOPEN WWL LOW WBL1 WBLB1 VSS VSS VDD VSS VGND " +
              ("bitcell_open_pullup" if weak is None else f"bitcell_weak_pullup ohms={weak:.6g}")]
    for column in (0, 1):
        for row_index in range(1, ROWS):
            lines.append(f"XC{row_index}_{column} WWLREST LOW WBL{column} WBLB{column} VSS VSS "
                         "VDD VSS VGND bitcell")

    # The read ports are off, so their bitlines sit on VSS
    lines += ["", "* ROW LOAD"]
    for column in range(2, COLUMNS):
        lines.append(f"XROW{column} WWL LOW WBL{column} WBLB{column} VSS VSS VDD VSS VGND bitcell")

    lines += ["", "* WRITE DRIVERS"]
    for column in range(COLUMNS):
        lines += [f"XW{column} DQ{column} WEN WIN TE WLEV WBL{column} WBLB{column} VDD VSS write_driver",
                  f"CWBL{column} WBL{column} 0 10f", f"CWBLB{column} WBLB{column} 0 10f"]

    saved = ["v(wwl)", "v(wlev)", "v(wbl0)", "v(wblb0)", "v(wbl1)", "v(wblb1)", "v(xgood.q)", "v(xgood.qb)",
             "v(xopen.q)", "v(xopen.qb)"]
    # Bypass skips the evaluation of devices whose voltages have not moved, mostly the idle cells of
    # the two columns and the row. It took a third off each run at tt and moved no figure by more
    # than a few ps or mV.
    lines += ["", "* ANALYSIS",
              ".options klu bypass=1",
              f".tran 10p {timeline.stop():.4e} 0 0.2n",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(saved),
              "run",
              f"wrdata {name}.data " + " ".join(saved),
              ".endc"]
    return "\n".join(lines)


GATES = """
.subckt weakwrite_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
.ends weakwrite_nand3
"""


# FIGURES

def _flipped(at, cell, moment, value=1):
    high = at(f"v({cell}.q)", moment) > at(f"v({cell}.qb)", moment)
    return high != bool(value)


def figures(corner, name, timeline, open_may_be_lost=False):
    """One run's outcome from its waveforms, in SI units, with a list per weak-write cycle.

    With open_may_be_lost, an open-pull-up cell that lost its data before the weak write is
    reported as open_lost rather than refused, and its flips are then left out.
    """
    waves = {key.lower(): value for key, value in
             read_table(corner.folder / f"{name}.data").items()}
    time = waves["time"]
    vdd = corner.vdd

    def at(node, moment):
        return float(numpy.interp(moment, time, waves[node]))

    # NORMAL WRITES
    writes = [(timeline.edge(cycle), value) for cycle, value in enumerate(timeline.writes)
              if cycle > 0 and value != timeline.writes[cycle - 1]]
    result = {}
    if writes:
        result["write_margin"] = write_margin(time, waves["v(wwl)"], waves["v(xgood.q)"],
                                              waves["v(xgood.qb)"], vdd, writes)
        result["bitline_lead"], result["bitline_release"] = bitline_timing(
            time, waves["v(wwl)"], waves["v(wbl0)"], waves["v(wblb0)"], vdd, writes)

    # WEAK WRITES
    first = crossing(time, waves["v(wwl)"], vdd / 2, "rise", timeline.weak_edge())
    last = timeline.writes[-1]
    if _flipped(at, "xgood", first, last):
        raise BenchError("the good cell does not hold its data when the weak write starts")
    open_lost = _flipped(at, "xopen", first, last)
    if open_lost and not open_may_be_lost:
        raise BenchError("the open-pull-up cell lost its data before the weak write")

    cells = ["xgood", "xopen"]
    flips = {cell: [] for cell in cells}
    result.update(levels=[], wlevs=[], widths=[], good_lows=[])
    for index in range(len(timeline.codes)):
        edge = timeline.weak_edge(index)
        falling = edge + PERIOD / 2
        rise = crossing(time, waves["v(wwl)"], vdd / 2, "rise", edge)
        fall = crossing(time, waves["v(wwl)"], vdd / 2, "fall", rise)
        end = edge + PERIOD - 0.2e-9
        if fall > end - 1e-9:
            raise BenchError(f"the write wordline closes {(end - fall) * 1e9:.2f} ns before the next edge")
        for cell in cells:
            flips[cell].append(_flipped(at, cell, end, last))
        window = (time >= rise) & (time <= end)
        result["good_lows"].append(float(waves["v(xgood.q)"][window].min()))
        # read at the falling clock edge, before the wordline opens
        result["levels"].append(at("v(wbl1)", falling))
        result["wlevs"].append(at("v(wlev)", falling))
        result["widths"].append(fall - rise)

    result["good_flips"] = flips["xgood"]
    result["open_flips"] = flips["xopen"]
    result["open_lost"] = open_lost

    # First weak write, which is the whole run in CI
    result["good_flipped"] = result["good_flips"][0]
    result["open_flipped"] = result["open_flips"][0]
    result["good_low"] = result["good_lows"][0]
    result["level"] = result["levels"][0]
    result["wlev"] = result["wlevs"][0]
    result["wwl_width"] = result["widths"][0]
    if result["open_flipped"] and not open_lost:
        difference = waves["v(xopen.q)"] - waves["v(xopen.qb)"]
        flip = crossing(time, difference, 0.0, "fall", first)
        result["open_flip_time"] = flip - first
        result["open_trip"] = at("v(xopen.q)", flip)
    return result


def cells(corner):
    text = corner.netlist.read_text()
    return "\n".join([open_pullup_cell(text), weak_pullup_cell(text), GATES])


def simulate(corner, name, timeline, level=None, width=None, weak=None, open_may_be_lost=False):
    spice.run(corner, name, deck(corner, cells(corner), name, timeline, level, width, weak))
    return figures(corner, name, timeline, open_may_be_lost)


def single(corner, code, name, level=None, width=None):
    return simulate(corner, name, Timeline(codes=[code]), level, width)


# LIMITS OF THE WEAK WRITE

def minimum_width(corner, code, low=0.1e-9, high=4e-9, steps=7):
    """The shortest stand-in write pulse, at 50% of the wordline, that still flips the open cell."""
    if not single(corner, code, "width_high", width=high)["open_flipped"]:
        raise BenchError(f"the open-pull-up cell does not flip with a {high * 1e9:.1f} ns pulse")
    shortest = high
    for step in range(steps):
        middle = (low + high) / 2
        run = single(corner, code, f"width{step}", width=middle)
        if run["open_flipped"]:
            high, shortest = middle, run["wwl_width"]
        else:
            low = middle
    return shortest


SETTLE = """
* SUPPLIES AND INPUTS
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VTE TE_SOURCE 0 pwl(0 0 {rise:.4e} 0 {edge:.4e} {vdd})
RTE TE_SOURCE TE 1k
VWEN WEN_SOURCE 0 {vdd}
RWEN WEN_SOURCE WEN 1k
VLOW LOW_SOURCE 0 0
RLOW LOW_SOURCE LOW 1k
{codes}

* STRING AND LEGS
* The window follows WEN, so the two drivers pull their bitlines low before TE rises as well
XTAPS TE WWC0 WWC1 WWC2 WLEV VDD VSS tap_string
XW0 LOW WEN WEN TE WLEV WBL0 WBLB0 VDD VSS write_driver
XW1 LOW WEN WEN TE WLEV WBL1 WBLB1 VDD VSS write_driver
CWBL0 WBL0 0 20f
CWBL1 WBL1 0 20f
{others}

.options klu
.tran 10p {stop:.4e} 0 0.2n
.control
set wr_singlescale
set wr_vecnames
save v(wlev)
run
wrdata {name}.data v(wlev)
.endc
"""


def tap_settle(corner, code, fraction=0.25, rise=5e-9, stop=150e-9):
    """Time from TE rising until WLEV stays within a fraction of one step of its final value.

    The step is the final difference to the neighbouring code, run alongside.
    """
    def run(value):
        bits = [(value >> bit) & 1 for bit in range(3)]
        codes = "\n".join(f"VWWC{bit} WWC{bit}_SOURCE 0 {bits[bit] * corner.vdd:g}\n"
                          f"RWWC{bit} WWC{bit}_SOURCE WWC{bit} 1k" for bit in range(3))
        others = "\n".join(f"XW{column} LOW LOW LOW TE WLEV WBL{column} WBLB{column} VDD VSS write_driver"
                           for column in range(2, COLUMNS))
        name = f"settle{value}"
        spice.run(corner, name, SETTLE.format(vdd=f"{corner.vdd:g}", rise=rise, edge=rise + EDGE,
                                              codes=codes, others=others, stop=stop, name=name))
        waves = {key.lower(): value for key, value in read_table(corner.folder / f"{name}.data").items()}
        return waves["time"], waves["v(wlev)"]

    with ThreadPoolExecutor(PARALLEL) as pool:
        (time, level), (_, neighbour) = pool.map(run, (code, code ^ 1))
    step = abs(level[-1] - neighbour[-1])
    outside = numpy.nonzero(numpy.abs(level - level[-1]) > fraction * step)[0]
    if len(outside) == 0 or time[outside[-1]] > stop - 20e-9:
        raise BenchError("WLEV does not settle within the run")
    return time[outside[-1] + 1] - rise, step


# CODE SEARCH

# Pull-up drain resistances that bound the reach search, in ohms
REACH_LOW = 1e3
REACH_HIGH = 500e3
REACH_FIRST = 7
# A bracket closes at 3%, below the 8 to 25% that one code step moved the reach at fs
REACH_RATIO = 1.03
# Bound the search by the runs that it needs at most, the first points and then, for every code
# on its own, the bisections that take one step between first points down to REACH_RATIO
REACH_STEPS = math.ceil(math.log2(math.log(REACH_HIGH / REACH_LOW) / (REACH_FIRST - 1) / math.log(REACH_RATIO)))
REACH_RUNS = REACH_FIRST + CODES * REACH_STEPS


def staircase(corner, name, weak=None, open_may_be_lost=False):
    """Weak writes at every code in rising order after one normal write of a 1."""
    return simulate(corner, name, Timeline(writes=(1,), codes=range(CODES)), weak=weak,
                    open_may_be_lost=open_may_be_lost)


def brackets(resistances, flips):
    """For each code, the largest resistance that holds and the smallest that flips."""
    found = []
    for code in range(CODES):
        holding = [value for value, flipped in zip(resistances, flips) if not flipped[code]]
        flipping = [value for value, flipped in zip(resistances, flips) if flipped[code]]
        found.append((max(holding, default=None), min(flipping, default=None)))
    return found


def checked(bounds):
    """The brackets, refused where a cell flips at the low end or a stronger cell flips before a weaker one."""
    for code, (low, high) in enumerate(bounds):
        if low is None:
            raise BenchError(f"at code {code} a cell of {REACH_LOW / 1e3:g} kohm flips")
        if high is not None and low > high:
            raise BenchError(f"at code {code} a cell of {low / 1e3:.2f} kohm holds "
                             f"while one of {high / 1e3:.2f} kohm flips")
    return bounds


def next_points(bounds, count=PARALLEL, ratio=REACH_RATIO):
    """Geometric middles of the widest brackets still open, one for each distinct bracket."""
    spans = sorted({bound for bound in bounds if None not in bound and bound[1] > bound[0] * ratio},
                   key=lambda bound: -bound[1] / bound[0])
    return [math.sqrt(low * high) for low, high in spans[:count]]


def reach(corner, pool):
    """Pull-up drain resistance at which a nominal cell just flips, in ohms, at each code.

    Each run holds one weak cell in the bench column of the open-pull-up cell, with the 15
    other cells of the row good on the shared string, and steps through every code. The runs
    go two at a time on the given pool. A code at which even REACH_HIGH holds has no reach (None).
    """
    tried, flips = [], []

    def run(ohms):
        return staircase(corner, f"reach_{ohms / 1e3:.4g}k", weak=ohms)["open_flips"]

    points = list(numpy.geomspace(REACH_LOW, REACH_HIGH, REACH_FIRST))
    while points:
        if len(tried) + len(points) > REACH_RUNS:
            raise BenchError(f"the reach is not resolved to {REACH_RATIO:g} within {REACH_RUNS} runs")
        tried += points
        flips += list(pool.map(run, points))
        # The search's record in the run's log
        first = len(tried) - len(points)
        for number, ohms in enumerate(points, first + 1):
            codes = "".join(str(code) for code in range(CODES) if flips[number - 1][code]) or "none"
            print(f"reach run {number}: {ohms / 1e3:.2f} kohm flips at codes {codes}", file=sys.stderr)
        bounds = checked(brackets(tried, flips))
        points = next_points(bounds)
    return [None if high is None else math.sqrt(low * high) for low, high in bounds]


def search_wwc(corner):
    """Nominal figures behind the code rule: reach, level and window at every code.

    The reach of each code is the widest of those at the corner's own temperature and at both
    ends of the range, since a part trimmed once is screened at any temperature in it.
    """
    temps = sorted({corner.temp, *spice.temperature_ends()})
    runs = {temp: corner if temp == corner.temp else spice.at_temperature(corner, temp) for temp in temps}

    # The levels and the working codes come from the open-pull-up cell's staircase at the
    # corner's own temperature, which takes a place beside the first reach runs
    with ThreadPoolExecutor(PARALLEL) as pool:
        levels = pool.submit(staircase, corner, "levels")
        by_temp = {}
        for temp, own in runs.items():
            print(f"reach at {temp:g} C", file=sys.stderr)
            by_temp[temp] = reach(own, pool)
        first = levels.result()
    working = [code for code in range(CODES)
               if not first["good_flips"][code] and first["open_flips"][code]]
    if not working:
        raise BenchError(f"no weak-write code works at {corner.name}: " + ", ".join(
            f"{code} good {'flips' if first['good_flips'][code] else 'holds'} open "
            f"{'flips' if first['open_flips'][code] else 'holds'}" for code in range(CODES)))
    if working != list(range(working[0], working[-1] + 1)):
        raise BenchError(f"the working codes at {corner.name} are not contiguous: {working}")

    runs = [{"good_flipped": first["good_flips"][code], "open_flipped": first["open_flips"][code],
             "level": first["levels"][code], "wlev": first["wlevs"][code]} for code in range(CODES)]
    good_edge, open_edge = level_edges(corner, runs, working)
    ohms = widest_reach(by_temp.values())
    return {"reach_kohm": [None if value is None else value / 1e3 for value in ohms],
            "reach_by_temp_kohm": {temp: [None if value is None else value / 1e3 for value in found]
                                   for temp, found in by_temp.items()},
            "levels_mv": [level * 1e3 for level in first["levels"]],
            "window_mv": (open_edge - good_edge) * 1e3,
            "good_edge_mv": good_edge * 1e3,
            "open_edge_mv": open_edge * 1e3,
            "working": working}


def level_edges(corner, runs, working, steps=6):
    """Bitline levels at which the good cell starts to flip and the open cell stops flipping.

    WLEV is forced by a source and bisected beyond the working codes, up to VDD for the good
    cell and down to VSS for the open one. An edge that lies beyond that reach is given as the
    level reached, so the window is then a lower bound.
    """
    def bisect(key, inside, outside, tag):
        reach = single(corner, 0, f"edge_{tag}_reach", level=outside)
        if reach[key] == runs[working[0]][key]:
            return reach["level"]
        inside_level, outside_level = None, reach["level"]
        for step in range(steps):
            middle = (inside + outside) / 2
            run = single(corner, 0, f"edge_{tag}{step}", level=middle)
            if run[key] == runs[working[0]][key]:
                inside, inside_level = middle, run["level"]
            else:
                outside, outside_level = middle, run["level"]
        if inside_level is None:
            inside_level = runs[working[0] if key == "open_flipped" else working[-1]]["level"]
        return (inside_level + outside_level) / 2

    # A higher WLEV gives a lower level, which flips the good cell above some WLEV and
    # leaves the open cell holding below some WLEV
    return (bisect("good_flipped", runs[working[-1]]["wlev"], corner.vdd, "good"),
            bisect("open_flipped", runs[working[0]]["wlev"], 0.0, "open"))


# MARGINAL CELL

# Pull-up drain resistances 2% either side of the trim table's reach, so that one cell flips
# and the other holds at the corner's code
MARGIN = 0.02


def marginal(corner):
    """One weak write at the corner's code on a cell just weaker and one just stronger than the reach,
    with their waveforms kept in the run folder for the picture of how the cell is decided."""
    code = spice.codes(corner.name, "wwc")
    rows = {row["corner"]: row for row in spice.trim_rows()}
    name = corner.name if corner.name in rows else corner.name.split("_")[0]
    try:
        reach_ohms = float(rows[name][f"reach{code}_kohm"]) * 1e3
    except (KeyError, ValueError):
        raise BenchError(f"the trim table gives no reach at code {code} for {corner.name}") from None
    print(f"reach_kohm = {reach_ohms / 1e3:.1f}")
    for tag, factor in (("weaker", 1 + MARGIN), ("stronger", 1 - MARGIN)):
        run = simulate(corner, f"marginal_{tag}", Timeline(codes=[code]), weak=reach_ohms * factor)
        print(f"{tag}_kohm = {reach_ohms * factor / 1e3:.1f}")
        print(f"{tag}_flipped = {int(run['open_flipped'])}")


# MAIN

# Normal writes ahead of the weak write, so both polarities give a write margin
WRITES = (1, 0, 1)


def main(arguments):
    corner = spice.Corner()
    if arguments == ["--staircase"]:
        # A cell that cannot hold a 1 at all fails the normal write and read of the march, so
        # the staircase still judges the good cell where the open one lost its data first
        run = staircase(corner, "staircase", open_may_be_lost=True)
        print(f"hold_code = {holding_code(list(range(CODES)), run['good_flips'])}")
        print(f"open_lost = {int(run['open_lost'])}")
        if not run["open_lost"]:
            opened = [code for code in range(CODES) if run["open_flips"][code]]
            print(f"open_first_code = {opened[0] if opened else CODES}")
        for code in range(CODES):
            print(f"level{code}_mv = {run['levels'][code] * 1e3:.1f}")
        if "open_trip" in run:
            print(f"open_trip_mv = {run['open_trip'] * 1e3:.1f}")
        return
    if arguments == ["--marginal"]:
        marginal(corner)
        return
    if arguments:
        raise BenchError(f"unknown arguments {' '.join(arguments)}")

    code = spice.codes(corner.name, "wwc")
    run = simulate(corner, "weakwrite", Timeline(writes=WRITES, codes=[code]))
    misses = weak_write_misses(run["good_flipped"], run["open_flipped"])
    print(f"misses = {misses}")
    print(f"write_margin_ns = {run['write_margin'] * 1e9:.3f}")
    print(f"bitline_lead_ns = {run['bitline_lead'] * 1e9:.3f}")
    print(f"bitline_release_ns = {run['bitline_release'] * 1e9:.3f}")
    print(f"good_low_mv = {run['good_low'] * 1e3:.1f}")
    print(f"level_mv = {run['level'] * 1e3:.1f}")
    print(f"wwl_ns = {run['wwl_width'] * 1e9:.3f}")
    if run["open_flipped"]:
        print(f"open_trip_mv = {run['open_trip'] * 1e3:.1f}")
        print(f"open_flip_ns = {run['open_flip_time'] * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, MeasureError, BenchError, KeyError) as error:
        sys.exit(f"weakwrite: {error}")
