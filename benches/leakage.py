import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import spice  # noqa: E402
from keirow.spice import bench  # noqa: E402
from keirow.measure import MeasureError, mean_current, read_table  # noqa: E402

SIZE = 16
DRAWN_ROWS = SIZE + 2
STEP = 20e-9
STOP = 4e-6
WINDOW = (3e-6, 4e-6)
EARLY = (2e-6, 3e-6)
SETTLED = 0.01


def stored(row, column):
    return (row + column) % 2


def deck(vdd, vgnd):
    pins = ([f"rwl{row}" for row in range(SIZE)] + [f"wwl{row}" for row in range(SIZE)]
            + [f"rbl{column}" for column in range(SIZE)] + [f"rblb{column}" for column in range(SIZE)]
            + [f"wbl{column}" for column in range(SIZE)] + [f"wblb{column}" for column in range(SIZE)]
            + ["rwlr", "rblr"])
    lines = [f".include {spice.ROOT / 'cells' / 'array.spice'}", "",
             "* ARRAY",
             "xa " + " ".join(pins) + " vdd 0 vgnd array", "",
             "* SUPPLIES",
             "vsupply vdd 0 {vdd}",
             "vread read_supply 0 {vdd}",
             "vwrite write_supply 0 {vdd}",
             f"vvgnd vgnd_source 0 {vgnd:g}",
             "rvgnd vgnd_source vgnd 10", "",
             "* WORDLINES LOW",
             "vwordline wordline_source 0 0"]
    for row in range(SIZE):
        lines.append(f"rrwl{row} wordline_source rwl{row} 1k")
        lines.append(f"rwwl{row} wordline_source wwl{row} 1k")
    lines.append("rrwlr wordline_source rwlr 1k")

    # Zero-volt sources join each bitline to its supply, so one source sums every column.
    lines += ["", "* BITLINES AT VDD"]
    for column in range(SIZE):
        for name, supply in (("rbl", "read_supply"), ("rblb", "read_supply"),
                             ("wbl", "write_supply"), ("wblb", "write_supply")):
            lines.append(f"v{name}{column} {name}{column} {supply} 0")
    lines.append("vrblr rblr read_supply 0")

    # The replica and dummy rows and the replica column hold the pattern too, so that no core starts balanced
    lines += ["", "* CHECKERBOARD"]
    for row in range(DRAWN_ROWS):
        for column in range(SIZE + 1):
            one = stored(row, column)
            cell = f"xa.x{row}_{column}"
            lines.append(f".ic v({cell}.q)={one * vdd:g} v({cell}.qb)={(1 - one) * vdd:g}")

    # The supplies start at full voltage, so the operating point under the .ic lines is
    # the standby state itself, middle nodes of the read stacks included. A supply ramp
    # with the 2 um storage-gated devices stalled the transient at ff and 85 C. The run
    # still lasts microseconds, so that a state that drifts shows in the settling check.
    nodes = " ".join(f"v(xa.x{row}_{column}.q)" for row in range(SIZE) for column in range(SIZE))
    lines += ["", ".options klu method=gear",
              f".save i(vsupply) i(vread) i(vwrite) v(vdd) {nodes}",
              f".tran {STEP:.3e} {STOP:.3e}", "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "rusage time",
              "wrdata currents.txt i(vsupply) i(vread) i(vwrite) v(vdd)",
              f"wrdata cells.txt {nodes}",
              ".endc"]
    return "\n".join(lines)


def main():
    corner = spice.Corner()
    vgnd = corner.param("vgnd")
    spice.run(corner, "leakage", deck(corner.vdd, vgnd))

    currents = read_table(corner.folder / "currents.txt")
    time = currents["time"]
    if abs(currents["v(vdd)"][-1] - corner.vdd) > 1e-6:
        raise spice.SimulationError(f"deck supply {currents['v(vdd)'][-1]:g} V differs "
                                    f"from the run's {corner.vdd:g} V")

    # STORED STATE
    cells = read_table(corner.folder / "cells.txt")
    flipped = [f"{row},{column}" for row in range(SIZE) for column in range(SIZE)
               if (cells[f"v(xa.x{row}_{column}.q)"][-1] > corner.vdd / 2) != bool(stored(row, column))]
    if flipped:
        raise MeasureError(f"{len(flipped)} cells lost the checkerboard, "
                           f"first at row,column {flipped[0]}")

    # STANDBY CURRENT
    parts = {}
    for name, source in (("core", "i(vsupply)"), ("read", "i(vread)"), ("write", "i(vwrite)")):
        parts[name] = -mean_current(time, currents[source], *WINDOW)
    total = sum(parts.values())
    early = -sum(mean_current(time, currents[source], *EARLY)
                 for source in ("i(vsupply)", "i(vread)", "i(vwrite)"))
    if abs(early - total) > SETTLED * abs(total):
        raise MeasureError(f"standby current still moving: {early * 1e6:.4f} uA before the window, "
                           f"{total * 1e6:.4f} uA in it")

    print(f"core_ua = {parts['core'] * 1e6:.4f}")
    print(f"read_bitline_ua = {parts['read'] * 1e6:.4f}")
    print(f"write_bitline_ua = {parts['write'] * 1e6:.4f}")
    print(f"array_ua = {total * 1e6:.4f}")


if __name__ == "__main__":
    bench("leakage", main)
