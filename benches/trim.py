import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow.spice import CODES, Corner, SimulationError, bench, load_bench, store_code  # noqa: E402


def store_reach(corner_name, wwc, path=CODES):
    """The weak-write levels, reaches and window of one corner into the trim table."""
    levels = {f"level{code}_mv": wwc["levels_mv"][code] for code in range(8)}

    # A code where even a nearly open pull-up holds clears the reach of an earlier search
    reaches = {f"reach{code}_kohm": wwc["reach_kohm"][code] for code in range(8)}
    store_code(corner_name, "window_mv", f"{wwc['window_mv']:.1f}", path=path, **levels, **reaches)
    return {**levels, **{name: value for name, value in reaches.items() if value is not None}}


def main():
    corner = Corner()
    arguments = sys.argv[1:]
    if arguments not in ([], ["--saec"], ["--wwc"]):
        raise SimulationError(f"unknown arguments {' '.join(arguments)}")

    # SENSE ENABLE DELAY
    # With --wwc the SAEC columns of the table are left as they stand
    if arguments != ["--wwc"]:
        saec = load_bench("sense").search_saec(corner)
        store_code(corner.name, "saec", saec["code"], margin_mv=saec["margin_mv"])
        print(f"saec = {saec['code']}")
        print(f"margin_mv = {saec['margin_mv']:.1f}")
        print(f"margin_temp_c = {saec['temp']:g}")
        print(f"saec_resolve_ns = {saec['resolve_ns']:.3f}")
    if arguments == ["--saec"]:
        return

    # WEAK-WRITE REACH
    # The code itself is chosen from 30 samples over the corner's range by scripts/hold_codes.py
    wwc = load_bench("weakwrite").search_wwc(corner)
    figures = store_reach(corner.name, wwc)
    print(f"window_mv = {wwc['window_mv']:.1f}")
    for key, value in figures.items():
        print(f"{key} = {value:.1f}")
    for temp, found in wwc["reach_by_temp_kohm"].items():
        print(f"reach at {temp:g} C: " + " ".join("none" if value is None else f"{value:.1f}" for value in found))


if __name__ == "__main__":
    bench("trim", main)
