import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.macro import BITS, WORDS, Cycle, Stimulus, array_is_flat, deck, stored_node, waveforms  # noqa: E402
from keirow.spice import Corner, SimulationError, bench, codes, run  # noqa: E402

ONES = 0xFFFF
ZEROS = 0x0000

# TE is high from the start, 30 ns ahead of the first weak write, so WLEV has settled before
# any wordline opens
FIRST_WEAK = 1

# Every other word, so that a run spans the array's rows in half the cycles, and the two
# mismatch samples of a corner judge as many cells as the array holds
JUDGED = list(range(0, WORDS, 2))

# A good cell is decided in the first nanoseconds of its write pulse. In the whole-macro run that
# first showed flips at ss with 1.95 V and -20 C, a 200 ps step flipped five times as many cells
# as 50 ps, and 50 ps lay within one cell of 20 and 10 ps.
MAX_STEP = 50e-12

LEVEL = "v(xkeirow.wbl0)"

# The write-enable flip-flop comes up in a random state, and with WEN high the write pulse chain
# settling after the supply ramp writes whatever word its address flip-flops hold. Start it
# cleared, since that word's stored ones would otherwise be lost before the first clock.
CLEARED = ".ic v(xkeirow.xcontrol.xfwe.s)={vdd:g} v(xkeirow.wen)=0"


def cycles():
    """An idle cycle with TE raised, then a weak write of zeros into each judged word in turn."""
    return [Cycle(te=1)] + [Cycle(write=word, data=ZEROS) for word in JUDGED]


def probes(flat):
    return [f"v({stored_node(word, bit, 'q', flat)})" for word in JUDGED for bit in range(BITS)]


def judged(table, stimulus, vdd, flat):
    """Cells whose 1 is lost after the weak writes, and each cell's lowest Q in its own write cycle."""
    names = probes(flat)
    missing = [name for name in ["time", LEVEL, *names] if name not in table]
    if missing:
        raise SimulationError("macro.data lacks " + ", ".join(missing[:3]) + (" and more" if len(missing) > 3 else ""))
    time = table["time"]
    end = stimulus.stop - 0.2e-9

    # A cell that lost its 1 before the weak writes would be counted against the screen
    before = [measure.level_at(time, table[name], stimulus.edge(FIRST_WEAK)) for name in names]
    if measure.lost_ones(before, vdd):
        raise SimulationError(f"{measure.lost_ones(before, vdd)} cells lost their 1 before the first weak write")
    finals, lows = [], []
    for index in range(len(JUDGED)):
        start, stop = stimulus.edge(FIRST_WEAK + index), stimulus.edge(FIRST_WEAK + index + 1)
        for bit in range(BITS):
            q = table[names[index * BITS + bit]]
            finals.append(measure.level_at(time, q, end))
            lows.append(measure.lowest_level(time, q, start, stop))

    # The level of the last weak write, read at its falling clock edge before the wordline opens
    last = FIRST_WEAK + len(JUDGED) - 1
    level = measure.level_at(time, table[LEVEL], stimulus.fall(last))
    return {"flips": measure.lost_ones(finals, vdd), "cells": len(finals),
            "least_low": min(lows), "level": level, "lows": lows}


def main():
    corner = Corner()
    flat = array_is_flat(corner.netlist)
    stimulus = Stimulus(cycles(), saec=codes(corner.name, "saec"), wwc=codes(corner.name, "wwc"),
                        initial={word: ONES for word in range(WORDS)})
    run(corner, "weakwrite_array", deck(stimulus, corner.vdd, max_step=MAX_STEP, probes=[LEVEL, *probes(flat)],
                                        monitors=False, extra=[CLEARED.format(vdd=corner.vdd)]))
    result = judged(waveforms(corner.folder), stimulus, corner.vdd, flat)

    print(f"wwc = {codes(corner.name, 'wwc')}")
    print(f"good_flips = {result['flips']}")
    print(f"good_cells = {result['cells']}")
    print(f"good_low_least_mv = {result['least_low'] * 1e3:.1f}")
    print(f"level_mv = {result['level'] * 1e3:.1f}")

    # CELLS
    for index, word in enumerate(JUDGED):
        print(f"# word {word} lowest Q (mV) " + " ".join(f"{result['lows'][index * BITS + bit] * 1e3:.0f}"
                                                      for bit in range(BITS)))


if __name__ == "__main__":
    bench("weakwrite_array", main)
