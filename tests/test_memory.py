import os
import threading
from pathlib import Path

import pytest

from keirow import memory

CASE = Path(__file__).parent / "cases" / "memory"


def test_devices_expand_subcircuits_and_join_continuations(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    assert memory.devices(CASE / "deck.sp") == 4 + 2 + 1


def test_footprint_grows_with_devices(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    assert memory.footprint_mb(CASE / "deck.sp") == pytest.approx(memory.BASE_MB + 7 * memory.MB_PER_DEVICE)


def test_capacity_leaves_the_reserve(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       4194304 kB\nMemAvailable:   1000 kB\n")
    assert memory.capacity_units(meminfo) == (4096 - memory.RESERVE_MB) // memory.UNIT_MB


def test_capacity_without_total_fails(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemFree: 10 kB\n")
    with pytest.raises(RuntimeError):
        memory.capacity_units(meminfo)


def test_second_reservation_waits_for_the_first(tmp_path, monkeypatch):
    monkeypatch.setattr(memory, "capacity_units", lambda: 4)
    monkeypatch.setattr(memory.tempfile, "gettempdir", lambda: str(tmp_path))
    order = []
    first_held = threading.Event()
    release = threading.Event()

    def first():
        with memory.reserved(3 * memory.UNIT_MB):
            order.append("first in")
            first_held.set()
            release.wait(10)
            order.append("first out")

    def second():
        first_held.wait(10)
        with memory.reserved(2 * memory.UNIT_MB, poll=0.01):
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    first_held.wait(10)
    threads[1].join(0.3)
    assert order == ["first in"]
    release.set()
    for thread in threads:
        thread.join(10)
    assert order == ["first in", "first out", "second in"]


def test_oversized_request_takes_the_whole_machine(tmp_path, monkeypatch):
    monkeypatch.setattr(memory, "capacity_units", lambda: 2)
    monkeypatch.setattr(memory.tempfile, "gettempdir", lambda: str(tmp_path))
    with memory.reserved(100 * memory.UNIT_MB) as units:
        assert units == 2
    assert os.path.isdir(tmp_path / f"keirow-memory-{os.getuid()}")
