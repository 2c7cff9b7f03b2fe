import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.macro import BITS, Cycle, Stimulus, deck, waveforms  # noqa: E402
from keirow.spice import Corner, SimulationError, bench, codes, load_bench, run  # noqa: E402

readwrite = load_bench("readwrite")

ONES = readwrite.ONES
ZEROS = readwrite.ZEROS
READ = readwrite.STORED

# Weak writes go to words holding the inverse of their data, as in the self-test's weak-write pass
WEAK = {ONES: 3, ZEROS: 4}

# The weak write's low-going write bitline is on the side that the same data discharges on the
# read pair, so reading that data after it puts the write bitline's lift at the rising edge onto
# the falling read bitline, where it costs differential
CASES = [("ones_after_weak", ONES, True),
         ("ones_after_idle", ONES, False),
         ("zeros_after_weak", ZEROS, True),
         ("zeros_after_idle", ZEROS, False)]

MAX_STEP = readwrite.MAX_STEP

WRITE_LOW = "v(xkeirow.wblb0)"


def cycles():
    """TE high from the start, more than 20 ns before the first weak write, and low again for the read-back
    of the weak words, which every good cell must have kept. Returns the cycles and each case's read cycle."""
    timeline = [Cycle(te=1)]
    reads = {}
    for name, word, after_weak in CASES:
        timeline.append(Cycle(write=WEAK[word], data=word))
        if not after_weak:
            timeline.append(Cycle())
        reads[name] = len(timeline)
        timeline.append(Cycle(read=READ[word], expected=word))
    timeline.append(Cycle(read=WEAK[ONES], expected=ZEROS, te=0))
    timeline.append(Cycle(read=WEAK[ZEROS], expected=ONES))
    return timeline, reads


def initial():
    return {READ[ONES]: ONES, READ[ZEROS]: ZEROS, WEAK[ONES]: ZEROS, WEAK[ZEROS]: ONES}


def measured(table, stimulus, reads, vdd):
    douts = [f"v(dout{bit})" for bit in range(BITS)]
    missing = [name for name in ["time", *douts, *readwrite.PROBES, WRITE_LOW] if name not in table]
    if missing:
        raise SimulationError("macro.data lacks " + ", ".join(missing))

    words = measure.sampled_words(table["time"], [table[name] for name in douts], vdd, stimulus.sample_times())
    results = {}
    for name, word, _ in CASES:
        index = reads[name]
        results[name] = {"mv": [value * 1e3 for value in readwrite.differentials(table, stimulus, vdd, index, word)],
                         "read": words[index], "expected": word,
                         "write_low": measure.lowest_level(table["time"], table[WRITE_LOW],
                                                           stimulus.edge(index - 1), stimulus.edge(index))}
    back = [(words[index], cycle.expected) for index, cycle in enumerate(stimulus.cycles)
            if cycle.read in WEAK.values()]
    return results, back


def main():
    corner = Corner()
    timeline, reads = cycles()
    stimulus = Stimulus(timeline, saec=codes(corner.name, "saec"), wwc=codes(corner.name, "wwc"), initial=initial())
    run(corner, "weak_then_read", deck(stimulus, corner.vdd, max_step=MAX_STEP,
                                       probes=readwrite.PROBES + [WRITE_LOW], monitors=False))
    results, back = measured(waveforms(corner.folder), stimulus, reads, corner.vdd)

    print(f"saec = {codes(corner.name, 'saec')}")
    print(f"wwc = {codes(corner.name, 'wwc')}")
    for name, _, _ in CASES:
        print(f"{name}_least_mv = {measure.least_differential(results[name]['mv']):.1f}")
    for polarity in ("ones", "zeros"):
        print(f"{polarity}_largest_loss_mv = "
              f"{measure.largest_loss(results[f'{polarity}_after_idle']['mv'], results[f'{polarity}_after_weak']['mv']):.1f}")
    wrong = sum(measure.wrong_bits([results[name]["read"]], [results[name]["expected"]]) for name, _, _ in CASES)
    print(f"wrong_bits = {wrong}")
    print(f"weak_words_changed_bits = {measure.wrong_bits(*zip(*back))}")

    # COLUMNS
    for name, word, _ in CASES:
        print(f"# {name}: read {results[name]['read']:04x}, expected {word:04x}, WBLB0 lowest in the cycle before "
              f"{results[name]['write_low']:.3f} V, by column (mV) "
              + " ".join(f"{value:.1f}" for value in results[name]["mv"]))


if __name__ == "__main__":
    bench("weak_then_read", main)
