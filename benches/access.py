import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.macro import BITS, Cycle, Stimulus, checkerboard, deck, waveforms  # noqa: E402
from keirow.spice import Corner, SimulationError, bench, codes, run  # noqa: E402

FIRST = 6
SECOND = 7
CODES = range(8)

# Within 1% of a 5 ps run at tt, where 50 ps read 4% slow (make step-convergence)
MAX_STEP = 20e-12


def access(corner, saec, name, max_step=MAX_STEP):
    """Read access in ns at one SAEC code, after checking every word that was read."""
    # Word 7 is the bitwise inverse of word 6, so every DOUT toggles on the second read. The reads
    # are back to back, and the pattern run checks that DOUT holds through a cycle without a read.
    cycles = [Cycle(read=FIRST, expected=checkerboard(FIRST)),
              Cycle(read=SECOND, expected=checkerboard(SECOND))]
    stimulus = Stimulus(cycles, saec=saec,
                        initial={FIRST: checkerboard(FIRST), SECOND: checkerboard(SECOND)})
    run(corner, name, deck(stimulus, corner.vdd, max_step=max_step))
    table = waveforms(corner.folder)
    time = table["time"]
    douts = [table[f"v(dout{bit})"] for bit in range(BITS)]

    words = measure.sampled_words(time, douts, corner.vdd, stimulus.sample_times())
    expected = [checkerboard(FIRST), checkerboard(SECOND)]
    if words != expected:
        raise SimulationError("read words " + " ".join(f"{word:04x}" for word in words)
                              + ", expected " + " ".join(f"{word:04x}" for word in expected))

    after = stimulus.edge(1) - 1e-9
    return (measure.access_time(time, table["v(clk)"], douts, corner.vdd, after) * 1e9,
            float(table["v(vgnd)"].max()) * 1e3)


def main():
    corner = Corner()

    # SAEC SWEEP
    # Every code at the run's corner, for the datasheet and the replica tracking check
    if sys.argv[1:] == ["--sweep"]:
        for code in CODES:
            nanoseconds, _ = access(corner, code, f"access_saec{code}")
            print(f"access_ns_saec{code} = {nanoseconds:.3f}")
        return

    nanoseconds, vgnd = access(corner, codes(corner.name, "saec"), "access")
    print(f"access_ns = {nanoseconds:.3f}")
    print(f"vgnd_peak_mv = {vgnd:.1f}")


if __name__ == "__main__":
    bench("access", main)
