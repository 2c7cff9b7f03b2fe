import sys
from collections import defaultdict
from pathlib import Path


def main(spec):
    """Time of every run folder of a sign-off run, from its command file to its last log line."""
    times = defaultdict(list)
    for command in sorted(Path(spec).glob("*/*/command.log.cmd")):
        log = command.with_name("command.log")
        if not log.exists():
            sys.exit(f"{log} is missing: the run did not finish")
        times[command.parent.parent.name].append(log.stat().st_mtime - command.stat().st_mtime)
    if not times:
        sys.exit(f"no run folders under {spec}")

    print("| bench | runs | each, mean (min) | longest (min) | total (CPU-min) |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench, seconds in sorted(times.items()):
        total += sum(seconds)
        print(f"| {bench} | {len(seconds)} | {sum(seconds) / len(seconds) / 60:.2f} | "
              f"{max(seconds) / 60:.2f} | {sum(seconds) / 60:.1f} |")
    print(f"| all | {sum(len(seconds) for seconds in times.values())} | | | {total / 60:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: run_times.py SPEC_FOLDER")
    main(sys.argv[1])
