import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow.extraction import ExtractionError, net_capacitance, read_loads  # noqa: E402

NETS = ("RBL", "RBLB", "WBL", "WBLB", "RWL", "WWL")
REPLICA = ("RWLR", "RBLR")


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/array.spice"
    try:
        loads = read_loads(path, NETS)
        totals = {net.upper(): value for net, value in net_capacitance(Path(path).read_text()).items()}
    except ExtractionError as error:
        sys.exit(f"array_loads: {error}")
    missing = [net for net in REPLICA if net not in totals]
    if missing:
        sys.exit("array_loads: no capacitance on " + ", ".join(missing))
    print("| net | nets | least (fF) | mean (fF) | greatest (fF) |")
    print("|---|---|---|---|---|")
    for prefix, (least, mean, greatest, count) in loads.items():
        print(f"| {prefix} | {count} | {least:.2f} | {mean:.2f} | {greatest:.2f} |")
    for net in REPLICA:
        print(f"| {net} | 1 | {totals[net]:.2f} | {totals[net]:.2f} | {totals[net]:.2f} |")


if __name__ == "__main__":
    main()
