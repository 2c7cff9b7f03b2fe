import re
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class ExtractionError(ValueError):
    pass


def capacitor_value(text):
    """A SPICE capacitance in farads, with or without a scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnua]?)f?", text.strip().lower())
    if not match:
        raise ExtractionError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def net_capacitance(text):
    """Total wiring capacitance of each net in an extracted netlist, in fF, coupling included."""
    totals = {}
    capacitors = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1] not in ("c", "C"):
            continue
        words = line.split()
        if len(words) < 4:
            raise ExtractionError(f"line {number}: a capacitor needs two nodes and a value: {line!r}")
        value = capacitor_value(words[3]) * 1e15
        if value < 0:
            raise ExtractionError(f"line {number}: negative capacitance: {line!r}")
        for node in words[1:3]:
            totals[node] = totals.get(node, 0.0) + value
        capacitors += 1
    if not capacitors:
        raise ExtractionError("the netlist holds no capacitor")
    return totals


def group_loads(totals, prefixes):
    """Least, mean and greatest capacitance of the numbered nets of each prefix, such as RBL0 to RBL15."""
    groups = {}
    for prefix in prefixes:
        values = [value for net, value in totals.items() if re.fullmatch(rf"{prefix}\d+", net, re.I)]
        if not values:
            raise ExtractionError(f"no net {prefix}0, {prefix}1 and so on in the netlist")
        groups[prefix] = (min(values), sum(values) / len(values), max(values), len(values))
    return groups


def read_loads(path, prefixes):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} is missing")
    return group_loads(net_capacitance(path.read_text()), prefixes)


def subcircuit_text(text, name):
    """The lines of one subcircuit of a netlist, such as the extracted array among the schematic cells."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise ExtractionError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def named_loads(path, nets, subcircuit="array"):
    """Total wiring capacitance in fF of each named net of one subcircuit in a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} is missing")
    totals = {net.lower(): value for net, value in
              net_capacitance(subcircuit_text(path.read_text(), subcircuit)).items()}
    missing = [net for net in nets if net.lower() not in totals]
    if missing:
        raise ExtractionError(f"no capacitance on {', '.join(missing)} in {subcircuit}")
    return {net: totals[net.lower()] for net in nets}
