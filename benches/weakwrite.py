import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import spice  # noqa: E402
from keirow.macro import EDGE, PERIOD, RAMP  # noqa: E402
from keirow.measure import MeasureError, crossing, read_table, weak_write_misses  # noqa: E402

FIRST_EDGE = 5e-9
# Delay of control from the falling clock to WWLEN, which the stand-in pulse reproduces
STANDIN_DELAY = 0.35e-9
ROWS = 16
COLUMNS = 16
CODES = 8

# TE is raised this long before the rising edge of the weak-write cycle. WLEV with its 16 leg
# gates settles to a quarter step within 11.2 ns at every corner, see tap_settle().
TE_LEAD = 20e-9

# Cycle 0 writes a 1 into every cell of the two bench columns. TE rises once that write
# pulse is over, and the weak write of a 0 into the bench row follows TE_LEAD later.
FIRST_PULSE_END = PERIOD / 2 + 8e-9
WEAK_CYCLE = math.ceil((FIRST_PULSE_END + TE_LEAD) / PERIOD)


class BenchError(RuntimeError):
    pass


# OPEN-PULL-UP CELL

def open_pullup_cell(netlist_text):
    """The bitcell subcircuit with the pull-up of Q removed, renamed bitcell_open_pullup."""
    match = re.search(r"^\.subckt\s+bitcell\s.*?^\.ends\b[^\n]*", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist has no bitcell subcircuit")
    lines = re.sub(r"\n\+", " ", match.group(0)).splitlines()
    pull_ups = [index for index, line in enumerate(lines)
                if re.match(r"^\s*x", line, re.I) and "pfet" in line.lower()
                and line.split()[1].lower() == "q"]
    if len(pull_ups) != 1:
        raise BenchError(f"expected one pfet with its drain on Q in bitcell, found {len(pull_ups)}")
    del lines[pull_ups[0]]
    lines[0] = re.sub(r"(?i)^\.subckt\s+bitcell\b", ".subckt bitcell_open_pullup", lines[0])
    lines[-1] = ".ends bitcell_open_pullup"
    return "\n".join(lines)


# STIMULUS

def weak_edge():
    return FIRST_EDGE + WEAK_CYCLE * PERIOD


def stop_time():
    return weak_edge() + PERIOD


def pwl(steps, vdd):
    points = [(0.0, steps[0][1])]
    for time, level in steps[1:]:
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level))
    return "pwl(" + " ".join(f"{time:.4e} {level * vdd:.4g}" for time, level in points) + ")"


def source(name, node, text, resistance="1k"):
    return [f"V{name} {node}_SOURCE 0 {text}", f"R{name} {node}_SOURCE {node} {resistance}"]


def deck(corner, code, cell_text, name, level=None, width=None):
    """The weak-write transient at one code, or with WLEV forced to a level in volts.

    With a width in seconds, a stand-in pulse of that width replaces the write pulse of control
    in the weak-write cycle, starting where the pulse of control starts.
    """
    vdd = corner.vdd
    after_first = FIRST_EDGE + PERIOD / 4
    before_weak = weak_edge() - 3 * PERIOD / 4
    te_rise = weak_edge() - TE_LEAD
    bits = [(code >> bit) & 1 for bit in range(3)]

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
             *source("WE", "WE", pwl([(0, 1), (after_first, 0), (before_weak, 1)], vdd)),
             *source("DIN", "DIN", pwl([(0, 1), (after_first, 0)], vdd)),
             *source("TE", "TE", pwl([(0, 0), (te_rise, 1)], vdd)),
             *source("LOW", "LOW", "0"),
             *source("HIGH", "HIGH", f"{vdd:g}"),
             ]
    for bit in range(3):
        lines += source(f"WWC{bit}", f"WWC{bit}", f"{bits[bit] * vdd:g}")

    # The bench's rows other than row 0 are written by a source pulse in cycle 0 only
    rest = FIRST_EDGE + PERIOD / 2 + 0.3e-9
    lines += source("WWLREST", "WWLREST", pwl([(0, 0), (rest, 1), (rest + 2.5e-9, 0)], vdd))

    lines += ["",
              "* CONTROL",
              "XCONTROL CLK LOW LOW LOW LOW LOW WE LOW LOW LOW LOW",
              "+ DIN DIN " + " ".join(["LOW"] * 14),
              "+ LOW PCHB RWLEN RAL0 RAL1 RAL2 RAL3 WWLEN WAQ0 WAQ1 WAQ2 WAQ3 WEN",
              "+ DQ0 DQ1 " + " ".join(f"DQ{bit}" for bit in range(2, 16)) + " VDD VSS control",
              "",
              "* WORDLINE DRIVER",
              f"XWLN {'WWLEN' if width is None else 'WWLSTANDIN'} HIGH HIGH WWLN VDD VSS weakwrite_nand3",
              "XWLP WWL WWLN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54",
              "XWLD WWL WWLN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54",
              "CWWL WWL 0 15f",
              "* Gate load of the row's other 14 cells",
              "CROW WWL 0 30f",
              ""]
    if width is not None:
        start = weak_edge() + PERIOD / 2 + STANDIN_DELAY
        lines += source("WWLSTANDIN", "WWLSTANDIN",
                        pwl([(0, 0), (FIRST_EDGE + PERIOD / 2 + STANDIN_DELAY, 1),
                             (FIRST_EDGE + PERIOD / 2 + STANDIN_DELAY + 3e-9, 0),
                             (start, 1), (start + width, 0)], vdd)) + [""]
    lines += ["* TAP STRING"]
    if level is None:
        lines += ["XTAPS TE WWC0 WWC1 WWC2 WLEV VDD VSS tap_string"]
    else:
        lines += source("WLEV", "WLEV", f"pwl(0 0 {te_rise:.4e} 0 {te_rise + EDGE:.4e} {level:.4g})", "10")

    lines += ["", "* BENCH COLUMNS",
              "XWGOOD DQ0 WEN TE WLEV WBL0 WBLB0 VDD VSS write_driver",
              "XWOPEN DQ1 WEN TE WLEV WBL1 WBLB1 VDD VSS write_driver",
              "XGOOD WWL LOW WBL0 WBLB0 RBL0 RBLB0 VDD VSS VGND bitcell",
              "XOPEN WWL LOW WBL1 WBLB1 RBL1 RBLB1 VDD VSS VGND bitcell_open_pullup"]
    for column in (0, 1):
        for row in range(1, ROWS):
            lines.append(f"XC{row}_{column} WWLREST LOW WBL{column} WBLB{column} RBL{column} RBLB{column} "
                         "VDD VSS VGND bitcell")
        lines += [f"CWBL{column} WBL{column} 0 10f", f"CWBLB{column} WBLB{column} 0 10f",
                  f"RRBL{column} RBL{column} VDD 1k", f"RRBLB{column} RBLB{column} VDD 1k"]

    # The other 14 drivers load WLEV with WEN low
    lines += ["", "* OTHER COLUMNS"]
    for column in range(2, COLUMNS):
        lines.append(f"XW{column} LOW LOW TE WLEV WBL{column} WBLB{column} VDD VSS write_driver")

    saved = ["v(wwl)", "v(wlev)", "v(wbl0)", "v(wbl1)", "v(xgood.q)", "v(xgood.qb)", "v(xopen.q)", "v(xopen.qb)"]
    lines += ["", "* ANALYSIS",
              ".options klu",
              f".tran 10p {stop_time():.4e} 0 0.2n",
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

def figures(corner, name):
    """One run's outcome from its waveforms, in SI units."""
    waves = {key.lower(): value for key, value in
             read_table(corner.folder / f"{name}.data").items()}
    time = waves["time"]
    vdd = corner.vdd
    falling = weak_edge() + PERIOD / 2
    rise = crossing(time, waves["v(wwl)"], vdd / 2, "rise", weak_edge())
    fall = crossing(time, waves["v(wwl)"], vdd / 2, "fall", rise)
    end = stop_time() - 0.2e-9
    if fall > end - 1e-9:
        raise BenchError(f"the write wordline closes {(end - fall) * 1e9:.2f} ns before the next edge")

    def at(node, moment):
        return float(numpy.interp(moment, time, waves[node]))

    if not at("v(xgood.q)", rise) > at("v(xgood.qb)", rise):
        raise BenchError("the good cell does not hold its 1 when the weak write starts")
    if not at("v(xopen.q)", rise) > at("v(xopen.qb)", rise):
        raise BenchError("the open-pull-up cell lost its 1 before the weak write")

    window = (time >= rise) & (time <= end)
    result = {
        "good_flipped": bool(at("v(xgood.q)", end) < at("v(xgood.qb)", end)),
        "open_flipped": bool(at("v(xopen.q)", end) < at("v(xopen.qb)", end)),
        "good_low": float(waves["v(xgood.q)"][window].min()),
        # read at the falling clock edge, before the wordline opens
        "level": at("v(wbl1)", falling),
        "wlev": at("v(wlev)", falling),
        "wwl_width": fall - rise,
    }
    difference = waves["v(xopen.q)"] - waves["v(xopen.qb)"]
    if result["open_flipped"]:
        flip = crossing(time, difference, 0.0, "fall", rise)
        result["open_flip_time"] = flip - rise
        result["open_trip"] = at("v(xopen.q)", flip)
    return result


def simulate(corner, code, name, level=None, width=None):
    cell = open_pullup_cell(corner.netlist.read_text()) + "\n" + GATES
    spice.run(corner, name, deck(corner, code, cell, name, level, width))
    return figures(corner, name)


# LIMITS OF THE WEAK WRITE

def minimum_width(corner, code, low=0.1e-9, high=4e-9, steps=7):
    """The shortest stand-in write pulse, at 50% of the wordline, that still flips the open cell."""
    if not simulate(corner, code, "width_high", width=high)["open_flipped"]:
        raise BenchError(f"the open-pull-up cell does not flip with a {high * 1e9:.1f} ns pulse")
    shortest = high
    for step in range(steps):
        middle = (low + high) / 2
        run = simulate(corner, code, f"width{step}", width=middle)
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
XTAPS TE WWC0 WWC1 WWC2 WLEV VDD VSS tap_string
XW0 LOW WEN TE WLEV WBL0 WBLB0 VDD VSS write_driver
XW1 LOW WEN TE WLEV WBL1 WBLB1 VDD VSS write_driver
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
        others = "\n".join(f"XW{column} LOW LOW TE WLEV WBL{column} WBLB{column} VDD VSS write_driver"
                           for column in range(2, COLUMNS))
        name = f"settle{value}"
        spice.run(corner, name, SETTLE.format(vdd=f"{corner.vdd:g}", rise=rise, edge=rise + EDGE,
                                              codes=codes, others=others, stop=stop, name=name))
        waves = {key.lower(): value for key, value in read_table(corner.folder / f"{name}.data").items()}
        return waves["time"], waves["v(wlev)"]

    with ThreadPoolExecutor(2) as pool:
        (time, level), (_, neighbour) = pool.map(run, (code, code ^ 1))
    step = abs(level[-1] - neighbour[-1])
    outside = numpy.nonzero(numpy.abs(level - level[-1]) > fraction * step)[0]
    if len(outside) == 0 or time[outside[-1]] > stop - 20e-9:
        raise BenchError("WLEV does not settle within the run")
    return time[outside[-1] + 1] - rise, step


# CODE SEARCH

def search_wwc(corner):
    """The code at the middle of the run of codes where a good cell holds and an open one flips."""
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda code: simulate(corner, code, f"search_wwc{code}"), range(CODES)))
    working = [code for code, run in enumerate(runs)
               if not run["good_flipped"] and run["open_flipped"]]
    if not working:
        raise BenchError(f"no weak-write code works at {corner.name}: " + ", ".join(
            f"{code} good {'flips' if run['good_flipped'] else 'holds'} open "
            f"{'flips' if run['open_flipped'] else 'holds'}" for code, run in enumerate(runs)))
    if working != list(range(working[0], working[-1] + 1)):
        raise BenchError(f"the working codes at {corner.name} are not contiguous: {working}")

    good_edge, open_edge = level_edges(corner, runs, working)
    middle = (good_edge + open_edge) / 2
    code = min(working, key=lambda item: abs(runs[item]["level"] - middle))
    chosen = runs[code]
    return {"code": code,
            "window_mv": (open_edge - good_edge) * 1e3,
            "good_edge_mv": good_edge * 1e3,
            "open_edge_mv": open_edge * 1e3,
            "good_low_mv": chosen["good_low"] * 1e3,
            "open_trip_mv": chosen["open_trip"] * 1e3,
            "levels_mv": [run["level"] * 1e3 for run in runs],
            "working": working}


def level_edges(corner, runs, working, steps=6):
    """Bitline levels at which the good cell starts to flip and the open cell stops flipping.

    WLEV is forced by a source and bisected beyond the working codes, up to VDD for the good
    cell and down to VSS for the open one. An edge that lies beyond that reach is given as the
    level reached, so the window is then a lower bound.
    """
    def bisect(key, inside, outside, tag):
        reach = simulate(corner, 0, f"edge_{tag}_reach", level=outside)
        if reach[key] == runs[working[0]][key]:
            return reach["level"]
        inside_level, outside_level = None, reach["level"]
        for step in range(steps):
            middle = (inside + outside) / 2
            run = simulate(corner, 0, f"edge_{tag}{step}", level=middle)
            if run[key] == runs[working[0]][key]:
                inside, inside_level = middle, run["level"]
            else:
                outside, outside_level = middle, run["level"]
        if inside_level is None:
            inside_level = runs[working[0] if key == "open_flipped" else working[-1]]["level"]
        return (inside_level + outside_level) / 2

    # A higher WLEV gives a lower level, which flips the good cell above some WLEV and
    # leaves the open cell holding below some WLEV
    with ThreadPoolExecutor(2) as pool:
        good = pool.submit(bisect, "good_flipped", runs[working[-1]]["wlev"], corner.vdd, "good")
        opened = pool.submit(bisect, "open_flipped", runs[working[0]]["wlev"], 0.0, "open")
        return good.result(), opened.result()


# MAIN

def main():
    corner = spice.Corner()
    code = spice.codes(corner.name, "wwc")
    run = simulate(corner, code, "weakwrite")
    misses = weak_write_misses(run["good_flipped"], run["open_flipped"])
    print(f"misses = {misses}")
    print(f"good_low_mv = {run['good_low'] * 1e3:.1f}")
    print(f"level_mv = {run['level'] * 1e3:.1f}")
    print(f"wwl_ns = {run['wwl_width'] * 1e9:.3f}")
    if run["open_flipped"]:
        print(f"open_trip_mv = {run['open_trip'] * 1e3:.1f}")
        print(f"open_flip_ns = {run['open_flip_time'] * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, BenchError, KeyError) as error:
        sys.exit(f"weakwrite: {error}")
