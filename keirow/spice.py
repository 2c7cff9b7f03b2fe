import csv
import os
import re
import subprocess
import sys
from pathlib import Path

from keirow import memory

ROOT = Path(__file__).resolve().parent.parent
CODES = ROOT / "trim" / "codes.csv"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


class Corner:
    def __init__(self, environ=os.environ):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                   "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.params = {key[len("SIGNOFF_"):].lower(): value for key, value in environ.items()
                       if key.startswith("SIGNOFF_")}

    def in_folder(self, name):
        """A copy of this corner that runs in a subfolder of its own run folder."""
        import copy
        own = copy.copy(self)
        own.folder = self.folder / name
        own.folder.mkdir(parents=True, exist_ok=True)
        return own

    def param(self, name, default=None):
        value = self.params.get(name.lower())
        if value in (None, ""):
            if default is None:
                raise SimulationError(f"parameter {name} is not set for this run")
            return default
        return float(value)


def at_temperature(corner, temp):
    """A copy of a corner run at another temperature, in a run folder of its own."""
    text = corner.header.read_text()
    if not re.search(r"^\.temp\s", text, re.M):
        raise SimulationError(f"{corner.header} sets no .temp")
    own = corner.in_folder(f"temp_{temp:g}")
    own.temp = float(temp)
    own.header = own.folder / "header.spice"
    own.header.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M))
    return own


def temperature_ends(limits=ROOT / "signoff" / "keirow.limits.toml"):
    """The two ends of the specification's temperature range, as the access row is judged at them."""
    import tomllib
    rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text()).get("spec", [])}
    try:
        temps = rows["access"]["at"]["temp"]
    except KeyError:
        raise SimulationError(f"{limits} gives the access row no temperatures") from None
    return min(temps), max(temps)


def run(corner, name, body, netlist=None):
    """Run one ngspice deck in the run folder and return its log."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    cells = netlist if netlist is not None else corner.netlist
    deck.write_text(f"keirow {name}\n.include {corner.header}\n.include {cells}\n{body}\n.end\n")
    with memory.reserved(memory.footprint_mb(deck)):
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                                cwd=corner.folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else result.stdout
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|failed|singular|timestep too small", line, re.I)
           and "error(s)" not in line.lower()]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck.name}: " + ("; ".join(bad[:3]) or f"ngspice exit {result.returncode}"))
    return text


def values(log, *names):
    """The last value printed as 'name = number' for each name."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})", log, re.M | re.I)
        if not matches:
            raise SimulationError(f"{name} was not printed")
        found[name] = float(matches[-1])
    return found


def trim_rows(path=CODES):
    """The rows of the trim table, each a dict by column, past its comment lines."""
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def codes(corner_name, key, path=CODES):
    """The trim code (saec or wwc) chosen for one corner by the trim search."""
    if not Path(path).exists():
        raise SimulationError(f"{path} is missing: run make trim")
    by_corner = {row.get("corner"): row for row in trim_rows(path)}

    # A crossing corner (ss_1v95) takes the codes trimmed for its sign-off corner (ss)
    name = corner_name if corner_name in by_corner else corner_name.split("_")[0]
    if name not in by_corner:
        raise SimulationError(f"{path} has no row for corner {corner_name}")
    try:
        return int(by_corner[name][key])
    except (KeyError, TypeError, ValueError):
        raise SimulationError(f"{path} has no {key} code for corner {name}") from None


def store_code(corner_name, key, value, path=CODES, **figures):
    """Update one corner's code and its figures in the trim table, leaving other columns. A figure of None clears its column."""
    import fcntl
    columns = (["corner", "saec", "margin_mv", "wwc", "hold_min", "open_first_max", "hold_samples", "window_mv"]
               + [f"level{code}_mv" for code in range(8)] + [f"reach{code}_kohm" for code in range(8)])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        rows = {row["corner"]: row for row in trim_rows(path)} if path.exists() else {}
        row = rows.setdefault(corner_name, {"corner": corner_name})
        row[key] = str(value)
        for name, figure in figures.items():
            if name not in columns:
                raise SimulationError(f"{name} is not a column of the trim table")
            if figure is None:
                row[name] = ""
            else:
                row[name] = str(figure) if isinstance(figure, int) else f"{figure:.1f}"
        order = ["tt", "ss", "ff", "sf", "fs"]
        with open(path, "w", newline="") as handle:
            handle.write("# Generated by benches/trim.py through make trim; do not edit.\n")
            writer = csv.DictWriter(handle, columns, restval="", extrasaction="ignore")
            writer.writeheader()
            for name in sorted(rows, key=lambda item: order.index(item) if item in order else 99):
                writer.writerow(rows[name])


def load_bench(name):
    """Another bench of benches/ as a module, for a command bench that reuses its runs."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench(name, main):
    """Run a bench's main, turning a failed simulation or measurement into one line and exit 1."""
    from keirow.measure import MeasureError
    try:
        main()
    except (SimulationError, MeasureError) as error:
        sys.exit(f"{name}: {error}")
