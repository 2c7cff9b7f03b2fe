import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Run as a script, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow.spice import NUMBER, SimulationError, values  # noqa: E402

RECORDS = Path(__file__).resolve().parent.parent / "doc" / "records"
CODES = range(8)


def sweep_line(text, corner):
    """Access at each SAEC code from a corner's summary line of the SAEC sweep record."""
    lines = [line for line in text.splitlines() if line.startswith(f"saec_sweep {corner}:")]
    if len(lines) != 1:
        raise SimulationError(f"the SAEC sweep record has {len(lines)} lines for {corner}")
    found = {}
    for item in lines[0].split(":", 1)[1].split(","):
        match = re.fullmatch(rf"\s*access_ns_saec(\d)=({NUMBER})\s*", item)
        if not match:
            raise SimulationError(f"unreadable item in the SAEC sweep record: {item.strip()!r}")
        found[int(match.group(1))] = float(match.group(2))
    if sorted(found) != list(CODES):
        raise SimulationError(f"the SAEC sweep record lacks codes at {corner}")
    return [found[code] for code in CODES]


def main(output):
    model_text = (RECORDS / "model_codes.txt").read_text()
    model = values(model_text, *[f"access_ns_saec{code}" for code in CODES])
    transistor = values(model_text, *[f"transistor_access_ns_saec{code}" for code in CODES])
    sweep = (RECORDS / "saec_sweep.txt").read_text()

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    axis.plot(CODES, [transistor[f"transistor_access_ns_saec{code}"] for code in CODES], marker="o",
              markersize=3, label="tt, transistors")
    axis.plot(CODES, [model[f"access_ns_saec{code}"] for code in CODES], marker="s", markersize=3,
              linestyle="--", label="tt, model")
    for corner, label in (("ss", "ss, -20 C, transistors"), ("ff", "ff, 85 C, transistors")):
        axis.plot(CODES, sweep_line(sweep, corner), marker="o", markersize=3, label=label)
    axis.set_xlabel("SAEC")
    axis.set_ylabel("access, CLK to last DOUT (ns)")
    axis.set_xticks(list(CODES))
    axis.set_ylim(0, None)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8)
    figure.suptitle("Access against SAEC, extracted array (make model-codes, make saec-sweep)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/access_saec.png")
