import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.macro import BITS, Cycle, Stimulus, checkerboard, deck, waveforms  # noqa: E402
from keirow.spice import Corner, SimulationError, codes, run  # noqa: E402

FIRST = 6
SECOND = 7


def main():
    corner = Corner()

    # Word 7 is the bitwise inverse of word 6, so every DOUT toggles on the last read
    cycles = [Cycle(read=FIRST, expected=checkerboard(FIRST)),
              Cycle(),
              Cycle(read=SECOND, expected=checkerboard(SECOND))]
    stimulus = Stimulus(cycles, saec=codes(corner.name, "saec"),
                        initial={FIRST: checkerboard(FIRST), SECOND: checkerboard(SECOND)})
    run(corner, "access", deck(stimulus, corner.vdd, max_step="50p"))
    table = waveforms(corner.folder)
    time = table["time"]
    douts = [table[f"v(dout{bit})"] for bit in range(BITS)]

    times = stimulus.sample_times()
    words = measure.sampled_words(time, douts, corner.vdd, times)
    expected = [checkerboard(FIRST), checkerboard(FIRST), checkerboard(SECOND)]
    if words != expected:
        raise SimulationError("read words " + " ".join(f"{word:04x}" for word in words)
                              + ", expected " + " ".join(f"{word:04x}" for word in expected))

    after = stimulus.edge(2) - 1e-9
    access = measure.access_time(time, table["v(clk)"], douts, corner.vdd, after)
    print(f"access_ns = {access * 1e9:.3f}")
    print(f"vgnd_peak_mv = {float(table['v(vgnd)'].max()) * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"access: {error}")
