import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Run as a script, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import measure  # noqa: E402
from keirow.macro import FIRST_EDGE, PERIOD  # noqa: E402

TRACES = (("v(xkeirow.rwlr)", "RWLR", "tab:gray"), ("v(xkeirow.rblr)", "RBLR", "tab:red"),
          ("v(xkeirow.rbl15)", "RBL15", "tab:blue"), ("v(xkeirow.rblb15)", "RBLB15", "tab:cyan"),
          ("v(xkeirow.se)", "SE", "tab:green"))


def main(folder, output):
    table = {name.lower(): values for name, values in measure.read_table(Path(folder) / "macro.data").items()}
    missing = [name for name, _, _ in TRACES if name not in table]
    if missing:
        sys.exit(f"{folder}/macro.data lacks " + ", ".join(missing))
    time = table["time"]

    # The second read, from its rising edge to 3 ns after it
    start = FIRST_EDGE + PERIOD - 0.2e-9
    window = (time >= start) & (time <= start + 3e-9)
    vdd = float(table["v(clk)"].max())

    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=90)
    for name, label, colour in TRACES:
        axis.plot((time[window] - start) * 1e9, table[name][window], label=label, color=colour, linewidth=1.2)
    axis.axhline(vdd, color="black", linewidth=0.6, linestyle=":")
    axis.axhline(vdd + 0.3, color="black", linewidth=0.6, linestyle="--")
    axis.text(0.05, vdd + 0.32, "VDD + 0.3 V", fontsize=8)
    axis.set_xlabel("time from 0.2 ns before the rising edge (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8, loc="center right")
    axis.set_title("Read path at tt on the extracted array: replica wordline and bitline, far read pair, SE",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_read_path.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
