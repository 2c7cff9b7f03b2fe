import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.macro import BITS, EDGE, Cycle, Stimulus, deck, waveforms  # noqa: E402
from keirow.spice import Corner, SimulationError, bench, codes, run  # noqa: E402

BEFORE = 0x5555
AFTER = 0xAAAA
WORDS = {BEFORE: 2, AFTER: 5}

STOP = 10e-6

# ngspice takes one maximum step for a whole run. The stop's 5 ns is 1/2000 of it: with CLK low
# nothing switches, leakage moves a node over microseconds, and the truncation error still cuts the
# step if a node moves. The cycles around the stop are held to 0.2 ns, the timing bench's step, by a
# source outside the macro whose corners are breakpoints that no step may cross.
STOP_STEP = 5e-9
CYCLE_STEP = 0.2e-9

# The precharge restores the bitlines and the replica bitline within the first nanoseconds of the
# low phase, so the stop is judged from this long after the falling edge
SETTLE = 2e-9

SE = "v(xkeirow.se)"
REPLICA_BITLINE = "v(xkeirow.rblr)"


def stimulus(saec):
    """A read, the clock stopped low after its high phase, a read of the inverse word and a cycle that holds it."""
    cycles = [Cycle(read=WORDS[BEFORE], expected=BEFORE),
              Cycle(read=WORDS[AFTER], expected=AFTER),
              Cycle(expected=AFTER)]
    return Stimulus(cycles, saec=saec, initial={word: value for value, word in WORDS.items()},
                    stop_after=0, stop_time=STOP)


def pacing(stimulus):
    """Breakpoints every CYCLE_STEP over the cycles, none in the stop."""
    spans = [(0.0, stimulus.fall(0) + SETTLE), (stimulus.edge(1) - SETTLE, stimulus.stop)]
    points = []
    for start, stop in spans:
        count = int(round((stop - start) / CYCLE_STEP))
        points += [start + index * CYCLE_STEP for index in range(count + 1)]
    text = " ".join(f"{time:.9e} {(index % 2) * 1e-3:g}" for index, time in enumerate(points))
    return ["", "* STEP PACING", f"VPACE PACE 0 pwl({text})", "RPACE PACE 0 1meg"]


def measured(table, stimulus, vdd):
    douts = [f"v(dout{bit})" for bit in range(BITS)]
    missing = [name for name in ["time", *douts, SE, REPLICA_BITLINE] if name not in table]
    if missing:
        raise SimulationError("macro.data lacks " + ", ".join(missing))

    t = table["time"]
    start, stop = stimulus.fall(0) + SETTLE, stimulus.edge(1) - EDGE
    held = measure.sampled_words(t, [table[name] for name in douts], vdd, [start, stop])
    words = measure.sampled_words(t, [table[name] for name in douts], vdd, stimulus.sample_times())
    excursion = max(measure.largest_excursion(t, table[dout], ((BEFORE >> bit) & 1) * vdd, start, stop)
                    for bit, dout in enumerate(douts))
    return {"held": held,
            "words": words,
            "dout_excursion_mv": excursion * 1e3,
            "replica_bitline_lowest_v": measure.lowest_level(t, table[REPLICA_BITLINE], start, stop),
            "se_highest_mv": measure.peak_above(t, table[SE], 0.0, start, stop) * 1e3,
            "stop_start_us": start * 1e6, "stop_end_us": stop * 1e6}


def main():
    corner = Corner()
    timeline = stimulus(codes(corner.name, "saec"))
    run(corner, "clock_stop", deck(timeline, corner.vdd, max_step=STOP_STEP, probes=[SE, REPLICA_BITLINE],
                                   monitors=False, extra=pacing(timeline)))
    results = measured(waveforms(corner.folder), timeline, corner.vdd)

    held_wrong = measure.wrong_bits(results["held"], [BEFORE, BEFORE])
    expected = [cycle.expected for cycle in timeline.cycles]
    print(f"stop_us = {STOP * 1e6:g}")
    print(f"held_wrong_bits = {held_wrong}")
    print(f"dout_excursion_mv = {results['dout_excursion_mv']:.2f}")
    print(f"replica_bitline_lowest_v = {results['replica_bitline_lowest_v']:.4f}")
    print(f"se_highest_mv = {results['se_highest_mv']:.2f}")
    print(f"wrong_bits = {measure.wrong_bits(results['words'], expected)}")
    print(f"# words through the stop, from {results['stop_start_us']:.4f} to {results['stop_end_us']:.4f} us: "
          + " ".join(f"{word:04x}" for word in results["held"]) + f", expected {BEFORE:04x}")
    print("# words at the end of each cycle: " + " ".join(f"{word:04x}" for word in results["words"])
          + ", expected " + " ".join(f"{word:04x}" for word in expected))


if __name__ == "__main__":
    bench("clock_stop", main)
