import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.macro import BITS, PERIOD, Cycle, Stimulus, deck, waveforms  # noqa: E402
from keirow.spice import Corner, SimulationError, bench, codes, run  # noqa: E402

ONES = 0xFFFF
ZEROS = 0x0000
STORED = {ONES: 6, ZEROS: 7}
WRITTEN = 15

# The first read after power-up, then each polarity with the written data equal to the word read
# and opposite to it. The written data alternate, so the write pair swings at every rising edge
# while the read bitlines develop.
READS = [("first_read", ONES, ZEROS),
         ("ones_equal", ONES, ONES),
         ("ones_opposite", ONES, ZEROS),
         ("zeros_opposite", ZEROS, ONES),
         ("zeros_equal", ZEROS, ZEROS)]

# Macro runs that write in every cycle stopped with "timestep too small" at the last cycle's
# falling clock edge with a 20 ps maximum step, and finish with 50 ps
MAX_STEP = 50e-12

SE = "v(xkeirow.se)"


def cycles():
    return [Cycle(read=STORED[word], write=WRITTEN, data=data, expected=word) for _, word, data in READS]


def bitlines(bit):
    return f"v(xkeirow.rbl{bit})", f"v(xkeirow.rblb{bit})"


PROBES = [SE] + [name for bit in range(BITS) for name in bitlines(bit)]


def differentials(table, stimulus, vdd, index, word):
    """Each column's differential at SE in one read cycle, positive when it points to the stored data."""
    start = stimulus.edge(index)
    columns = []
    for bit in range(BITS):
        rbl, rblb = (table[name] for name in bitlines(bit))

        # A stored 1 discharges RBLB, so RBL is the side that stays high
        high, low = (rbl, rblb) if (word >> bit) & 1 else (rblb, rbl)
        columns.append(measure.differential_at_rise(table["time"], table[SE], high, low, vdd / 2,
                                                    start, start + PERIOD / 2))
    return columns


def sweep(corner):
    """Column differentials and wrong DOUT bits of every read, by case name."""
    stimulus = Stimulus(cycles(), saec=codes(corner.name, "saec"),
                        initial={STORED[ONES]: ONES, STORED[ZEROS]: ZEROS})
    run(corner, "readwrite", deck(stimulus, corner.vdd, max_step=MAX_STEP, probes=PROBES, monitors=False))
    return measured(waveforms(corner.folder), stimulus, corner.vdd)


def measured(table, stimulus, vdd):
    douts = [f"v(dout{bit})" for bit in range(BITS)]
    missing = [name for name in ["time", *douts, *PROBES] if name not in table]
    if missing:
        raise SimulationError("macro.data lacks " + ", ".join(missing))

    words = measure.sampled_words(table["time"], [table[name] for name in douts], vdd, stimulus.sample_times())
    results = {}
    for index, ((name, word, _), read) in enumerate(zip(READS, words)):
        results[name] = {"mv": [value * 1e3 for value in differentials(table, stimulus, vdd, index, word)],
                         "wrong": measure.wrong_bits([read], [word]),
                         "read": read}
    return results


def summary(results):
    """The printed figures, the least differential of each read over its columns first."""
    figures = {f"{name}_least_mv": measure.least_differential(results[name]["mv"]) for name, _, _ in READS}
    figures["largest_change_mv"] = max(measure.largest_change(results[f"{polarity}_equal"]["mv"],
                                                              results[f"{polarity}_opposite"]["mv"])
                                       for polarity in ("ones", "zeros"))
    figures["first_read_wrong_bits"] = results["first_read"]["wrong"]
    figures["wrong_bits"] = sum(results[name]["wrong"] for name, _, _ in READS[1:])
    return figures


def main():
    corner = Corner()
    results = sweep(corner)
    print(f"saec = {codes(corner.name, 'saec')}")
    for name, value in summary(results).items():
        print(f"{name} = {value:.1f}" if name.endswith("_mv") else f"{name} = {value}")

    # COLUMNS
    for name, word, _ in READS:
        print(f"# {name}: read {results[name]['read']:04x}, expected {word:04x}, by column (mV) "
              + " ".join(f"{value:.1f}" for value in results[name]["mv"]))


if __name__ == "__main__":
    bench("readwrite", main)
