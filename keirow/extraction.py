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


def joined(text):
    """The netlist with each continuation line, one that starts with +, put back on the line it continues."""
    return re.sub(r"\n\+", " ", text)


def subcircuit(text, name):
    """One subcircuit of a netlist, from its .subckt line to the end of its .ends line."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise ExtractionError(f"the netlist has no subcircuit {name}")
    return match.group(0)


def coupling(text, first, second):
    """Capacitance in fF of the capacitors joining two nets, in either order."""
    pair = {first.lower(), second.lower()}
    if len(pair) != 2:
        raise ExtractionError(f"a coupling needs two different nets, not {first} twice")
    total = 0.0
    found = False
    for line in text.splitlines():
        if line[:1] not in ("c", "C"):
            continue
        words = line.split()
        if len(words) >= 4 and {words[1].lower(), words[2].lower()} == pair:
            total += capacitor_value(words[3]) * 1e15
            found = True
    if not found:
        raise ExtractionError(f"no capacitor between {first} and {second}")
    return total


def net_loads(path, nets, pairs=(), name="array"):
    """Totals of the named nets and couplings of the named pairs, in fF, within one subcircuit of a file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} is missing")
    text = subcircuit(path.read_text(), name)
    totals = {net.lower(): value for net, value in net_capacitance(text).items()}
    missing = [net for net in nets if net.lower() not in totals]
    if missing:
        raise ExtractionError(f"subcircuit {name} has no capacitance on " + ", ".join(missing))
    loads = {net: totals[net.lower()] for net in nets}
    loads.update({pair: coupling(text, *pair) for pair in pairs})
    return loads
