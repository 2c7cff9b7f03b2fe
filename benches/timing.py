import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.macro import BITS, PERIOD, WORDS, Cycle, Stimulus, checkerboard, deck, waveforms  # noqa: E402
from keirow.spice import Corner, bench, codes, run  # noqa: E402

ONES = 0xFFFF
MAX_STEP = 0.2e-9
WORKERS = 3

# Setup is the time by which the group's values lead the rising edge that samples them, hold the
# time by which they outlast it. A negative value lies on the other side of the edge.
READ_SETUPS = (1.5, 0.5, 0.3, 0.2, 0.1, 0.0, -0.1, -0.2)
READ_HOLDS = (0.3, 0.2, 0.1, 0.0, -0.1, -0.2)
WRITE_SETUPS = (1.5, 0.5, 0.3, 0.2, 0.1, 0.0, -0.1)
WRITE_HOLDS = (0.3, 0.2, 0.1, 0.0, -0.1, -0.2, -0.3)

# TE against the weak write's cycle. Setup is TE's rise before the rising edge of that cycle, hold
# its fall after the end of that cycle.
TE_SETUPS = (20.0, 0.5)
TE_HOLDS = (1.0, -2.0, -4.0, -6.0, -8.0, -9.0)

PERIODS = (10.0, 8.0, 6.5, 5.0, 4.0, 3.3)

# The write pulse and the write window end at the next rising edge at the latest, so a short low
# phase at the 20 ns period cuts them. The search halves the bracket between half the period and
# the shortest low phase on a grid of its resolution, one run at a time.
LOW_PHASE_LONGEST = 10.0
LOW_PHASE_SHORTEST = 2.0
LOW_PHASE_RESOLUTION = 0.5


def stored(word):
    """Each word holds its own value, so a read of the wrong word shows."""
    return checkerboard(word) ^ (word * 0x0101)


def initial():
    return {word: stored(word) for word in range(WORDS)}


# READ GROUP

def read_setup_cycles(setups, period):
    """For each setup, a read whose RA bits all toggle and a read after a cycle with RE low,
    each arriving that setup before its edge."""
    cycles, tests = [], []
    for index, setup in enumerate(setups):
        word = 1 + index % 7
        late = period - setup * 1e-9
        last = stored(word ^ 15)
        cycles += [Cycle(read=word, expected=stored(word)),
                   Cycle(read=word ^ 15, expected=last, read_arrival=late),
                   Cycle(expected=last),
                   Cycle(read=word + 8, expected=stored(word + 8), read_arrival=late)]
        tests += [setup] * 4
    return cycles, tests


def read_hold_cycles(holds):
    """For each hold, a read followed by a read of the inverse address and then a cycle with RE low,
    each next cycle's values arriving that hold after the edge."""
    cycles, tests = [], []
    for index, hold in enumerate(holds):
        word = 1 + index % 7
        cycles += [Cycle(read=word, expected=stored(word)),
                   Cycle(read=word ^ 15, expected=stored(word ^ 15), read_arrival=hold * 1e-9),
                   Cycle(expected=stored(word ^ 15), read_arrival=hold * 1e-9)]
        tests += [hold] * 3
    return cycles, tests


# WRITE GROUP

def write_cycles(values, setup, period):
    """Each value writes all ones into a word of its own, with WE, WA and DIN arriving late for a setup
    or the next values early for a hold, and the word is read back in the next test's first cycle.
    Word 0 takes a write whose address was caught half changed, and is never a test word."""
    cycles, words = [], {}
    previous = None
    for index, value in enumerate(values):
        word = 15 - index
        back = {} if previous is None else {"read": previous, "expected": ONES}
        if setup:
            cycles += [Cycle(**back), Cycle(write=word, data=ONES, write_arrival=period - value * 1e-9)]
        else:
            cycles += [Cycle(write=word, data=ONES, **back), Cycle(write_arrival=value * 1e-9)]
        words[word] = value
        previous = word
    cycles.append(Cycle(read=previous, expected=ONES))
    return cycles, words


def write_tests(cycles, words):
    """The value under test of each cycle that reads back a test word, else None."""
    return [words[cycle.read] if cycle.read in words else None for cycle in cycles]


# TE

def te_cycles(values, setup):
    """Weak writes of the inverse of each test word's value with TE moved against them. Every cell is
    good, so a weak write that acts as a normal write shows as a changed word when it is read back."""
    cycles, tests = [], []
    for index, value in enumerate(values):
        word = 1 + index
        back = stored(word)
        if setup:
            rise = PERIOD - value * 1e-9
            cycles += [Cycle(),
                       Cycle(write=word, data=back ^ ONES, te=1, te_arrival=rise),
                       Cycle(),
                       Cycle(read=word, expected=back, te=0)]
        else:
            cycles += [Cycle(te=1),
                       Cycle(write=word, data=back ^ ONES),
                       Cycle(),
                       Cycle(read=word, expected=back, te=0, te_arrival=value * 1e-9)]
        tests += [value] * 4
    return cycles, tests


# SHORTEST PERIOD

def period_cycles(last=9):
    """A read and a write in every cycle, each reading the word written in the cycle before."""
    cycles = [Cycle(write=1, data=stored(1) ^ ONES)]
    for word in range(2, last + 1):
        cycles.append(Cycle(write=word, data=stored(word) ^ ONES, read=word - 1, expected=stored(word - 1) ^ ONES))
    cycles.append(Cycle(read=last, expected=stored(last) ^ ONES))
    return cycles


# SHORTEST LOW PHASE

def low_phase(corner, saec, wwc, value):
    """Pass or fail at one low phase, with four cycles that read and write."""
    name = f"low_phase_{value:g}".replace(".", "p")
    stimulus = Stimulus(period_cycles(last=5), saec=saec, wwc=wwc, initial=initial(), high=PERIOD - value * 1e-9)
    return checked(corner.in_folder(name), name, stimulus, [value] * len(stimulus.cycles))[value]


def low_phase_search(corner, saec, wwc):
    """{low phase in ns: passed} of a bisection, which takes a failing low phase to fail at every shorter one.
    The shortest value is taken to fail until it is run."""
    steps = int(round((LOW_PHASE_LONGEST - LOW_PHASE_SHORTEST) / LOW_PHASE_RESOLUTION))
    grid = [LOW_PHASE_SHORTEST + index * LOW_PHASE_RESOLUTION for index in range(steps + 1)]
    results = {grid[-1]: low_phase(corner, saec, wwc, grid[-1])}
    if not results[grid[-1]]:
        return results
    failing, passing = -1, len(grid) - 1
    while passing - failing > 1:
        middle = (failing + passing) // 2
        results[grid[middle]] = low_phase(corner, saec, wwc, grid[middle])
        if results[grid[middle]]:
            passing = middle
        else:
            failing = middle
    return results


# RUNS

def checked(corner, name, stimulus, tests):
    """Pass or fail of each value under test, from the words read at the end of its cycles."""
    run(corner, name, deck(stimulus, corner.vdd, max_step=MAX_STEP, bypass=True, monitors=False))
    table = waveforms(corner.folder)
    douts = [table[f"v(dout{bit})"] for bit in range(BITS)]
    words = measure.sampled_words(table["time"], douts, corner.vdd, stimulus.sample_times(), unknown=True)
    results = {}
    for cycle, word, value in zip(stimulus.cycles, words, tests):
        if value is None:
            continue
        right = cycle.expected is None or word == cycle.expected
        results[value] = results.get(value, True) and right
        if not right:
            found = "unknown" if word is None else f"{word:04x}"
            print(f"# {name} at {value:g}: read {found}, expected {cycle.expected:04x}")
    return results


def search(corner, name):
    own = corner.in_folder(name)
    saec = codes(corner.name, "saec")
    wwc = codes(corner.name, "wwc")
    if name == "read_setup":
        cycles, tests = read_setup_cycles(READ_SETUPS, PERIOD)
    elif name == "read_hold":
        cycles, tests = read_hold_cycles(READ_HOLDS)
    elif name in ("write_setup", "write_hold"):
        setup = name == "write_setup"
        cycles, words = write_cycles(WRITE_SETUPS if setup else WRITE_HOLDS, setup, PERIOD)
        tests = write_tests(cycles, words)
    elif name == "low_phase":
        return low_phase_search(corner, saec, wwc)
    elif name in ("te_setup", "te_hold"):
        setup = name == "te_setup"
        cycles, tests = te_cycles(TE_SETUPS if setup else TE_HOLDS, setup)
    else:
        period = float(name.split("_")[1].replace("p", ".")) * 1e-9
        stimulus = Stimulus(period_cycles(), saec=saec, wwc=wwc, initial=initial(), period=period)
        return checked(own, name, stimulus, [period * 1e9] * len(stimulus.cycles))
    stimulus = Stimulus(cycles, saec=saec, wwc=wwc, initial=initial())
    return checked(own, name, stimulus, tests)


def main():
    corner = Corner()
    names = ["read_setup", "read_hold", "write_setup", "write_hold", "te_setup", "te_hold"]
    names += [f"period_{period:g}".replace(".", "p") for period in PERIODS]
    names.append("low_phase")

    # A name or two on the command line runs those searches alone, while working on one
    if sys.argv[1:]:
        unknown = sorted(set(sys.argv[1:]) - set(names))
        if unknown:
            sys.exit("timing: no search named " + ", ".join(unknown))
        names = [name for name in names if name in sys.argv[1:]]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(names, pool.map(lambda name: search(corner, name), names)))

    periods = {}
    for name in names:
        if name.startswith("period_"):
            periods.update(results[name])
    found = {name: measure.least_passing(results[name]) for name in names
             if not name.startswith("period_") and name != "low_phase"}
    if periods:
        found["shortest_period"] = measure.least_passing(periods)
    if "low_phase" in results:
        found["shortest_low_phase"] = measure.least_passing(results["low_phase"])
        results["shortest_low_phase"] = results["low_phase"]
    for name, bound in found.items():
        tried = results.get(name, periods)
        print(f"# {name}: " + " ".join(f"{value:g} {'pass' if passed else 'fail'}"
                                        for value, passed in sorted(tried.items())))
        if bound is None:
            print(f"# {name}: fails at the loosest value tried")
            continue
        print(f"{name}_ns = {bound:.2f}")


if __name__ == "__main__":
    bench("timing", main)
