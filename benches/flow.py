import os
import subprocess
import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow.flow import drc_markers, layout_areas, router_violations, worst_over_corners, worst_slacks  # noqa: E402
from keirow.measure import MeasureError  # noqa: E402
from keirow.spice import ROOT, SimulationError, bench  # noqa: E402

DESIGN = "keirow_bist"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / DESIGN / "base"
REPORTS = WORK / "reports" / "sky130hd" / DESIGN / "base"
LOGS = WORK / "logs" / "sky130hd" / DESIGN / "base"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIBERTY = KIT / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": LIBERTY / "sky130_fd_sc_hd__ss_n40C_1v40.lib",
           "fast": LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DRC_DECK = KIT / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
METALS = (67, 68, 69, 70, 71, 72)
DRAWING, PIN = 20, 16
FLOW_MINUTES = 40
TOOL_MINUTES = 10


def run(command, log, minutes, env=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                    cwd=ROOT, env=env, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{command[0]} ran past {minutes} minutes, see {log}") from None
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def required(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def timing(folder, corner, liberty):
    env = dict(os.environ,
               KEIROW_ODB=str(required(RESULTS / "6_final.odb")),
               KEIROW_SPEF=str(required(RESULTS / "6_final.spef")),
               KEIROW_LIB=str(required(liberty)),
               KEIROW_SDC=str(required(ROOT / "flow" / f"{DESIGN}.sdc")))
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")]
    return run(command, folder / f"timing_{corner}.log", TOOL_MINUTES, env)


def kit_drc(folder):
    """The kit's full KLayout deck on the final GDS, with pin shapes counted as metal."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(required(RESULTS / "6_final.gds")))
    for metal in METALS:
        pins = layout.find_layer(metal, PIN)
        if pins is None:
            continue
        drawing = layout.layer(metal, DRAWING)
        for cell in layout.each_cell():
            cell.shapes(drawing).insert(cell.shapes(pins))
    merged = folder / "drc_input.gds"
    layout.write(str(merged))

    report = folder / "drc.lyrdb"
    command = ["klayout", "-b", "-zz", "-r", str(DRC_DECK), "-rd", f"input={merged}",
               "-rd", f"top_cell={DESIGN}", "-rd", f"report={report}",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"]
    run(command, folder / "drc.log", TOOL_MINUTES)
    return drc_markers(required(report).read_text(), DESIGN)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    run([str(ROOT / "flow" / "run.sh")], folder / "flow.log", FLOW_MINUTES)

    # TIMING
    slacks = {}
    for corner, liberty in CORNERS.items():
        text = timing(folder, corner, liberty)
        slacks[corner] = worst_slacks(text)
        areas = layout_areas(text)
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    worst = worst_over_corners(slacks)
    print(f"cell_area_um2 = {areas['cell']:.1f}")
    print(f"core_area_um2 = {areas['core']:.1f}")

    # VIOLATIONS
    router = router_violations(required(LOGS / "5_2_route.log").read_text(),
                               required(REPORTS / "5_route_drc.rpt").read_text())
    markers = kit_drc(folder)
    print(f"router_violations = {router}")
    print(f"kit_drc_markers = {markers}")

    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"drc_violations = {router + markers}")


if __name__ == "__main__":
    bench("flow", main)
