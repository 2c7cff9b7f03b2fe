import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow.spice import Corner, bench, load_bench, store_code  # noqa: E402


def main():
    corner = Corner()

    # SENSE ENABLE DELAY
    saec = load_bench("sense").search_saec(corner)
    store_code(corner.name, "saec", saec["code"], margin_mv=saec["margin_mv"])
    print(f"saec = {saec['code']}")
    print(f"margin_mv = {saec['margin_mv']:.1f}")
    print(f"saec_resolve_ns = {saec['resolve_ns']:.3f}")

    # WEAK-WRITE LEVEL
    wwc = load_bench("weakwrite").search_wwc(corner)
    figures = {key: wwc[key] for key in ("window_mv", "good_low_mv", "open_trip_mv") if key in wwc}
    store_code(corner.name, "wwc", wwc["code"], **figures)
    print(f"wwc = {wwc['code']}")
    for key, value in figures.items():
        print(f"{key} = {value:.1f}")


if __name__ == "__main__":
    bench("trim", main)
