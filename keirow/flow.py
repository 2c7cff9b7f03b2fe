import re
import xml.etree.ElementTree as ElementTree

from keirow.measure import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTER_ITEM = re.compile(r"^violation type:", re.M)


def labelled(text, label):
    """The number on the one line that reads 'label number'."""
    found = re.findall(rf"^{label} ({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"expected one '{label}' line, found {len(found)}")
    return float(found[0])


def worst_slacks(text):
    """Setup and hold slack in ns from one corner's report_worst_slack lines."""
    return {"setup": labelled(text, "worst slack max"), "hold": labelled(text, "worst slack min")}


def layout_areas(text):
    """Standard-cell and core area in um2 from the timing script's area lines."""
    return {name: labelled(text, f"{name} area") for name in ("cell", "core")}


def worst_over_corners(corners):
    """The least setup and the least hold slack over the corners, each with the corner it came from."""
    if not corners:
        raise MeasureError("no corner was timed")
    worst = {}
    for name in ("setup", "hold"):
        corner = min(corners, key=lambda key: corners[key][name])
        worst[name] = (corners[corner][name], corner)
    return worst


def router_violations(log, report):
    """The detailed router's last count, which its report must hold item for item."""
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise MeasureError("the router's log has no count of violations")
    count = int(counts[-1])
    items = len(ROUTER_ITEM.findall(report))
    if items != count:
        raise MeasureError(f"the router's log counts {count} violations and its report lists {items}")
    return count


def drc_markers(text, top):
    """Markers in a KLayout report database of the named top cell."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"DRC report is not readable: {error}") from None
    cell = root.findtext("top-cell")
    if cell != top:
        raise MeasureError(f"DRC report is of cell {cell}, not {top}")
    if not root.findall("categories/category"):
        raise MeasureError("DRC report names no rules")
    items = root.find("items")
    if items is None:
        raise MeasureError("DRC report has no list of items")
    return len(items.findall("item"))
