import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Run as a script, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.macro import BITS, Stimulus  # noqa: E402
from keirow.spice import ROOT  # noqa: E402


def pattern_cycles():
    spec = importlib.util.spec_from_file_location("pattern", ROOT / "benches" / "pattern.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.cycles()


def main(folder, output):
    table = measure.read_table(Path(folder) / "macro.data")
    time = table["time"] * 1e9
    cycles = pattern_cycles()
    stimulus = Stimulus(cycles, saec=0)
    vdd = float(table["v(dout0)"].max())

    figure, axis = plt.subplots(figsize=(9, 5.5), dpi=90)
    for bit in range(BITS):
        axis.plot(time, table[f"v(dout{bit})"] / vdd * 0.7 + bit, color="tab:blue", linewidth=0.8)
    for index, cycle in enumerate(cycles):
        if cycle.expected is None:
            continue
        moment = stimulus.sample_times()[index] * 1e9
        for bit in range(BITS):
            level = (cycle.expected >> bit) & 1
            axis.plot(moment, level * 0.7 + bit, marker="o", markersize=2.5, color="tab:red", linestyle="")
    axis.set_yticks([bit + 0.35 for bit in range(BITS)], [f"DOUT{bit}" for bit in range(BITS)], fontsize=7)
    axis.set_xlabel("time (ns)")
    axis.set_title("Pattern at tt: DOUT (lines) and expected bits at each sample (dots)", fontsize=10)
    axis.set_xlim(time[0], time[-1])
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pattern.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
