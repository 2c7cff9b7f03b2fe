import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow.spice import Corner, bench, codes, load_bench  # noqa: E402

# The finest step of each bench is the reference. A 10 ps step stopped the access deck with
# "timestep too small" at a falling clock edge, so it is left out.
STEPS = {"access": (50e-12, 20e-12, 5e-12), "pattern": (0.2e-9, 0.1e-9, 0.05e-9)}
WORKERS = 4


def figure(corner, name, step):
    """The signed-off figure of one bench at one maximum step, in a run folder of its own."""
    own = copy.copy(corner)
    own.folder = corner.folder / f"{name}_{step * 1e12:.0f}ps"
    own.folder.mkdir(parents=True, exist_ok=True)
    if name == "access":
        return load_bench("access").access(own, codes(corner.name, "saec"), "access", max_step=step)[0]
    return load_bench("pattern").pattern(own, max_step=step)["idd_ua"]


def main():
    corner = Corner()
    runs = [(name, step) for name, steps in STEPS.items() for step in steps]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(runs, pool.map(lambda run: figure(corner, *run), runs)))

    for name, steps in STEPS.items():
        unit = "ns" if name == "access" else "ua"
        reference = results[(name, steps[-1])]
        for step in steps:
            value = results[(name, step)]
            label = f"{name}_{step * 1e12:.0f}ps"
            print(f"{label}_{unit} = {value:.4f}")
            print(f"{label}_change_pct = {100 * (value - reference) / reference:.2f}")


if __name__ == "__main__":
    bench("convergence", main)
