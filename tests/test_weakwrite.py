import math
from pathlib import Path

import numpy
import pytest

from keirow.spice import load_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def bench():
    return load_bench("weakwrite")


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


def test_weak_cell_puts_a_resistor_in_the_drain_of_the_pull_up_of_q():
    weakwrite = bench()
    cell = weakwrite.weak_pullup_cell((ROOT / "cells" / "bitcell.spice").read_text())
    lines = cell.splitlines()
    assert lines[0].startswith(".subckt bitcell_weak_pullup WWL RWL WBL WBLB")
    assert lines[0].endswith(" ohms=1k")
    pull_up = next(line for line in lines if line.startswith("XPUQ "))
    assert pull_up.split()[1:4] == ["QWEAK", "QB", "VDD"]
    assert "RWEAK QWEAK Q {ohms}" in lines
    assert next(line for line in lines if line.startswith("XPUQB ")).split()[1] == "QB"


# STIMULUS

def test_timeline_places_the_weak_writes_after_the_te_lead():
    weakwrite = bench()
    timeline = weakwrite.Timeline(writes=(1, 0, 1), codes=[3, 4])
    assert timeline.te_rise() >= timeline.edge(2) + weakwrite.FIRST_PULSE_END - weakwrite.FIRST_EDGE
    assert timeline.te_rise() - timeline.edge(2) < weakwrite.PERIOD + weakwrite.FIRST_PULSE_END
    enables, data = timeline.cycle_values()
    assert enables == [1, 1, 1] + [0] * (timeline.first_weak - 3) + [1, 1]
    assert data[:3] == [1, 0, 1] and data[timeline.first_weak:] == [0, 0]
    assert timeline.stop() == pytest.approx(timeline.weak_edge(1) + weakwrite.PERIOD)


def test_cycle_source_changes_a_quarter_period_after_the_edge():
    weakwrite = bench()
    timeline = weakwrite.Timeline(writes=(1, 0), codes=[0])
    text = weakwrite.cycle_pwl(timeline, [1, 0, 0, 1], 2.0)
    first = timeline.edge(0) + weakwrite.PERIOD / 4
    second = timeline.edge(2) + weakwrite.PERIOD / 4
    edge = weakwrite.EDGE
    assert text == (f"pwl(0.0000e+00 2 {first:.4e} 2 {first + edge:.4e} 0 "
                    f"{second:.4e} 0 {second + edge:.4e} 2)")


def test_timeline_refuses_an_empty_run():
    weakwrite = bench()
    with pytest.raises(weakwrite.BenchError, match="at least one"):
        weakwrite.Timeline(writes=(), codes=[0])


# REACH

class Corner:
    name = "tt"
    vdd = 1.8
    temp = 27.0


def at_temperature(corner, temp):
    own = Corner()
    own.temp = float(temp)
    return own


def test_brackets_take_the_nearest_holding_and_flipping_cells():
    weakwrite = bench()
    resistances = [10e3, 20e3, 40e3, 80e3]
    flips = [[False] * 8, [False] * 6 + [True] * 2, [False] * 2 + [True] * 6, [True] * 8]
    bounds = weakwrite.brackets(resistances, flips)
    assert bounds[0] == (40e3, 80e3)
    assert bounds[2] == (20e3, 40e3)
    assert bounds[7] == (10e3, 20e3)


def test_brackets_report_a_missing_side():
    weakwrite = bench()
    bounds = weakwrite.brackets([10e3, 20e3], [[False] * 8, [False] * 7 + [True]])
    assert bounds[0] == (20e3, None)
    assert bounds[7] == (10e3, 20e3)


def test_checked_brackets_refuse_a_flip_at_the_low_end():
    weakwrite = bench()
    with pytest.raises(weakwrite.BenchError, match="at code 0 a cell of 1 kohm flips"):
        weakwrite.checked([(None, 1e3)] + [(1e3, 2e3)] * 7)


def test_checked_brackets_refuse_a_stronger_cell_flipping_first():
    weakwrite = bench()
    bounds = weakwrite.brackets([20e3, 30e3], [[False] * 3 + [True] * 5, [False] * 4 + [True] * 4])
    with pytest.raises(weakwrite.BenchError, match="at code 3 a cell of 30.00 kohm holds while one of 20.00"):
        weakwrite.checked(bounds)


def test_next_points_split_the_widest_open_brackets():
    weakwrite = bench()
    bounds = [(40e3, 90e3), (40e3, 90e3), (30e3, 40e3), (20e3, 20.2e3), (10e3, None)] + [(5e3, 20e3)] * 3
    assert weakwrite.next_points(bounds, count=2) == pytest.approx([10e3, 60e3])
    assert weakwrite.next_points(bounds, count=5) == pytest.approx([10e3, 60e3, math.sqrt(1.2e9)])
    assert weakwrite.next_points([(20e3, 20.2e3)] * 8) == []


class Pool:
    def map(self, function, items):
        return [function(item) for item in items]


def fake_staircase(monkeypatch, weakwrite, edges):
    """Replace the staircase run by cells that flip above each code's edge, and list the calls."""
    calls = []

    def staircase(corner, name, weak):
        calls.append(weak)
        return {"open_flips": [weak > edge for edge in edges]}

    monkeypatch.setattr(weakwrite, "staircase", staircase)
    return calls


def test_reach_bisects_each_code_to_its_flip(monkeypatch):
    weakwrite = bench()
    edges = [60e3, 50e3, 41e3, 35e3, 30e3, 27e3, 25e3, 600e3]
    calls = fake_staircase(monkeypatch, weakwrite, edges)
    found = weakwrite.reach(Corner(), Pool())
    assert found[7] is None
    for value, edge in zip(found[:7], edges):
        assert value == pytest.approx(edge, rel=weakwrite.REACH_RATIO - 1)
    assert len(calls) <= weakwrite.REACH_RUNS


def test_reach_stops_when_a_run_contradicts_another(monkeypatch):
    weakwrite = bench()

    def staircase(corner, name, weak):
        return {"open_flips": [weak > 40e3 or 5e3 < weak < 10e3] * 8}

    monkeypatch.setattr(weakwrite, "staircase", staircase)
    with pytest.raises(weakwrite.BenchError, match="holds while one of"):
        weakwrite.reach(Corner(), Pool())


# CODE SEARCH

def staircase_run(good_flips, open_flips):
    return {"good_flips": good_flips, "open_flips": open_flips,
            "levels": [0.65 - 0.01 * code for code in range(8)],
            "wlevs": [1.12 + 0.02 * code for code in range(8)]}


def test_search_reports_reach_levels_and_window(monkeypatch):
    weakwrite = bench()
    first = staircase_run([False] * 8, [True] * 8)
    ohms = [62e3, 54e3, 44e3, 40e3, 35e3, 33e3, 30e3, 28e3]
    monkeypatch.setattr(weakwrite, "reach", lambda corner, pool: ohms)
    monkeypatch.setattr(weakwrite, "staircase", lambda corner, name: first)
    monkeypatch.setattr(weakwrite, "level_edges", lambda corner, runs, working: (0.517, 1.057))
    monkeypatch.setattr(weakwrite.spice, "at_temperature", at_temperature)
    result = weakwrite.search_wwc(Corner())
    assert result["reach_kohm"] == pytest.approx([62, 54, 44, 40, 35, 33, 30, 28])
    assert sorted(result["reach_by_temp_kohm"]) == [-20, 27, 85]
    assert result["levels_mv"][0] == pytest.approx(650.0)
    assert result["levels_mv"][7] == pytest.approx(580.0)
    assert result["window_mv"] == pytest.approx(540.0)
    assert result["working"] == list(range(8))


def test_search_takes_the_widest_reach_over_temperature(monkeypatch):
    weakwrite = bench()
    by_temp = {27.0: [62e3] * 8, -20.0: [70e3] + [50e3] * 7, 85.0: [None] + [55e3] * 7}
    monkeypatch.setattr(weakwrite, "reach", lambda corner, pool: by_temp[corner.temp])
    monkeypatch.setattr(weakwrite, "staircase", lambda corner, name: staircase_run([False] * 8, [True] * 8))
    monkeypatch.setattr(weakwrite, "level_edges", lambda corner, runs, working: (0.517, 1.057))
    monkeypatch.setattr(weakwrite.spice, "at_temperature", at_temperature)
    result = weakwrite.search_wwc(Corner())
    assert result["reach_kohm"] == [None] + [pytest.approx(62)] * 7
    assert result["reach_by_temp_kohm"][-20.0][0] == pytest.approx(70)


def test_search_fails_when_no_code_works(monkeypatch):
    weakwrite = bench()
    monkeypatch.setattr(weakwrite.spice, "at_temperature", at_temperature)
    monkeypatch.setattr(weakwrite, "reach", lambda corner, pool: [1e3] * 8)
    monkeypatch.setattr(weakwrite, "staircase", lambda corner, name: staircase_run([True] * 8, [True] * 8))
    with pytest.raises(weakwrite.BenchError, match="no weak-write code works"):
        weakwrite.search_wwc(Corner())


def test_search_fails_on_a_gap_in_the_working_codes(monkeypatch):
    weakwrite = bench()
    good = [code == 3 for code in range(8)]
    monkeypatch.setattr(weakwrite.spice, "at_temperature", at_temperature)
    monkeypatch.setattr(weakwrite, "reach", lambda corner, pool: [1e3] * 8)
    monkeypatch.setattr(weakwrite, "staircase", lambda corner, name: staircase_run(good, [True] * 8))
    with pytest.raises(weakwrite.BenchError, match="not contiguous"):
        weakwrite.search_wwc(Corner())


def test_reach_reads_the_brackets_once_a_round(monkeypatch):
    weakwrite = bench()
    rounds, reads = [], []

    class CountingPool(Pool):
        def map(self, function, items):
            rounds.append(len(items))
            return super().map(function, items)

    def brackets(resistances, flips):
        reads.append(len(resistances))
        return original(resistances, flips)

    original = weakwrite.brackets
    monkeypatch.setattr(weakwrite, "brackets", brackets)
    monkeypatch.setattr(weakwrite, "staircase",
                        lambda corner, name, weak: {"open_flips": [weak > 30e3 - 2e3 * code for code in range(8)]})
    weakwrite.reach(Corner(), CountingPool())
    assert len(reads) == len(rounds) > 1
    assert reads[-1] == sum(rounds)


def test_reach_resolves_codes_spread_over_every_first_bracket(monkeypatch):
    weakwrite = bench()
    first = numpy.geomspace(weakwrite.REACH_LOW, weakwrite.REACH_HIGH, weakwrite.REACH_FIRST)

    def inside(low, high, fraction):
        return math.exp(math.log(low) + fraction * math.log(high / low))

    # One code in each first bracket and two more beside two of them, so that no bisection is shared
    edges = [inside(low, high, 0.37) for low, high in zip(first, first[1:])]
    edges += [inside(first[2], first[3], 0.8), inside(first[4], first[5], 0.8)]
    edges.sort(reverse=True)
    calls = fake_staircase(monkeypatch, weakwrite, edges)
    found = weakwrite.reach(Corner(), Pool())
    for value, edge in zip(found, edges):
        assert value == pytest.approx(edge, rel=weakwrite.REACH_RATIO - 1)
    # 7 first points, the 6 first brackets, then 8 brackets at each of 5 further steps
    assert len(calls) == 7 + 6 + 8 * 5 <= weakwrite.REACH_RUNS
