import numpy as np
import pytest

from keirow.macro import (EDGE, FIRST_EDGE, INPUT_DELAY, PERIOD, Cycle, Stimulus, checkerboard, clock_source,
                          input_levels, pwl, te_levels)
from keirow.spice import (Corner, SimulationError, at_temperature, codes, load_bench, store_code,
                          temperature_ends, values)


def pattern_cycles():
    return load_bench("pattern").cycles()


# PATTERN

def test_pattern_has_34_cycles_and_32_reads():
    cycles = pattern_cycles()
    assert len(cycles) == 34
    assert sum(cycle.read is not None for cycle in cycles) == 32
    assert cycles[0].read is None and cycles[-2].write is None


def test_pattern_ends_with_a_held_word():
    cycles = pattern_cycles()
    assert cycles[-1].read is None and cycles[-1].write is None
    assert cycles[-1].expected == cycles[-2].expected


def test_pattern_reads_back_the_previous_write():
    cycles = pattern_cycles()[:-1]
    for before, after in zip(cycles, cycles[1:]):
        assert after.read == before.write
        assert after.expected == before.data


def test_pattern_inverts_every_word():
    cycles = pattern_cycles()
    assert [cycle.data for cycle in cycles[:16]] == [checkerboard(word) for word in range(16)]
    assert [cycle.data for cycle in cycles[16:32]] == [checkerboard(word) ^ 0xFFFF for word in range(16)]
    assert checkerboard(0) == 0x5555 and checkerboard(1) == 0xAAAA


# INPUTS

def test_inputs_change_one_delay_after_the_previous_edge():
    stimulus = Stimulus([Cycle(write=3, data=1), Cycle(read=5)], saec=0)
    levels = input_levels(stimulus)
    assert levels["WE"] == [(0.0, 1), (FIRST_EDGE + INPUT_DELAY, 0)]
    assert levels["RE"] == [(0.0, 0), (FIRST_EDGE + INPUT_DELAY, 1)]
    assert [level for _, level in levels["RA0"]] == [0, 1]
    assert [level for _, level in levels["RA1"]] == [0, 0]
    assert [level for _, level in levels["WA1"]] == [1, 0]


def test_each_group_arrives_at_its_own_time():
    late, early = PERIOD - 0.3e-9, 0.2e-9
    stimulus = Stimulus([Cycle(read=1), Cycle(read=2, read_arrival=late), Cycle(write=3, write_arrival=early)],
                        saec=0)
    levels = input_levels(stimulus)
    assert [time for time, _ in levels["RA1"]] == pytest.approx([0.0, FIRST_EDGE + late,
                                                                 FIRST_EDGE + PERIOD + INPUT_DELAY])
    assert [time for time, _ in levels["WA0"]] == pytest.approx([0.0, FIRST_EDGE + INPUT_DELAY,
                                                                 FIRST_EDGE + PERIOD + early])


def test_inputs_follow_a_shorter_period():
    stimulus = Stimulus([Cycle(read=1), Cycle(read=2)], saec=0, period=5e-9)
    assert stimulus.edge(2) == pytest.approx(FIRST_EDGE + 10e-9)
    assert input_levels(stimulus)["RE"][1][0] == pytest.approx(FIRST_EDGE + INPUT_DELAY)


def test_inputs_refuse_values_out_of_order():
    stimulus = Stimulus([Cycle(read=1), Cycle(read=2, read_arrival=PERIOD - 0.1e-9), Cycle(read=3, read_arrival=-0.2e-9)],
                        saec=0)
    with pytest.raises(SimulationError, match="within one input edge"):
        input_levels(stimulus)


def test_te_follows_the_cycles_that_set_it():
    assert te_levels(Stimulus([Cycle(), Cycle()], saec=0, te=1)) is None
    stimulus = Stimulus([Cycle(), Cycle(te=1, te_arrival=5e-9), Cycle(), Cycle(te=0, te_arrival=-2e-9)], saec=0)
    levels = te_levels(stimulus)
    assert [level for _, level in levels] == [0, 1, 0]
    assert [time for time, _ in levels] == pytest.approx([0.0, FIRST_EDGE + 5e-9, FIRST_EDGE + 2 * PERIOD - 2e-9])


def test_pwl_ramps_over_one_edge():
    text = pwl([(0.0, 0), (2e-9, 1), (4e-9, 1), (6e-9, 0)], 1.8)
    numbers = [float(value) for value in text[4:-1].split()]
    expected = [0, 0, 2e-9, 0, 2e-9 + EDGE, 1.8, 6e-9, 1.8, 6e-9 + EDGE, 0]
    assert numbers == pytest.approx(expected, abs=1e-13)


def test_samples_fall_just_before_each_next_edge():
    stimulus = Stimulus([Cycle(), Cycle()], saec=0)
    assert stimulus.sample_times() == pytest.approx([FIRST_EDGE + PERIOD - 0.2e-9,
                                                     FIRST_EDGE + 2 * PERIOD - 0.2e-9])


# TRIM TABLE AND LOGS

def test_codes_are_read_per_corner(tmp_path):
    table = tmp_path / "codes.csv"
    store_code("ss", "saec", 5, path=table, margin_mv=80.0)
    store_code("tt", "wwc", 2, path=table, window_mv=300.0)
    assert codes("ss", "saec", path=table) == 5
    assert codes("tt", "wwc", path=table) == 2
    with pytest.raises(SimulationError, match="no wwc code for corner ss"):
        codes("ss", "wwc", path=table)
    with pytest.raises(SimulationError, match="no row for corner ff"):
        codes("ff", "saec", path=table)


def test_crossing_corners_take_their_sign_off_corner_codes(tmp_path):
    table = tmp_path / "codes.csv"
    store_code("ss", "saec", 5, path=table, margin_mv=80.0)
    store_code("ff", "saec", 1, path=table, margin_mv=90.0)
    assert codes("ss_1v95", "saec", path=table) == 5
    assert codes("ff_res_high", "saec", path=table) == 1
    with pytest.raises(SimulationError, match="no row for corner sf_cold"):
        codes("sf_cold", "saec", path=table)


def test_missing_trim_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="make trim"):
        codes("tt", "saec", path=tmp_path / "codes.csv")


def test_values_take_the_last_print():
    log = "margin_mv = 12.5\nother = 1\nmargin_mv = 40e-1\n"
    assert values(log, "margin_mv") == {"margin_mv": 4.0}
    with pytest.raises(SimulationError, match="access_ns was not printed"):
        values(log, "access_ns")


# TEMPERATURE ENDS

def corner_in(folder, header):
    (folder / "header.spice").write_text(header)
    environ = {"SIGNOFF_CORNER": "fs", "SIGNOFF_VDD": "1.95", "SIGNOFF_TEMP": "-20",
               "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
               "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    return Corner(environ)


def test_a_corner_moves_to_another_temperature_in_its_own_folder(tmp_path):
    corner = corner_in(tmp_path, ".param vdd=1.95\n.temp -20\n.option seed=1\n")
    hot = at_temperature(corner, 85)
    assert hot.temp == 85 and corner.temp == -20
    assert hot.folder == tmp_path / "temp_85"
    assert ".temp 85\n" in hot.header.read_text()
    assert ".temp -20" not in hot.header.read_text()
    assert ".temp -20" in corner.header.read_text()


def test_a_header_without_temperature_fails(tmp_path):
    corner = corner_in(tmp_path, ".param vdd=1.95\n")
    with pytest.raises(SimulationError, match="sets no .temp"):
        at_temperature(corner, 85)


def test_temperature_ends_come_from_the_access_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "access"\nat = {temp = [85, -20]}\n')
    assert temperature_ends(limits) == (-20, 85)
    limits.write_text('[[spec]]\nname = "access"\n')
    with pytest.raises(SimulationError, match="no temperatures"):
        temperature_ends(limits)


# CLOCK

def clock_points(text):
    numbers = [float(value) for value in text[4:-1].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_high_phase_sets_the_pulse_width():
    stimulus = Stimulus([Cycle(), Cycle()], saec=0, high=16e-9)
    assert stimulus.fall(1) == pytest.approx(FIRST_EDGE + PERIOD + 16e-9)
    words = clock_source(stimulus, 1.8)[6:-1].split()
    assert float(words[5]) == pytest.approx(16e-9 - EDGE)


def test_half_period_pulse_is_the_default():
    words = clock_source(Stimulus([Cycle()], saec=0), 1.8)[6:-1].split()
    assert float(words[5]) == pytest.approx(PERIOD / 2 - EDGE)


def test_stopped_clock_stays_low_through_the_stop():
    stimulus = Stimulus([Cycle(read=1), Cycle(read=2), Cycle()], saec=0, stop_after=0, stop_time=10e-6)
    assert stimulus.edge(1) == pytest.approx(FIRST_EDGE + PERIOD + 10e-6)
    assert stimulus.stop == pytest.approx(FIRST_EDGE + 3 * PERIOD + 10e-6)
    times, levels = zip(*clock_points(clock_source(stimulus, 1.8)))
    stop = [stimulus.fall(0) + EDGE, 1e-6, 5e-6, stimulus.edge(1) - EDGE]
    assert list(np.interp(stop, times, levels)) == [0.0] * 4
    high = [stimulus.edge(0) + 1e-9, stimulus.edge(1) + 1e-9, stimulus.edge(2) + 1e-9]
    assert list(np.interp(high, times, levels)) == pytest.approx([1.8] * 3)


def test_clock_refuses_a_phase_without_room_and_a_stop_outside_the_cycles():
    with pytest.raises(SimulationError, match="high phase"):
        clock_source(Stimulus([Cycle()], saec=0, high=PERIOD - 0.1e-9), 1.8)
    with pytest.raises(SimulationError, match="stops"):
        clock_source(Stimulus([Cycle()], saec=0, stop_after=3, stop_time=1e-6), 1.8)
