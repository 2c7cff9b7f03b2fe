import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.macro import BITS, PERIOD, WORDS, Cycle, Stimulus, checkerboard, deck, waveforms  # noqa: E402
from keirow.spice import Corner, bench, codes, run  # noqa: E402

INVERSE = 0xFFFF

# With bypass, which skips devices whose voltages have not moved, a 0.4 ns step keeps the mean
# supply current at tt within 1% of a 0.05 ns run without it, in about 30% less time
# (make step-convergence)
MAX_STEP = 0.4e-9
BYPASS = True

# Cycles over which the supply current is averaged
CURRENT_FIRST = 1
CURRENT_LAST = 32


def cycles():
    """Checkerboard into every word, then its inverse word by word, each cycle reading the last write,
    and a last cycle without a read in which DOUT must hold."""
    sequence = [Cycle(write=0, data=checkerboard(0))]
    for word in range(1, WORDS):
        sequence.append(Cycle(write=word, data=checkerboard(word),
                              read=word - 1, expected=checkerboard(word - 1)))
    sequence.append(Cycle(write=0, data=checkerboard(0) ^ INVERSE,
                          read=WORDS - 1, expected=checkerboard(WORDS - 1)))
    for word in range(1, WORDS):
        sequence.append(Cycle(write=word, data=checkerboard(word) ^ INVERSE,
                              read=word - 1, expected=checkerboard(word - 1) ^ INVERSE))
    sequence.append(Cycle(read=WORDS - 1, expected=checkerboard(WORDS - 1) ^ INVERSE))
    sequence.append(Cycle(expected=checkerboard(WORDS - 1) ^ INVERSE))
    return sequence


def pattern(corner, max_step=MAX_STEP, bypass=BYPASS):
    """Wrong bits, mean supply current and the low-phase wordline peak of one pattern run."""
    stimulus = Stimulus(cycles(), saec=codes(corner.name, "saec"))
    run(corner, "pattern", deck(stimulus, corner.vdd, max_step=max_step, bypass=bypass))
    table = waveforms(corner.folder)
    time = table["time"]
    douts = [table[f"v(dout{bit})"] for bit in range(BITS)]

    # WRONG BITS
    # The specification's pattern ends with the final read, so the held word is counted apart
    checked = [(index, cycle) for index, cycle in enumerate(stimulus.cycles) if cycle.expected is not None]
    times = stimulus.sample_times()
    words = measure.sampled_words(time, douts, corner.vdd, [times[index] for index, _ in checked])
    reads = [(word, cycle) for word, (_, cycle) in zip(words, checked) if cycle.read is not None]
    holds = [(word, cycle) for word, (_, cycle) in zip(words, checked) if cycle.read is None]
    errors = measure.wrong_bits([word for word, _ in reads], [cycle.expected for _, cycle in reads])
    hold_errors = measure.wrong_bits([word for word, _ in holds], [cycle.expected for _, cycle in holds])

    # SUPPLY CURRENT
    current = -table["vvdd#branch"]
    idd = measure.mean_current(time, current, stimulus.edge(CURRENT_FIRST), stimulus.edge(CURRENT_LAST))

    # WORDLINES IN THE LOW PHASE
    # Cycles 0 and 1 must leave every read wordline low while the bitlines precharge
    low = (((time > stimulus.edge(0) + PERIOD / 2 + 0.5e-9) & (time < stimulus.edge(1)))
           | ((time > stimulus.edge(1) + PERIOD / 2 + 0.5e-9) & (time < stimulus.edge(2))))
    wordline_low = max(float(table[f"v(xkeirow.rwl{word})"][low].max()) for word in range(WORDS))

    misses = [f"cycle {index} " + (f"read word {cycle.read}" if cycle.read is not None else "held")
              + f": {word:04x}, expected {cycle.expected:04x}"
              for (index, cycle), word in zip(checked, words) if word != cycle.expected]
    return {"errors": errors, "hold_errors": hold_errors, "idd_ua": idd * 1e6, "vgnd_peak_mv": float(table["v(vgnd)"].max()) * 1e3,
            "wordline_low_phase_mv": wordline_low * 1e3, "misses": misses}


def main():
    figures = pattern(Corner())
    print(f"errors = {figures['errors']}")
    print(f"hold_errors = {figures['hold_errors']}")
    print(f"idd_ua = {figures['idd_ua']:.2f}")
    print(f"vgnd_peak_mv = {figures['vgnd_peak_mv']:.1f}")
    print(f"wordline_low_phase_mv = {figures['wordline_low_phase_mv']:.1f}")
    for miss in figures["misses"]:
        print(f"# {miss}")


if __name__ == "__main__":
    bench("pattern", main)
