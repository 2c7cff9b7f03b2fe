import importlib.util
from pathlib import Path

import pytest

from keirow.spice import SimulationError, load_bench

ROOT = Path(__file__).resolve().parent.parent


def script():
    spec = importlib.util.spec_from_file_location("hold_codes", ROOT / "scripts" / "hold_codes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sample(folder, corner, number, hold, opened=0, trip=True, lost=False):
    path = folder / f"{corner}_sample_{number}"
    path.mkdir()
    lines = [f"hold_code = {hold}", f"open_lost = {int(lost)}"] + ([] if lost else [f"open_first_code = {opened}"])
    lines += [f"level{code}_mv = {650 - 10 * code}" for code in range(8)]
    if trip:
        lines.append("open_trip_mv = 780.5")
    (path / "command.log").write_text("\n".join(lines) + "\n")


def test_samples_are_read_in_sample_order(tmp_path):
    for number, hold in ((10, 4), (2, 7), (1, 6)):
        sample(tmp_path, "fs", number, hold)
    corner, runs = script().samples(tmp_path)
    assert corner == "fs"
    assert [run["sample"] for run in runs] == [1, 2, 10]
    assert [run["hold_code"] for run in runs] == [6, 7, 4]
    assert runs[0]["level7_mv"] == pytest.approx(580)


def test_samples_refuse_a_missing_or_garbled_log(tmp_path):
    sample(tmp_path, "tt", 1, 7)
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(SimulationError, match="missing"):
        script().samples(tmp_path)
    (tmp_path / "tt_sample_2" / "command.log").write_text("hold_code = seven\n")
    with pytest.raises(SimulationError, match="hold_code was not printed"):
        script().samples(tmp_path)


def test_a_lost_open_cell_leaves_out_its_first_code(tmp_path):
    sample(tmp_path, "fs", 1, 6, opened=2)
    sample(tmp_path, "fs", 2, 5, trip=False, lost=True)
    _, runs = script().samples(tmp_path)
    assert runs[0]["open_first_code"] == 2
    assert runs[1]["open_lost"] == 1
    assert "open_first_code" not in runs[1]


def test_samples_refuse_an_open_cell_neither_lost_nor_held(tmp_path):
    sample(tmp_path, "fs", 1, 6)
    log = tmp_path / "fs_sample_1" / "command.log"
    log.write_text(log.read_text().replace("open_lost = 0", "open_lost = 2"))
    with pytest.raises(SimulationError, match="not 0 or 1"):
        script().samples(tmp_path)
    log.write_text(log.read_text().replace("open_lost = 2\n", ""))
    with pytest.raises(SimulationError, match="open_lost was not printed"):
        script().samples(tmp_path)


def test_named_corners_are_read_from_one_folder(tmp_path):
    sample(tmp_path, "sf", 1, 5)
    sample(tmp_path, "sf_cold", 1, 3)
    sample(tmp_path, "sf_cold_1v95", 2, 4)
    corner, found = script().over_range([tmp_path], ["sf", "sf_cold"])
    assert corner == "sf"
    assert {name: [run["hold_code"] for run in runs] for name, runs in found.items()} == {"sf": [5], "sf_cold": [3]}
    with pytest.raises(SimulationError, match="no sample runs of sf_hot"):
        script().over_range([tmp_path], ["sf_hot"])
    with pytest.raises(SimulationError, match="need one folder"):
        script().over_range([tmp_path, tmp_path], ["sf"])


def test_samples_refuse_an_empty_folder_or_mixed_corners(tmp_path):
    with pytest.raises(SimulationError, match="no sample runs"):
        script().samples(tmp_path)
    sample(tmp_path, "tt", 1, 7)
    sample(tmp_path, "fs", 2, 7)
    with pytest.raises(SimulationError, match="more than one corner"):
        script().samples(tmp_path)


# REACH FROM THE TRIM TABLE

def trim_bench():
    return load_bench("trim")


def search(reach):
    return {"levels_mv": [650 - 10 * code for code in range(8)], "reach_kohm": reach, "window_mv": 540.0}


def test_a_code_without_reach_clears_the_earlier_search(tmp_path):
    table = tmp_path / "codes.csv"
    trim = trim_bench()
    trim.store_reach("ss", search([480.0, 400.0, 450.1, 330.9, 231.8, 184.8, 145.0, 121.3]), path=table)
    trim.store_reach("ss", search([None] * 4 + [428.7, 341.8, 281.5, 247.3]), path=table)
    assert script().reach_of("ss", table) == [None] * 4 + [428.7, 341.8, 281.5, 247.3]


def test_reach_keeps_each_corner_apart(tmp_path):
    table = tmp_path / "codes.csv"
    trim = trim_bench()
    trim.store_reach("tt", search([119.4, 101.5, 87.8, 79.7, 72.3, 67.8, 63.5, 60.5]), path=table)
    trim.store_reach("ff", search([42.4, 38.5, 34.9, 32.2, 29.7, 28.3, 26.9, 25.7]), path=table)
    assert script().reach_of("tt", table)[6] == pytest.approx(63.5)
    assert script().reach_of("ff", table)[0] == pytest.approx(42.4)
    with pytest.raises(SimulationError, match="no reach for corner sf"):
        script().reach_of("sf", table)


# RANGE OF ONE CORNER

def test_a_corner_is_judged_over_its_crossings(tmp_path):
    for name, holds in (("sf", (7, 6)), ("sf_cold", (2, 0)), ("sf_1v95", (7, 7))):
        folder = tmp_path / name
        folder.mkdir()
        for number, hold in enumerate(holds, 1):
            sample(folder, name, number, hold)
    corner, found = script().over_range([tmp_path / "sf", tmp_path / "sf_cold", tmp_path / "sf_1v95"])
    assert corner == "sf"
    assert list(found) == ["sf", "sf_cold", "sf_1v95"]
    assert min(int(run["hold_code"]) for runs in found.values() for run in runs) == 0


def test_a_range_refuses_two_corners_or_one_given_twice(tmp_path):
    for name in ("ss", "ss_1v95", "sf_cold"):
        (tmp_path / name).mkdir()
        sample(tmp_path / name, name, 1, 7)
    with pytest.raises(SimulationError, match="more than one corner"):
        script().over_range([tmp_path / "ss", tmp_path / "sf_cold"])
    with pytest.raises(SimulationError, match="given twice"):
        script().over_range([tmp_path / "ss_1v95", tmp_path / "ss_1v95"])
    assert script().over_range([tmp_path / "ss", tmp_path / "ss_1v95"])[0] == "ss"
