import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow.extraction import ExtractionError, read_loads  # noqa: E402

NETS = ("RBL", "RBLB", "WBL", "WBLB", "RWL", "WWL")


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/array.spice"
    try:
        loads = read_loads(path, NETS)
    except ExtractionError as error:
        sys.exit(f"array_loads: {error}")
    print("| net | nets | least (fF) | mean (fF) | greatest (fF) |")
    print("|---|---|---|---|---|")
    for prefix, (least, mean, greatest, count) in loads.items():
        print(f"| {prefix} | {count} | {least:.2f} | {mean:.2f} | {greatest:.2f} |")


if __name__ == "__main__":
    main()
