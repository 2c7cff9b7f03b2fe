import re

import pytest

from keirow.spice import ROOT, SimulationError, load_bench

ENERGY = load_bench("energy")
TOP = (ROOT / "cells" / "keirow.spice").read_text()


def instances(text):
    return {statement.split()[0]: statement.split()
            for statement in re.split(r"\n(?!\+)", text) if statement[:1] == "X"}


def test_split_puts_every_block_on_its_own_supply():
    split = instances(ENERGY.split_supplies(TOP))
    for block, names in ENERGY.BLOCKS.items():
        for name in names:
            assert f"VDD_{block.upper()}" in split[name]
            assert "VDD" not in split[name]


def test_split_keeps_every_other_pin():
    before = instances(TOP)
    after = instances(ENERGY.split_supplies(TOP))
    assert set(before) == set(after)
    for name, words in before.items():
        assert [word for word in words if word != "VDD"] == [word for word in after[name] if not word.startswith("VDD_")]


def test_split_feeds_each_block_from_vdd_inside_the_macro():
    split = ENERGY.split_supplies(TOP)
    body = split[:split.index(".ends keirow")]
    for block in ENERGY.BLOCKS:
        assert f"VSUPPLY_{block.upper()} VDD VDD_{block.upper()} 0" in body
    assert split.splitlines()[0].startswith(".subckt keirow VDD VSS VGND")


def test_split_refuses_an_instance_of_no_block():
    with pytest.raises(SimulationError, match="XEXTRA of the top level belongs to no block"):
        ENERGY.split_supplies(TOP.replace(".ends keirow", "XEXTRA A VDD VSS readout\n.ends keirow"))


def test_split_refuses_a_block_left_out():
    with pytest.raises(SimulationError, match="the top level has no XREPLICA"):
        ENERGY.split_supplies(re.sub(r"^XREPLICA .*$", "", TOP, flags=re.M))


def test_split_refuses_a_second_supply_pin():
    with pytest.raises(SimulationError, match="XTAPS has 2 VDD pins"):
        ENERGY.split_supplies(TOP.replace("XTAPS TE", "XTAPS VDD"))


def test_operations_settle_then_repeat():
    operations = ENERGY.OPERATIONS
    assert set(operations) == {"read", "read_same", "write", "both", "clock"}
    assert all(len(cycles) == 4 for cycles in operations.values())
    assert all(cycle.read is None and cycle.write is None for cycle in operations["clock"])
    written = [ENERGY.INITIAL[ENERGY.WRITTEN]] + [cycle.data for cycle in operations["write"]]
    assert all(after == before ^ 0xFFFF for before, after in zip(written, written[1:]))


def test_reads_toggle_every_dout_or_none():
    reads = [cycle.expected for cycle in ENERGY.OPERATIONS["read"]]
    assert all(after == before ^ 0xFFFF for before, after in zip(reads, reads[1:]))
    same = [cycle.expected for cycle in ENERGY.OPERATIONS["read_same"]]
    assert len(set(same)) == 1
