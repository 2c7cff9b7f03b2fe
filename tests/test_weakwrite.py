import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def bench():
    spec = importlib.util.spec_from_file_location("weakwrite", ROOT / "benches" / "weakwrite.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# OPEN-PULL-UP CELL

def instances(text):
    return [line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"]


def test_open_cell_drops_only_the_pull_up_of_q():
    weakwrite = bench()
    original = (ROOT / "cells" / "bitcell.spice").read_text()
    cell = weakwrite.open_pullup_cell(original)
    assert cell.splitlines()[0].startswith(".subckt bitcell_open_pullup WWL RWL WBL WBLB")
    assert cell.splitlines()[-1] == ".ends bitcell_open_pullup"
    assert set(instances(original)) - set(instances(cell)) == {"XPUQ"}
    assert "XPUQB" in instances(cell)


def test_open_cell_joins_continuation_lines():
    cell = bench().open_pullup_cell((CASES / "bitcell_continued.spice").read_text())
    assert instances(cell) == ["XPUQB", "XPDQ", "XPDQB"]
    assert "w=0.42 l=0.15 ad=0.113" not in cell.split("XPUQB")[0]
    assert "other" not in cell


def test_open_cell_fails_without_a_pull_up_on_q():
    weakwrite = bench()
    with pytest.raises(weakwrite.BenchError, match="found 0"):
        weakwrite.open_pullup_cell((CASES / "bitcell_no_pullup.spice").read_text())


def test_open_cell_fails_without_a_bitcell():
    weakwrite = bench()
    with pytest.raises(weakwrite.BenchError, match="no bitcell"):
        weakwrite.open_pullup_cell(".subckt other A B\nR1 A B 1k\n.ends other\n")


# CODE SEARCH

class Corner:
    name = "tt"
    vdd = 1.8


def outcome(good_flipped, open_flipped, level):
    return {"good_flipped": good_flipped, "open_flipped": open_flipped, "level": level,
            "wlev": 1.0, "good_low": 1.7, "open_trip": 0.8}


def test_search_takes_the_code_nearest_the_middle_of_the_window(monkeypatch):
    weakwrite = bench()
    levels = [0.80, 0.75, 0.70, 0.65, 0.60, 0.55, 0.50, 0.45]
    flips = [(False, False), (False, False), (False, True), (False, True),
             (False, True), (False, True), (True, True), (True, True)]
    monkeypatch.setattr(weakwrite, "simulate", lambda corner, code, name: outcome(*flips[code], levels[code]))
    monkeypatch.setattr(weakwrite, "level_edges", lambda corner, runs, working: (0.52, 0.72))
    result = weakwrite.search_wwc(Corner())
    assert result["working"] == [2, 3, 4, 5]
    assert result["code"] == 4
    assert result["window_mv"] == pytest.approx(200.0)


def test_search_follows_the_edges_rather_than_the_count_of_codes(monkeypatch):
    weakwrite = bench()
    levels = [0.80, 0.75, 0.70, 0.65, 0.60, 0.55, 0.50, 0.45]
    monkeypatch.setattr(weakwrite, "simulate", lambda corner, code, name: outcome(False, True, levels[code]))
    monkeypatch.setattr(weakwrite, "level_edges", lambda corner, runs, working: (0.30, 0.62))
    assert weakwrite.search_wwc(Corner())["code"] == 7


def test_search_fails_when_no_code_works(monkeypatch):
    weakwrite = bench()
    monkeypatch.setattr(weakwrite, "simulate", lambda corner, code, name: outcome(True, True, 0.5))
    with pytest.raises(weakwrite.BenchError, match="no weak-write code works"):
        weakwrite.search_wwc(Corner())


def test_search_fails_on_a_gap_in_the_working_codes(monkeypatch):
    weakwrite = bench()
    monkeypatch.setattr(weakwrite, "simulate",
                        lambda corner, code, name: outcome(code == 3, True, 0.8 - 0.05 * code))
    with pytest.raises(weakwrite.BenchError, match="not contiguous"):
        weakwrite.search_wwc(Corner())
