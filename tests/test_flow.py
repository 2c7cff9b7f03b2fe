from pathlib import Path

import pytest

from keirow.flow import drc_markers, layout_areas, router_violations, worst_over_corners, worst_slacks
from keirow.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


# TIMING

def test_worst_slacks_read_from_a_timing_log():
    slacks = worst_slacks((CASES / "flow_timing_slow.log").read_text())
    assert slacks == {"setup": pytest.approx(10.1127), "hold": pytest.approx(0.1695)}


def test_worst_slacks_keep_the_sign():
    slacks = worst_slacks("worst slack max -0.0420\nworst slack min -1.5e-3\n")
    assert slacks == {"setup": pytest.approx(-0.042), "hold": pytest.approx(-0.0015)}


def test_worst_slacks_refuse_a_missing_garbled_or_repeated_line():
    with pytest.raises(MeasureError, match="worst slack min"):
        worst_slacks("worst slack max 10.1127\n")
    with pytest.raises(MeasureError, match="worst slack max"):
        worst_slacks("worst slack max ten\nworst slack min 0.1695\n")
    with pytest.raises(MeasureError, match="found 2"):
        worst_slacks("worst slack max 1\nworst slack max 2\nworst slack min 0.1\n")
    with pytest.raises(MeasureError):
        worst_slacks("")


def test_worst_corner_is_picked_in_either_order():
    slow = {"setup": 10.1, "hold": 0.17}
    fast = {"setup": 14.1, "hold": 0.12}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = worst_over_corners(corners)
        assert worst["setup"] == (10.1, "slow")
        assert worst["hold"] == (0.12, "fast")


def test_worst_corner_needs_a_corner():
    with pytest.raises(MeasureError, match="no corner"):
        worst_over_corners({})


def test_areas_read_from_a_timing_log():
    areas = layout_areas((CASES / "flow_timing_slow.log").read_text())
    assert areas == {"cell": pytest.approx(2069.5), "core": pytest.approx(3798.6)}
    with pytest.raises(MeasureError, match="core area"):
        layout_areas("cell area 2069.5\n")


# ROUTER

def test_router_takes_its_last_count_and_matches_the_report():
    log = (CASES / "flow_route_five.log").read_text()
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert router_violations(log, report) == 5
    assert router_violations("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0


def test_router_refuses_a_log_without_a_count_or_a_report_that_differs():
    report = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(MeasureError, match="no count"):
        router_violations("[INFO DRT-0198] Complete detail routing.\n", report)
    with pytest.raises(MeasureError, match="counts 0 violations and its report lists 5"):
        router_violations("[INFO DRT-0199]   Number of violations = 0.\n", report)
    with pytest.raises(MeasureError, match="counts 5 violations and its report lists 0"):
        router_violations((CASES / "flow_route_five.log").read_text(), "")


# KIT DRC

def test_drc_markers_counted():
    assert drc_markers((CASES / "flow_drc_markers.lyrdb").read_text(), "thin") == 2
    assert drc_markers((CASES / "flow_drc_clean.lyrdb").read_text(), "keirow_bist") == 0


def test_drc_refuses_another_cell_or_a_garbled_report():
    clean = (CASES / "flow_drc_clean.lyrdb").read_text()
    with pytest.raises(MeasureError, match="not keirow"):
        drc_markers(clean, "keirow")
    with pytest.raises(MeasureError, match="not readable"):
        drc_markers(clean[: len(clean) // 2], "keirow_bist")
    with pytest.raises(MeasureError, match="no list of items"):
        drc_markers(clean.replace("<items>", "").replace("</items>", ""), "keirow_bist")
    with pytest.raises(MeasureError, match="names no rules"):
        drc_markers("<report-database><top-cell>keirow_bist</top-cell><items/></report-database>",
                    "keirow_bist")
