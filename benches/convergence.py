import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow.spice import Corner, bench, codes, load_bench  # noqa: E402

# Each bench at its CI setting first, as (maximum step, bypass), and the finest step without
# bypass last as the reference. A 10 ps step stopped the access deck with "timestep too small"
# at a falling clock edge, so it is left out.
STEPS = {"access": ((50e-12, False), (20e-12, False), (5e-12, False)),
         "pattern": ((0.4e-9, True), (0.2e-9, False), (0.1e-9, False), (0.05e-9, False))}
WORKERS = 4


def label(name, step, bypass):
    return f"{name}_{step * 1e12:.0f}ps" + ("_bypass" if bypass else "")


def figure(corner, name, step, bypass):
    """The signed-off figure of one bench at one maximum step, in a run folder of its own."""
    own = corner.in_folder(label(name, step, bypass))
    if name == "access":
        return load_bench("access").access(own, codes(corner.name, "saec"), "access", max_step=step)[0]
    return load_bench("pattern").pattern(own, max_step=step, bypass=bypass)["idd_ua"]


def main():
    corner = Corner()
    runs = [(name, step, bypass) for name, settings in STEPS.items() for step, bypass in settings]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(runs, pool.map(lambda run: figure(corner, *run), runs)))

    for name, settings in STEPS.items():
        unit = "ns" if name == "access" else "ua"
        reference = results[(name, *settings[-1])]
        for step, bypass in settings:
            value = results[(name, step, bypass)]
            print(f"{label(name, step, bypass)}_{unit} = {value:.4f}")
            print(f"{label(name, step, bypass)}_change_pct = {100 * (value - reference) / reference:.2f}")


if __name__ == "__main__":
    bench("convergence", main)
