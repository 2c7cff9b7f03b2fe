import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Run as a script, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow.spice import CODES, NUMBER, ROOT, SimulationError, trim_rows  # noqa: E402

PARAMETERS = ROOT / "model" / "keirow_params.svh"


def column(row, name):
    return [float(row[f"{name}{code}_{'mv' if name == 'level' else 'kohm'}"] or "nan") for code in range(8)]


def flip_levels(text):
    found = {}
    for name in ("flip_open_mv", "flip_good_mv"):
        match = re.search(rf"^localparam real P_{name.upper()} = ({NUMBER});", text, re.M)
        if not match:
            raise SimulationError(f"{PARAMETERS} gives no P_{name.upper()}")
        found[name] = float(match.group(1))
    return found


def main(output):
    rows = trim_rows(CODES)
    figure, (levels, reaches) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for row in rows:
        levels.plot(range(8), column(row, "level"), marker="o", markersize=3, label=row["corner"])
        reaches.plot(range(8), column(row, "reach"), marker="o", markersize=3, label=row["corner"])

    # FLIP LEVELS
    # The model's tt flip levels, so the level curves read against the cells that they must split
    flips = flip_levels(PARAMETERS.read_text())
    levels.axhline(flips["flip_open_mv"], color="grey", linestyle="--", linewidth=0.8)
    levels.axhline(flips["flip_good_mv"], color="grey", linestyle=":", linewidth=0.8)
    levels.annotate("open pull-up flips below, tt", (0, flips["flip_open_mv"]), xytext=(0, 4),
                    textcoords="offset points", fontsize=7)
    levels.annotate("good cell still held at this level, tt", (0, flips["flip_good_mv"]), xytext=(0, 4),
                    textcoords="offset points", fontsize=7)

    levels.set_xlabel("WWC")
    levels.set_ylabel("weak-write level (mV)")
    reaches.set_xlabel("WWC")
    reaches.set_ylabel("reach (kohm in the pull-up drain)")
    reaches.set_yscale("log")
    for axis in (levels, reaches):
        axis.grid(True, linewidth=0.4)
        axis.set_xticks(range(8))
    levels.legend(fontsize=8)
    figure.suptitle("Weak-write level and reach against code, nominal cell, schematic (trim/codes.csv, the model's tt flip levels)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plot_trim.py OUTPUT.png")
    main(sys.argv[1])
