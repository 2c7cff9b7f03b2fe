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

# The far column's read pair beside the replica bitline, for their rise above VDD as the wordlines come
# up, and SE for the datasheet's picture of the read path
FAR_COLUMN = 15
REPLICA_PROBES = ("v(xkeirow.rwlr)", "v(xkeirow.rblr)", f"v(xkeirow.rbl{FAR_COLUMN})",
                  f"v(xkeirow.rblb{FAR_COLUMN})", "v(xkeirow.se)")


def access(corner, saec, name, max_step=MAX_STEP):
    """Read access in ns at one SAEC code, after checking every word that was read, with the peak of
    VGND in mV, the half-VDD crossings of the read and replica wordlines and the replica bitline, and
    the highest rise above VDD of the replica bitline and of the far read pair over both reads."""
    # Word 7 is the bitwise inverse of word 6, so every DOUT toggles on the second read. The reads
    # are back to back, and the pattern run checks that DOUT holds through a cycle without a read.
    cycles = [Cycle(read=FIRST, expected=checkerboard(FIRST)),
              Cycle(read=SECOND, expected=checkerboard(SECOND))]
    stimulus = Stimulus(cycles, saec=saec,
                        initial={FIRST: checkerboard(FIRST), SECOND: checkerboard(SECOND)})
    run(corner, name, deck(stimulus, corner.vdd, max_step=max_step, probes=REPLICA_PROBES))
    table = waveforms(corner.folder)
    time = table["time"]
    douts = [table[f"v(dout{bit})"] for bit in range(BITS)]

    words = measure.sampled_words(time, douts, corner.vdd, stimulus.sample_times())
    expected = [checkerboard(FIRST), checkerboard(SECOND)]
    if words != expected:
        raise SimulationError("read words " + " ".join(f"{word:04x}" for word in words)
                              + ", expected " + " ".join(f"{word:04x}" for word in expected))

    after = stimulus.edge(1) - 1e-9
    edge = measure.crossing(time, table["v(clk)"], corner.vdd / 2, "rise", after)
    figures = {name: (measure.crossing(time, table[vector], corner.vdd / 2, direction, edge) - edge) * 1e9
                 for name, vector, direction in (("wordline_ns", f"v(xkeirow.rwl{SECOND})", "rise"),
                                                 ("replica_wordline_ns", "v(xkeirow.rwlr)", "rise"),
                                                 ("replica_ns", "v(xkeirow.rblr)", "fall"))}

    # Both reads, from the first rising edge to the end of the run
    start = stimulus.edge(0) - 1e-9
    figures["replica_peak_mv"] = measure.peak_above(time, table["v(xkeirow.rblr)"], corner.vdd,
                                                      start, stimulus.stop) * 1e3
    figures["read_pair_peak_mv"] = max(
        measure.peak_above(time, table[f"v(xkeirow.{line}{FAR_COLUMN})"], corner.vdd, start, stimulus.stop)
        for line in ("rbl", "rblb")) * 1e3
    return (measure.access_time(time, table["v(clk)"], douts, corner.vdd, after) * 1e9,
            float(table["v(vgnd)"].max()) * 1e3, figures)


def main():
    corner = Corner()

    # SAEC SWEEP
    # Every code at the run's corner, for the datasheet and the replica tracking check
    if sys.argv[1:] == ["--sweep"]:
        for code in CODES:
            nanoseconds = access(corner, code, f"access_saec{code}")[0]
            print(f"access_ns_saec{code} = {nanoseconds:.3f}")
        return

    nanoseconds, vgnd, figures = access(corner, codes(corner.name, "saec"), "access")
    print(f"access_ns = {nanoseconds:.3f}")
    print(f"vgnd_peak_mv = {vgnd:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    bench("access", main)
