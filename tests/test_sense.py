from pathlib import Path

import pytest

from keirow.spice import SimulationError, load_bench

ROOT = Path(__file__).resolve().parent.parent


def bench():
    return load_bench("sense")


def connections():
    nets = {"CLK": "CLK", "RE": "RE", "WE": "WE", "DIN15": "DIN", "SE": "SE", "PCHB": "PCHB",
            "RWLEN": "RWLEN", "WWLEN": "WWLEN", "WEN": "WEN", "WIN": "WIN", "DQ15": "DQ", "VDD": "VDD",
            "VSS": "0"}
    return (ROOT / "cells" / "control.spice").read_text(), nets


# CONTROL OF THE BENCH

def test_unused_storage_elements_are_left_out():
    text, nets = connections()
    lines = bench().bench_control(text, nets)
    names = [line.split()[0] for line in lines if line[:1] == "X"]
    assert {"XFWE", "XFD15", "XLRE"} <= set(names)
    assert not {"XFD0", "XFD14", "XFWA3", "XLRA0"} & set(names)
    assert lines[-1].endswith(" sense_control")
    assert lines[-1].split()[1:4] == ["CLK", "RE", "WE"]


def test_clock_load_stands_for_the_pass_gates_left_out():
    text, nets = connections()
    lines = bench().bench_control(text, nets)
    loads = [line for line in lines if line.startswith("XLOAD")]
    assert len(loads) == 4
    # 19 flops and 4 latches, each pass gate 0.42 um wide
    assert all(" w=17.64 " in line for line in loads)


def test_open_port_without_net_fails():
    text, nets = connections()
    del nets["SE"]
    with pytest.raises(SimulationError):
        bench().bench_control(text, nets)


def test_netlist_without_control_fails():
    with pytest.raises(SimulationError):
        bench().bench_control(".subckt bitcell A\n.ends\n", {})
