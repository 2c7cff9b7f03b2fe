import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import spice  # noqa: E402
from keirow.measure import MeasureError, crossing, read_table, weak_write_misses  # noqa: E402

PERIOD = 20e-9
FIRST_EDGE = 5e-9
EDGE = 150e-12
RAMP = 2e-9
ROWS = 16
COLUMNS = 16
CODES = 8

# TE is raised this long before the rising edge of the weak-write cycle. The string and its
# 16 leg gates settle to a quarter step in about 20 ns at the slowest corner, see tap_settle().
TE_LEAD = 30e-9

# Cycle 0 writes a 1 into every cell of the two bench columns, and the weak write of a 0
# into the bench row follows in the first cycle that leaves TE_LEAD after the first write.
WEAK_CYCLE = int(-(-(FIRST_EDGE + PERIOD / 2 + 5e-9 + TE_LEAD - FIRST_EDGE) // PERIOD))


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


def deck(corner, code, cell_text, name, level=None):
    """The weak-write transient at one code, or with WLEV forced to a level in volts."""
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
              "XWLN WWLEN HIGH HIGH WWLN VDD VSS weakwrite_nand3",
              "XWLP WWL WWLN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54",
              "XWLD WWL WWLN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54",
              "CWWL WWL 0 15f",
              "* Gate load of the row's other 14 cells",
              "CROW WWL 0 30f",
              ""]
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
    after = weak_edge() - PERIOD / 2
    rise = crossing(time, waves["v(wwl)"], vdd / 2, "rise", after)
    fall = crossing(time, waves["v(wwl)"], vdd / 2, "fall", rise)
    end = stop_time() - 0.2e-9
    if fall > end - 1e-9:
        raise BenchError(f"the write wordline closes {(end - fall) * 1e9:.2f} ns before the next edge")

    def at(node, moment):
        return float(_interpolate(time, waves[node], moment))

    good_q, good_qb, open_q, open_qb = (waves[f"v(x{cell}.{node})"] for cell in ("good", "open")
                                        for node in ("q", "qb"))
    if not at("v(xgood.q)", rise) > at("v(xgood.qb)", rise):
        raise BenchError("the good cell does not hold its 1 when the weak write starts")
    if not at("v(xopen.q)", rise) > at("v(xopen.qb)", rise):
        raise BenchError("the open-pull-up cell lost its 1 before the weak write")

    window = (time >= rise) & (time <= end)
    result = {
        "good_flipped": bool(at("v(xgood.q)", end) < at("v(xgood.qb)", end)),
        "open_flipped": bool(at("v(xopen.q)", end) < at("v(xopen.qb)", end)),
        "good_low": float(good_q[window].min()),
        "level": at("v(wbl1)", rise),
        "wlev": at("v(wlev)", rise),
        "wwl_width": fall - rise,
    }
    difference = open_q - open_qb
    if result["open_flipped"]:
        flip = crossing(time, difference, 0.0, "fall", rise)
        result["open_flip_time"] = flip - rise
        result["open_trip"] = at("v(xopen.q)", flip)
    return result


def _interpolate(time, values, moment):
    import numpy
    return numpy.interp(moment, time, values)


def simulate(corner, code, name, level=None):
    cell = open_pullup_cell(corner.netlist.read_text()) + "\n" + GATES
    spice.run(corner, name, deck(corner, code, cell, name, level))
    return figures(corner, name)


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
            "good_low_mv": chosen["good_low"] * 1e3,
            "open_trip_mv": chosen["open_trip"] * 1e3,
            "levels_mv": [run["level"] * 1e3 for run in runs],
            "working": working}


def level_edges(corner, runs, working, steps=6):
    """Bitline levels at which the good cell starts to flip and the open cell stops flipping.

    WLEV is forced by a source and bisected between the tap levels found by the code runs.
    """
    def bisect(low, high, flips_low, key):
        result = None
        for step in range(steps):
            middle = (low + high) / 2
            run = simulate(corner, 0, f"edge_{key}{step}", level=middle)
            if run[key] == flips_low:
                low = middle
            else:
                high = middle
            result = run
        return result["level"]

    lowest, highest = runs[working[0]], runs[working[-1]]
    margin = 0.3
    # a higher WLEV pulls harder, so the good cell flips above its edge and the open one below its edge
    good_level = bisect(highest["wlev"], highest["wlev"] + margin, False, "good_flipped")
    open_level = bisect(lowest["wlev"] - margin, lowest["wlev"], False, "open_flipped")
    return good_level, open_level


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
