import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Run as a script, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow.measure import crossing, read_table  # noqa: E402
from keirow.spice import SimulationError  # noqa: E402

CASES = (("weaker", "pull-up 2% weaker than the reach"), ("stronger", "pull-up 2% stronger than the reach"))
TRACES = (("v(wwl)", "WWL"), ("v(wbl1)", "WBL, pulled to the level"), ("v(wblb1)", "WBLB"),
          ("v(xopen.q)", "Q"), ("v(xopen.qb)", "QB"))


def decided(table, vdd):
    """The weak write's wordline rise and fall at half VDD, and Q less QB as the wordline starts to
    fall, at 90% of VDD, and at the end of the run."""
    time = table["time"]
    rise = crossing(time, table["v(wwl)"], vdd / 2, "rise", time[-1] / 2)
    fall = crossing(time, table["v(wwl)"], vdd / 2, "fall", rise)
    closing = crossing(time, table["v(wwl)"], 0.9 * vdd, "fall", rise)
    split = table["v(xopen.q)"] - table["v(xopen.qb)"]
    at_closing = float(split[time >= closing][0])
    return rise, fall, at_closing, float(split[-1])


def main(folder, output):
    folder = Path(folder)
    tables = {}
    for tag, _ in CASES:
        path = folder / f"marginal_{tag}.data"
        if not path.exists():
            raise SimulationError(f"{path} is missing: run make weakwrite-marginal")
        tables[tag] = {key.lower(): value for key, value in read_table(path).items()}
    vdd = float(max(tables["weaker"]["v(wwl)"]))

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90, sharey=True)
    for axis, (tag, title) in zip(axes, CASES):
        table = tables[tag]
        rise, fall, at_closing, end = decided(table, vdd)
        print(f"{tag}: wordline {1e9 * (fall - rise):.3f} ns high, Q - QB {1e3 * at_closing:.0f} mV as it starts "
              f"to fall and {1e3 * end:.0f} mV at the end")
        window = (table["time"] > rise - 1e-9) & (table["time"] < fall + 3e-9)
        for key, label in TRACES:
            axis.plot(1e9 * (table["time"][window] - rise), table[key][window], label=label, linewidth=1)
        axis.axvline(1e9 * (fall - rise), color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from the wordline's rise (ns)")
        axis.grid(True, linewidth=0.4)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7)
    figure.suptitle("Marginal cell in a weak write at tt and 85 C, code 6, schematic (make weakwrite-marginal)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_marginal.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
