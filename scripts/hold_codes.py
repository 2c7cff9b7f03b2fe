import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow.measure import MeasureError, chosen_code  # noqa: E402
from keirow.spice import CODES, SimulationError, store_code, trim_rows, values  # noqa: E402

FIGURES = ["hold_code", "open_lost", "open_first_code", "open_trip_mv"] + [f"level{code}_mv" for code in range(8)]


def samples(folder, corner=None):
    """Each sample's figures from the staircase runs of one corner, in sample order.

    Without a corner the folder must hold the runs of one corner only.
    """
    folder = Path(folder)
    runs = [path for path in folder.glob("*_sample_*")
            if corner is None or path.name.rsplit("_sample_", 1)[0] == corner]
    runs.sort(key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise SimulationError(f"{folder}: no sample runs" + (f" of {corner}" if corner else ""))
    corners = {path.name.rsplit("_sample_", 1)[0] for path in runs}
    if len(corners) != 1:
        raise SimulationError(f"{folder}: runs of more than one corner: {sorted(corners)}")
    found = []
    for path in runs:
        log = path / "command.log"
        if not log.is_file():
            raise SimulationError(f"{log}: missing")
        text = log.read_text(errors="replace")
        # The open cell's first code and trip exist only where it held its 1 until the weak write
        lost = values(text, "hold_code", "open_lost")["open_lost"]
        if lost not in (0, 1):
            raise SimulationError(f"{log}: open_lost is {lost}, not 0 or 1")
        names = [name for name in FIGURES if name != "open_trip_mv" or re.search(r"^open_trip_mv", text, re.M)]
        if lost:
            names.remove("open_first_code")
        figures = values(text, *names)
        figures["sample"] = int(path.name.rsplit("_", 1)[1])
        found.append(figures)
    return corners.pop(), found


def reach_of(corner, path=CODES):
    for row in trim_rows(path):
        if row.get("corner") == corner and any(row.get(f"reach{code}_kohm") for code in range(8)):
            # An empty reach is a code at which even a nearly open pull-up holds
            try:
                return [float(row[f"reach{code}_kohm"]) if row[f"reach{code}_kohm"] else None
                        for code in range(8)]
            except (KeyError, TypeError, ValueError):
                break
    raise SimulationError(f"{path} has no reach for corner {corner}: run the trim search first")


def trim_corner(name):
    """The sign-off corner whose code a corner or crossing uses, as the benches look it up."""
    return name.split("_")[0]


def over_range(folders, corners=None):
    """The sign-off corner and every sample's figures over the wwc_hold runs of its range.

    The runs are the corner's own and those of its crossings, so a code is judged at both
    temperature ends and both supplies of the part it trims. They come from one folder for each
    corner, or from a single folder that holds the named corners' runs.
    """
    if corners and len(folders) != 1:
        raise SimulationError(f"named corners need one folder, not {len(folders)}")
    found = {}
    for folder, corner in ([(folders[0], corner) for corner in corners] if corners else
                           [(folder, None) for folder in folders]):
        name, runs = samples(folder, corner)
        if name in found:
            raise SimulationError(f"{folder}: corner {name} given twice")
        found[name] = runs
    corners = {trim_corner(name) for name in found}
    if len(corners) != 1:
        raise SimulationError(f"the folders hold the ranges of more than one corner: {sorted(corners)}")
    return corners.pop(), found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+",
                        help="the wwc_hold bench's folders of one corner and of its crossings, or one folder with --corner")
    parser.add_argument("--corner", action="append", dest="corners",
                        help="a corner or crossing whose runs the single folder holds, once for each")
    parser.add_argument("--store", action="store_true", help="choose the corner's code and store it")
    arguments = parser.parse_args()

    corner, found = over_range(arguments.folders, arguments.corners)
    holds, opens = [], []
    for name, runs in found.items():
        print(f"{'sample':>6} {'hold':>5} {'open':>5} {'open trip mV':>12}  " +
              " ".join(f"{f'level{code}':>7}" for code in range(8)))
        for run in runs:
            trip = f"{run['open_trip_mv']:12.1f}" if "open_trip_mv" in run else f"{'none':>12}"
            opened = f"{'lost':>5}" if run["open_lost"] else f"{int(run['open_first_code']):5d}"
            print(f"{run['sample']:6d} {int(run['hold_code']):5d} {opened} {trip}  " +
                  " ".join(f"{run[f'level{code}_mv']:7.1f}" for code in range(8)))
        own_holds = [int(run["hold_code"]) for run in runs]
        # A lost 1 fails the march's normal write and read, so it is caught at any code
        own_opens = [0 if run["open_lost"] else int(run["open_first_code"]) for run in runs]
        lost = sum(int(run["open_lost"]) for run in runs)
        print(f"{name}: {len(runs)} samples, weakest good sample holds up to code {min(own_holds)}, "
              f"every open-pull-up sample flips from code {max(own_opens)}" +
              (f", {lost} of them lost the 1 before the weak write" if lost else ""))
        holds += own_holds
        opens += own_opens

    if len(found) > 1:
        print(f"{corner} over {', '.join(found)}: weakest good sample holds up to code {min(holds)}, "
              f"every open-pull-up sample flips from code {max(opens)}")
    if arguments.store:
        reach = reach_of(corner)
        code = chosen_code(reach, holds, opens)
        store_code(corner, "wwc", code, hold_min=min(holds), open_first_max=max(opens),
                   hold_samples=len(holds))
        print(f"{corner}: wwc = {code}, reach {reach[code]:.1f} kohm")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        sys.exit(f"hold_codes: {error}")
