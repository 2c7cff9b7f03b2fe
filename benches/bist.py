import os
import re
import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow.icarus import simulate  # noqa: E402
from keirow.measure import MeasureError  # noqa: E402
from keirow.spice import ROOT, SimulationError, bench, codes  # noqa: E402

CONTROLLER = ROOT / "rtl" / "keirow_bist.sv"
MODEL = ROOT / "model" / "keirow.sv"

# The benches carry no corner, so the model runs on its committed tt parameters and the tt codes
CORNER = "tt"


def figure(output, name):
    """The count that a testbench printed once as bist.NAME = N."""
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith(f"bist.{name}")]
    if len(lines) != 1:
        raise MeasureError(f"bist.{name} printed {len(lines)} times, once expected")
    match = re.fullmatch(rf"bist\.{name} = (\d+)", lines[0])
    if match is None:
        raise MeasureError(f"unparsed line {lines[0]!r}")
    return int(match.group(1))


def failures(output):
    """The sequence bench's count of wrong checks, which must match the checks it reported."""
    count = figure(output, "failures")
    reported = sum(1 for line in output.splitlines() if line.startswith("FAIL"))
    if reported != count:
        raise MeasureError(f"the bench counted {count} failures but reported {reported}")
    return count


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SimulationError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    plusargs = [f"+wwc={codes(CORNER, 'wwc')}", f"+saec={codes(CORNER, 'saec')}"]
    sequence = simulate(folder, "keirow_bist_tb", [CONTROLLER, MODEL, ROOT / "tb" / "keirow_bist_tb.sv"],
                        [MODEL.parent], plusargs)
    reset = simulate(folder, "keirow_bist_reset_tb", [CONTROLLER, ROOT / "tb" / "keirow_bist_reset_tb.sv"],
                     [MODEL.parent])

    for line in sequence.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"failures = {failures(sequence)}")
    print(f"unknown_outputs = {figure(reset, 'unknown_outputs')}")


if __name__ == "__main__":
    bench("bist", main)
