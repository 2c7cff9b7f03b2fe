import fcntl
import os
import re
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

from keirow.extraction import joined

# ngspice holds a copy of the binned model in every kit device instance. Slope and base sit a
# little above the whole-macro pattern deck (5007 devices, 4.11 GB) and the weak-write deck
# (1430 devices, 1.19 GB) as measured at tt.
MB_PER_DEVICE = 0.9
BASE_MB = 200
UNIT_MB = 256

# Left to the kernel, the benches' Python and the simulator's growth past elaboration
RESERVE_MB = 2048

KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)


# NETLIST SIZE

def _lines(path, seen):
    """The deck's logical lines with its own includes joined in, the kit's files left out."""
    path = Path(path)
    kit = os.environ.get("PDK_ROOT")
    if path in seen or (kit and str(path).startswith(kit)) or not path.is_file():
        return []
    seen.add(path)
    lines = []
    for raw in joined(path.read_text(errors="replace")).splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", raw, re.I)
        if match:
            lines.extend(_lines(path.parent / match.group(1), seen))
        else:
            lines.append(raw)
    return lines


def _model(words):
    """The subcircuit or model name of an X instance: the last word before its parameters."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else ""


def devices(deck):
    """Kit devices in the deck once its subcircuits are expanded."""
    bodies, top, current = {}, [], None
    for line in _lines(deck, set()):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = bodies.setdefault(words[1].lower(), [])
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            (top if current is None else current).append(_model(words))

    counted = {}

    def count(name, depth=0):
        if KIT_DEVICE.fullmatch(name):
            return 1
        if name not in bodies or depth > 50:
            return 0
        if name not in counted:
            counted[name] = sum(count(child, depth + 1) for child in bodies[name])
        return counted[name]

    return sum(count(name) for name in top)


def footprint_mb(deck):
    return BASE_MB + MB_PER_DEVICE * devices(deck)


# RESERVATION

def capacity_units(meminfo="/proc/meminfo"):
    total = None
    for line in Path(meminfo).read_text().splitlines():
        if line.startswith("MemTotal:"):
            total = int(line.split()[1]) // 1024
    if total is None:
        raise RuntimeError(f"{meminfo} gives no MemTotal")
    return max(1, (total - RESERVE_MB) // UNIT_MB)


def _folder():
    folder = Path(tempfile.gettempdir()) / f"keirow-memory-{os.getuid()}"
    folder.mkdir(exist_ok=True)
    return folder


@contextmanager
def reserved(megabytes, poll=2.0):
    """Hold enough of the machine's memory units for one run, waiting until they are free.

    Every run of every bench on the machine, the planted faults' copies among them, draws on the
    same units, so parallel runs wait for memory instead of being killed by the kernel.
    """
    capacity = capacity_units()
    wanted = min(capacity, max(1, -(-int(megabytes) // UNIT_MB)))
    folder = _folder()
    held = []
    try:
        while True:
            with open(folder / "lock", "a") as gate:
                fcntl.flock(gate, fcntl.LOCK_EX)
                for unit in range(capacity):
                    handle = open(folder / f"unit{unit}", "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    held.append(handle)
                    if len(held) == wanted:
                        break
                if len(held) < wanted:
                    for handle in held:
                        handle.close()
                    held = []
            if held:
                break
            time.sleep(poll)
        yield wanted
    finally:
        for handle in held:
            handle.close()
