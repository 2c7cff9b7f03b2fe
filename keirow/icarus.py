import re
import subprocess
from pathlib import Path

from keirow.spice import SimulationError

# Lines of a failed step's log quoted in the error
TAIL = 3


def step(folder, name, command):
    """One Icarus command run in the folder, its output kept in NAME_TOOL.log and returned."""
    tool = Path(command[0]).name
    log = folder / f"{name}_{tool}.log"
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)

    # $error only prints its message, and vvp still leaves with 0
    if result.returncode != 0 or re.search(r"\berror\b", output, re.I):
        tail = " ".join(output.strip().splitlines()[-TAIL:]) or "no output"
        raise SimulationError(f"{tool} failed on {name} with exit {result.returncode}: {tail} (see {log})")
    return output


def simulate(folder, name, sources, includes=(), plusargs=()):
    """Compile the sources into NAME.vvp in the run folder, run it, and return what the run printed."""
    folder = Path(folder)
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise SimulationError(f"{name}: missing " + ", ".join(missing))
    program = folder / f"{name}.vvp"
    paths = [word for path in includes for word in ("-I", str(path))]
    step(folder, name, ["iverilog", "-g2012", *paths, "-o", str(program), *map(str, sources)])
    return step(folder, name, ["vvp", "-n", str(program), *plusargs])
