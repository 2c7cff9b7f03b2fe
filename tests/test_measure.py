from pathlib import Path

import numpy as np
import pytest

from keirow.measure import (MeasureError, MonostableError, UnresolvedError, access_time, butterfly_snm, peak_above,
                            chosen_code, crossing, holding_code, mean_current, read_table, resolve_time,
                            sampled_words, sense_margin, slower_resolution, weak_write_misses, write_margin,
                            wrong_bits, bitline_timing, least_passing, integral, window_integrals, shares_pct,
                            widest_reach, lowest_level, largest_excursion, level_at, lost_ones)

CASES = Path(__file__).parent / "cases"
VDD = 1.8


# TABLES

def test_table_columns_by_name():
    table = read_table(CASES / "table_good.txt")
    assert list(table) == ["v-sweep", "v(xc.qb)", "i(vq)"]
    assert table["v-sweep"] == pytest.approx([0.0, 0.9, 1.8])
    assert table["v(xc.qb)"] == pytest.approx([1.8, 0.9, 0.002])
    assert table["i(vq)"][1] == pytest.approx(-4.5e-5)


@pytest.mark.parametrize("name, message", [
    ("table_missing.txt", "no such table"),
    ("table_no_header.txt", "no header"),
    ("table_short_row.txt", "1 fields, header has 2"),
    ("table_garbled.txt", "unreadable number"),
    ("table_nan.txt", "non-finite"),
    ("table_header_only.txt", "no data rows"),
])
def test_table_refuses_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / name)


# BUTTERFLY

def steep(x, trip):
    return VDD / 2 * (1 - np.tanh(2000 * (x - trip)))


def linear(x, gain):
    return np.clip(VDD / 2 - gain * (x - VDD / 2), 0, VDD)


SWEEP = np.linspace(0, VDD, 3601)


def test_snm_of_ideal_inverters_is_half_supply():
    snm = butterfly_snm(SWEEP, steep(SWEEP, 0.9), SWEEP, steep(SWEEP, 0.9))
    assert snm == pytest.approx(0.9, abs=3e-3)


def test_snm_of_finite_gain_inverters():
    # A symmetric clipped linear inverter of gain G gives (VDD / 2) (1 - 1 / G).
    snm = butterfly_snm(SWEEP, linear(SWEEP, 4), SWEEP, linear(SWEEP, 4))
    assert snm == pytest.approx(0.675, abs=1e-3)


@pytest.mark.parametrize("trip_first, trip_second, expected", [
    (0.8, 0.6, 0.6),  # lower-right lobe is the smaller
    (1.1, 1.3, 0.5),  # upper-left lobe is the smaller
])
def test_snm_takes_smaller_lobe(trip_first, trip_second, expected):
    snm = butterfly_snm(SWEEP, steep(SWEEP, trip_first), SWEEP, steep(SWEEP, trip_second))
    assert snm == pytest.approx(expected, abs=3e-3)


def test_snm_of_swapped_curves_is_the_same():
    first = butterfly_snm(SWEEP, steep(SWEEP, 0.8), SWEEP, steep(SWEEP, 0.6))
    second = butterfly_snm(SWEEP, steep(SWEEP, 0.6), SWEEP, steep(SWEEP, 0.8))
    assert first == pytest.approx(second, abs=1e-4)


def test_snm_refuses_gain_below_one():
    with pytest.raises(MonostableError, match="monostable"):
        butterfly_snm(SWEEP, linear(SWEEP, 0.5), SWEEP, linear(SWEEP, 0.5))


def test_snm_refuses_node_stuck_low():
    stuck = 0.1 - 0.01 * SWEEP
    with pytest.raises(MonostableError, match="cross once"):
        butterfly_snm(SWEEP, steep(SWEEP, 0.9), SWEEP, stuck)


def test_snm_refuses_bad_curves():
    curve = steep(SWEEP, 0.9)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        butterfly_snm(SWEEP[::-1], curve, SWEEP, curve)
    with pytest.raises(MeasureError, match="3601 points but"):
        butterfly_snm(SWEEP, curve[:-1], SWEEP, curve)
    with pytest.raises(MeasureError, match="non-finite"):
        butterfly_snm(SWEEP, np.where(SWEEP > 1.0, np.nan, curve), SWEEP, curve)
    with pytest.raises(MeasureError, match="0 points"):
        butterfly_snm([], [], SWEEP, curve)


# TIMING

TRIANGLE_T = np.array([0.0, 1e-9, 2e-9, 3e-9])
TRIANGLE_V = np.array([0.0, VDD, 0.0, VDD])


def test_crossing_interpolates_each_edge():
    assert crossing(TRIANGLE_T, TRIANGLE_V, 0.45, "rise") == pytest.approx(0.25e-9)
    assert crossing(TRIANGLE_T, TRIANGLE_V, 0.45, "fall") == pytest.approx(1.75e-9)
    assert crossing(TRIANGLE_T, TRIANGLE_V, 0.45, "rise", after=0.5e-9) == pytest.approx(2.25e-9)


def test_crossing_refuses_missing_edge():
    with pytest.raises(MeasureError, match="no fall crossing"):
        crossing(TRIANGLE_T, TRIANGLE_V, 0.9, "fall", after=2e-9)
    with pytest.raises(MeasureError, match="edge must be"):
        crossing(TRIANGLE_T, TRIANGLE_V, 0.9, "up")
    with pytest.raises(MeasureError, match="not sorted"):
        crossing(TRIANGLE_T[::-1], TRIANGLE_V, 0.9, "rise")
    with pytest.raises(MeasureError, match="0 points"):
        crossing([], [], 0.9, "rise")


T = np.linspace(0, 10e-9, 10001)


def ramp(start, rising):
    rise = np.clip((T - start) / 0.2e-9 + 0.5, 0, 1) * VDD
    return rise if rising else VDD - rise


# The clock rises through VDD/2 at 1 ns and again at 6 ns.
CLOCK = np.where(T < 5e-9, ramp(1e-9, True), ramp(6e-9, True))


def douts_with_last(last_time, last_rising, last_index):
    douts = [ramp(1.5e-9 + 0.01e-9 * bit, bit % 2 == 0) for bit in range(16)]
    douts[last_index] = ramp(last_time, last_rising)
    return douts


@pytest.mark.parametrize("last_rising, last_index", [(True, 0), (False, 0), (True, 15), (False, 15)])
def test_access_time_to_last_dout(last_rising, last_index):
    douts = douts_with_last(2.3e-9, last_rising, last_index)
    assert access_time(T, CLOCK, douts, VDD, after=0.0) == pytest.approx(1.3e-9, abs=2e-12)


def test_access_time_takes_first_edge_of_each_dout():
    douts = douts_with_last(2.3e-9, True, 4)
    douts[4] = np.minimum(douts[4], ramp(4.0e-9, False))
    assert access_time(T, CLOCK, douts, VDD, after=0.0) == pytest.approx(1.3e-9, abs=2e-12)


def test_access_time_counts_from_clock_after_start():
    douts = [ramp(7.2e-9, bit % 2 == 1) for bit in range(16)]
    assert access_time(T, CLOCK, douts, VDD, after=3e-9) == pytest.approx(1.2e-9, abs=2e-12)


def test_access_time_refuses_silent_dout():
    douts = douts_with_last(2.3e-9, True, 7)
    douts[7] = np.full_like(T, VDD)
    with pytest.raises(MeasureError, match="DOUT7 does not cross"):
        access_time(T, CLOCK, douts, VDD, after=0.0)


def test_access_time_ignores_dout_edge_before_clock():
    douts = douts_with_last(2.3e-9, True, 3)
    douts[3] = ramp(0.5e-9, True)
    with pytest.raises(MeasureError, match="DOUT3 does not cross"):
        access_time(T, CLOCK, douts, VDD, after=0.0)


def test_access_time_refuses_empty_douts():
    with pytest.raises(MeasureError, match="no DOUT"):
        access_time(T, CLOCK, [], VDD, after=0.0)


# LATCH RESOLUTION

# SE rises through VDD/2 at 1 ns, then the split grows from 10 mV with a 50 ps time constant
# and reaches 80% of VDD after 50 ps times ln(144), 248.5 ps.
SPLIT_TAU = 50e-12


def latch(reached=VDD):
    split = np.clip(0.01 * np.exp(np.clip(T - 1e-9, 0, None) / SPLIT_TAU), 0, reached)
    return np.full_like(T, VDD), VDD - split


def test_resolve_time_from_sense_enable():
    high, low = latch()
    expected = SPLIT_TAU * np.log(0.8 * VDD / 0.01)
    assert resolve_time(T, ramp(1e-9, True), high, low, VDD) == pytest.approx(expected, abs=2e-12)
    assert resolve_time(T, ramp(1e-9, True), high, low, VDD, fraction=0.4) == pytest.approx(
        SPLIT_TAU * np.log(0.4 * VDD / 0.01), abs=2e-12)


def test_resolve_time_refuses_wrong_way():
    high, low = latch()
    with pytest.raises(UnresolvedError, match="wrong way"):
        resolve_time(T, ramp(1e-9, True), low, high, VDD)


def test_resolve_time_refuses_short_split():
    high, low = latch(reached=0.5 * VDD)
    with pytest.raises(UnresolvedError, match="only 0.900 V"):
        resolve_time(T, ramp(1e-9, True), high, low, VDD)


def test_resolve_time_refuses_bad_input():
    high, low = latch()
    with pytest.raises(MeasureError, match="no rise crossing"):
        resolve_time(T, ramp(1e-9, False), high, low, VDD)
    with pytest.raises(MeasureError, match="non-finite"):
        resolve_time(T, ramp(1e-9, True), np.where(T > 2e-9, np.nan, high), low, VDD)
    with pytest.raises(MeasureError, match="points but"):
        resolve_time(T, ramp(1e-9, True), high[:-1], low, VDD)
    with pytest.raises(MeasureError, match="fraction"):
        resolve_time(T, ramp(1e-9, True), high, low, VDD, fraction=80)


@pytest.mark.parametrize("one, zero", [(0.2e-9, 0.3e-9), (0.3e-9, 0.2e-9)])
def test_slower_resolution_takes_the_larger(one, zero):
    assert slower_resolution(one, zero) == pytest.approx(0.3e-9)


def test_slower_resolution_refuses_garbled_time():
    with pytest.raises(MeasureError, match="not a number"):
        slower_resolution("n/a", 0.2e-9)
    with pytest.raises(MeasureError, match="not finite"):
        slower_resolution(float("inf"), 0.2e-9)


# WORDS

def word_waveforms(first, second):
    return [np.where(T < 5e-9, VDD * (first >> bit & 1), VDD * (second >> bit & 1)) for bit in range(16)]


def test_sampled_words_bit_order():
    douts = word_waveforms(0xA5C3, 0x0001)
    assert sampled_words(T, douts, VDD, [4e-9, 9e-9]) == [0xA5C3, 0x0001]


def test_sampled_words_refuses_unknown_bit():
    douts = word_waveforms(0xA5C3, 0x0001)
    douts[9] = np.full_like(T, 0.5 * VDD)
    with pytest.raises(MeasureError, match="DOUT9 is unknown"):
        sampled_words(T, douts, VDD, [4e-9])


def test_sampled_words_reads_unknown_bit_as_no_word_in_a_search():
    douts = word_waveforms(0xA5C3, 0x0001)
    douts[9] = np.full_like(T, 0.5 * VDD)
    douts[0] = np.full_like(T, VDD)
    assert sampled_words(T, douts, VDD, [4e-9, 9e-9], unknown=True) == [None, None]
    douts[9] = word_waveforms(0xA5C3, 0x0001)[9]
    assert sampled_words(T, douts, VDD, [4e-9, 9e-9], unknown=True) == [0xA5C3, 0x0001]


def test_sampled_words_refuses_bad_request():
    douts = word_waveforms(0xA5C3, 0x0001)
    with pytest.raises(MeasureError, match="outside"):
        sampled_words(T, douts, VDD, [11e-9])
    with pytest.raises(MeasureError, match="a word has 16"):
        sampled_words(T, douts[:15], VDD, [4e-9])
    with pytest.raises(MeasureError, match="0 points"):
        sampled_words(T, douts, VDD, [])


def test_wrong_bits_counts_every_bit():
    assert wrong_bits([0x0000, 0xFFFF, 0x1234], [0x0001, 0x7FFF, 0x1234]) == 2
    assert wrong_bits([0xFFFF], [0x0000]) == 16


def test_wrong_bits_refuses_bad_words():
    with pytest.raises(MeasureError, match="2 words read but 1 expected"):
        wrong_bits([0, 1], [0])
    with pytest.raises(MeasureError, match="no read words"):
        wrong_bits([], [])
    with pytest.raises(MeasureError, match="not a 16-bit word"):
        wrong_bits([0x10000], [0])
    with pytest.raises(MeasureError, match="not an integer"):
        wrong_bits([None], [0])


# CURRENT

def test_mean_current_of_ramp():
    t = np.array([0.0, 1e-9, 2e-9])
    i = np.array([0.0, -1e-6, -2e-6])
    assert mean_current(t, i, 0.5e-9, 1.5e-9) == pytest.approx(-1e-6)
    assert mean_current(t, i, 0.2e-9, 0.6e-9) == pytest.approx(-0.4e-6)


def test_mean_current_of_step():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    i = np.array([0.0, 0.0, 4e-6, 4e-6])
    assert mean_current(t, i, 0.0, 3e-9) == pytest.approx(2e-6)


def test_mean_current_refuses_bad_window():
    t = np.array([0.0, 1e-9, 2e-9])
    i = np.array([0.0, 1e-6, 2e-6])
    with pytest.raises(MeasureError, match="empty"):
        mean_current(t, i, 1.5e-9, 0.5e-9)
    with pytest.raises(MeasureError, match="outside"):
        mean_current(t, i, 0.5e-9, 3e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        mean_current(t, [0.0, np.nan, 1.0], 0.5e-9, 1.5e-9)


# READ MARGIN

@pytest.mark.parametrize("diff_one, diff_zero, trip, expected", [
    (0.090, 0.120, 0.010, 0.080),
    (0.120, 0.090, 0.010, 0.100),
    (0.090, 0.120, -0.010, 0.100),
    (0.120, 0.090, -0.010, 0.080),
    (0.090, 0.095, -0.010, 0.100),  # the folded minimum would give 0.085
])
def test_sense_margin_worse_polarity(diff_one, diff_zero, trip, expected):
    assert sense_margin(diff_one, diff_zero, trip) == pytest.approx(expected)


def test_sense_margin_refuses_nan():
    with pytest.raises(MeasureError, match="trip is not finite"):
        sense_margin(0.09, 0.09, float("nan"))
    with pytest.raises(MeasureError, match="diff_one is not a number"):
        sense_margin(None, 0.09, 0.0)


def test_sense_margin_does_not_fold_offset():
    draws = np.random.default_rng(7).normal(size=100000)
    trips = 0.020 * (draws - draws.mean()) / draws.std(ddof=1)
    margins = np.array([sense_margin(0.090, 0.090, trip) for trip in trips])
    folded = 0.090 - np.abs(trips)

    assert margins.mean() - 3 * margins.std(ddof=1) == pytest.approx(0.030, abs=1e-9)
    assert folded.mean() - 3 * folded.std(ddof=1) == pytest.approx(0.0379, abs=3e-4)


# WEAK-WRITE SCREEN

@pytest.mark.parametrize("good_flipped, open_flipped, expected", [
    (False, True, 0),
    (True, True, 1),
    (False, False, 1),
    (True, False, 2),
])
def test_weak_write_misses(good_flipped, open_flipped, expected):
    assert weak_write_misses(good_flipped, open_flipped) == expected


def test_weak_write_misses_refuses_non_bool():
    with pytest.raises(MeasureError, match="open_flipped must be a bool"):
        weak_write_misses(False, None)


# WRITE MARGIN

def written_cell(flips, pulses, step=1e-12, stop=40e-9):
    """Wordline pulses and a cell whose Q swings to each write's data at its flip time."""
    t = np.arange(0, stop, step)
    wwl = np.zeros_like(t)
    for start, end in pulses:
        wwl[(t >= start) & (t < end)] = VDD
    q = np.full_like(t, VDD)
    for moment, value in flips:
        q[t >= moment] = VDD if value else 0.0
    return t, wwl, q, VDD - q


def test_write_margin_is_pulse_end_less_flip():
    t, wwl, q, qb = written_cell([(12.3e-9, 0)], [(12e-9, 16e-9)])
    assert write_margin(t, wwl, q, qb, VDD, [(10e-9, 0)]) == pytest.approx(3.7e-9, abs=5e-12)


@pytest.mark.parametrize("first, second, expected", [
    (11.2e-9, 31.5e-9, 2.5e-9),
    (12.5e-9, 30.5e-9, 1.5e-9),
])
def test_write_margin_takes_the_later_flip(first, second, expected):
    t, wwl, q, qb = written_cell([(first, 0), (second, 1)], [(11e-9, 14e-9), (30e-9, 34e-9)])
    margin = write_margin(t, wwl, q, qb, VDD, [(10e-9, 0), (29e-9, 1)])
    assert margin == pytest.approx(expected, abs=5e-12)


def test_write_margin_is_negative_when_the_cell_flips_late():
    t, wwl, q, qb = written_cell([(15e-9, 0)], [(12e-9, 14e-9)])
    assert write_margin(t, wwl, q, qb, VDD, [(10e-9, 0)]) == pytest.approx(-1e-9, abs=5e-12)


def test_write_margin_refuses_a_cell_that_never_flips():
    t, wwl, q, qb = written_cell([], [(12e-9, 16e-9)])
    with pytest.raises(MeasureError, match="already holds 1"):
        write_margin(t, wwl, q, qb, VDD, [(10e-9, 1)])
    with pytest.raises(MeasureError, match="does not flip"):
        write_margin(t, wwl, q, qb, VDD, [(10e-9, 0)])


def test_write_margin_refuses_bad_input():
    t, wwl, q, qb = written_cell([(12.3e-9, 0)], [(12e-9, 16e-9)])
    with pytest.raises(MeasureError, match="no rise crossing"):
        write_margin(t, wwl, q, qb, VDD, [(20e-9, 0)])
    with pytest.raises(MeasureError, match="no writes"):
        write_margin(t, wwl, q, qb, VDD, [])
    with pytest.raises(MeasureError, match="0 or 1"):
        write_margin(t, wwl, q, qb, VDD, [(10e-9, 2)])
    with pytest.raises(MeasureError, match="points"):
        write_margin(t, wwl, q[:-1], qb, VDD, [(10e-9, 0)])


# WEAK-WRITE CODES

def test_holding_code_is_the_last_code_before_the_flip():
    assert holding_code(range(8), [False] * 5 + [True] * 3) == 4
    assert holding_code(range(8), [False] * 8) == 7
    assert holding_code(range(8), [True] * 8) == -1
    assert holding_code([4, 5, 6, 7], [False, True, True, True]) == 4


def test_holding_code_refuses_bad_staircase():
    with pytest.raises(MeasureError, match="flips back"):
        holding_code(range(4), [False, True, False, True])
    with pytest.raises(MeasureError, match="do not rise"):
        holding_code([0, 2, 1], [False, False, True])
    with pytest.raises(MeasureError, match="3 codes for 2"):
        holding_code(range(3), [False, True])
    with pytest.raises(MeasureError, match="must be a bool"):
        holding_code(range(2), [0, 1])


REACH = [62.0, 54.0, 44.0, 40.0, 35.0, 33.0, 30.0, 28.0]


def test_chosen_code_leaves_a_step_below_the_weakest_sample():
    assert chosen_code(REACH, [7, 7, 5, 7], [0, 0, 0, 0]) == 4
    assert chosen_code(REACH, [5, 7, 7, 7], [0, 0, 0, 0]) == 4
    assert chosen_code(REACH, [7] * 30, [0] * 30) == 6


def test_chosen_code_keeps_every_open_cell_flipping():
    assert chosen_code(REACH, [7, 7], [3, 0]) == 6
    with pytest.raises(MeasureError, match="no code has a step to spare"):
        chosen_code(REACH, [4, 7], [0, 5])


def test_chosen_code_follows_the_reach_rather_than_the_code():
    reach = [20.0, 25.0, 30.0, 35.0, 40.0, 45.0, 50.0, 55.0]
    assert chosen_code(reach, [7, 6], [0, 0]) == 0


def test_widest_reach_takes_the_weaker_screen_at_each_code():
    cold = [120.0, 100.0, 80.0, 60.0, 50.0, 40.0, 30.0, 20.0]
    hot = [None, 140.0, 70.0, 65.0, 45.0, 42.0, 31.0, 19.5]
    assert widest_reach([cold, hot]) == [None, 140.0, 80.0, 65.0, 50.0, 42.0, 31.0, 20.0]
    assert widest_reach([cold]) == cold


def test_widest_reach_refuses_bad_input():
    with pytest.raises(MeasureError, match="no reach"):
        widest_reach([])
    with pytest.raises(MeasureError, match="codes"):
        widest_reach([[1.0] * 8, [1.0] * 7])
    with pytest.raises(MeasureError, match="not positive"):
        widest_reach([[1.0] * 8, [1.0] * 7 + [0.0]])
    with pytest.raises(MeasureError, match="not a number"):
        widest_reach([[1.0] * 7 + ["x"]])


def test_chosen_code_refuses_bad_input():
    with pytest.raises(MeasureError, match="no code has a step to spare"):
        chosen_code(REACH, [0, 7], [0, 0])
    with pytest.raises(MeasureError, match="outside -1 to 7"):
        chosen_code(REACH, [8], [0])
    with pytest.raises(MeasureError, match="not an integer"):
        chosen_code(REACH, [6.5], [0])
    with pytest.raises(MeasureError, match="no hold codes"):
        chosen_code(REACH, [], [])
    with pytest.raises(MeasureError, match="2 hold codes for 1"):
        chosen_code(REACH, [7, 7], [0])
    with pytest.raises(MeasureError, match="not finite"):
        chosen_code(REACH[:7] + [float("nan")], [7], [0])
    with pytest.raises(MeasureError, match="not positive"):
        chosen_code(REACH[:7] + [0.0], [7], [0])
    with pytest.raises(MeasureError, match="not a number"):
        chosen_code(REACH[:7] + ["far"], [7], [0])


def test_chosen_code_skips_codes_without_reach():
    assert chosen_code([None, None, 44.0, 40.0], [3, 3], [2, 2]) == 2
    with pytest.raises(MeasureError, match="no code has a step to spare"):
        chosen_code([None, None, 44.0, 40.0], [2, 3], [0, 0])


# WRITE BITLINES

def write_pair(lows, pulses):
    """Wordline pulses and a write pair whose WBL (0) or WBLB (1) is low over each given span."""
    t, wwl, _, _ = written_cell([], pulses)
    wbl = np.full_like(t, VDD)
    wblb = np.full_like(t, VDD)
    for start, end, value in lows:
        (wblb if value else wbl)[(t >= start) & (t < end)] = 0.0
    return t, wwl, wbl, wblb


def test_bitline_lead_and_release_around_the_wordline():
    t, wwl, wbl, wblb = write_pair([(10.1e-9, 16.8e-9, 0)], [(10.4e-9, 16e-9)])
    lead, release = bitline_timing(t, wwl, wbl, wblb, VDD, [(10e-9, 0)])
    assert lead == pytest.approx(0.3e-9, abs=5e-12)
    assert release == pytest.approx(0.8e-9, abs=5e-12)


def test_bitline_timing_takes_the_worse_write_of_each():
    t, wwl, wbl, wblb = write_pair([(10.1e-9, 16.8e-9, 0), (29.8e-9, 34.2e-9, 1)],
                                   [(10.4e-9, 16e-9), (30e-9, 34e-9)])
    lead, release = bitline_timing(t, wwl, wbl, wblb, VDD, [(10e-9, 0), (29e-9, 1)])
    assert lead == pytest.approx(0.2e-9, abs=5e-12)
    assert release == pytest.approx(0.2e-9, abs=5e-12)


def test_early_release_is_negative():
    t, wwl, wbl, wblb = write_pair([(10.1e-9, 15.5e-9, 1)], [(10.4e-9, 16e-9)])
    lead, release = bitline_timing(t, wwl, wbl, wblb, VDD, [(10e-9, 1)])
    assert release == pytest.approx(-0.5e-9, abs=5e-12)


def test_bitline_timing_refuses_a_bitline_that_falls_late_or_never():
    t, wwl, wbl, wblb = write_pair([(17e-9, 18e-9, 0)], [(10.4e-9, 16e-9)])
    with pytest.raises(MeasureError, match="falls after its wordline"):
        bitline_timing(t, wwl, wbl, wblb, VDD, [(10e-9, 0)])
    with pytest.raises(MeasureError, match="no fall crossing"):
        bitline_timing(t, wwl, wbl, wblb, VDD, [(10e-9, 1)])
    with pytest.raises(MeasureError, match="no writes"):
        bitline_timing(t, wwl, wbl, wblb, VDD, [])


# TIMING SEARCHES

def test_least_passing_stops_at_first_failure_from_the_loose_end():
    assert least_passing({1.5: True, 0.5: True, 0.2: True, 0.1: False, 0.0: True}) == 0.2
    assert least_passing({0.0: True, 0.1: False, 0.2: True, 0.5: True, 1.5: True}) == 0.2


def test_least_passing_of_all_passing_is_the_tightest():
    assert least_passing({-0.2: True, 0.3: True, -0.1: True}) == -0.2


def test_least_passing_is_none_when_the_loosest_fails():
    assert least_passing({20.0: False, 10.0: True}) is None


def test_least_passing_refuses_garbled_results():
    with pytest.raises(MeasureError, match="no timing"):
        least_passing({})
    with pytest.raises(MeasureError, match="not a pass or a fail"):
        least_passing({1.0: "pass"})


# ENERGY

def test_integral_of_split_supplies():
    table = read_table(CASES / "energy_split.txt")
    assert integral(table["time"], table["first"], 0.0, 4e-9) == pytest.approx(4e-12)
    assert integral(table["time"], table["second"], 0.0, 4e-9) == pytest.approx(4e-12)
    assert integral(table["time"], table["whole"], 0.5e-9, 1.5e-9) == pytest.approx(1.5e-12)


def test_integral_per_cycle():
    table = read_table(CASES / "energy_split.txt")
    cycles = window_integrals(table["time"], table["second"], [0.0, 2e-9, 4e-9])
    assert cycles == pytest.approx([1e-12, 3e-12])


def test_integral_refuses_window_outside_waveform():
    table = read_table(CASES / "energy_split.txt")
    with pytest.raises(MeasureError, match="outside"):
        integral(table["time"], table["whole"], 0.0, 5e-9)
    with pytest.raises(MeasureError, match="do not rise"):
        window_integrals(table["time"], table["whole"], [0.0, 2e-9, 2e-9])


def test_shares_of_split_supplies():
    table = read_table(CASES / "energy_split.txt")
    parts = {name: integral(table["time"], table[name], 0.0, 4e-9) for name in ("first", "second")}
    whole = integral(table["time"], table["whole"], 0.0, 4e-9)
    shares, error = shares_pct(parts, whole, 0.5)
    assert shares == pytest.approx({"first": 50.0, "second": 50.0})
    assert error == pytest.approx(0.0, abs=1e-9)


def test_shares_refuse_a_missing_supply_path():
    table = read_table(CASES / "energy_split_leak.txt")
    parts = {name: integral(table["time"], table[name], 0.0, 4e-9) for name in ("first", "second")}
    whole = integral(table["time"], table["whole"], 0.0, 4e-9)
    with pytest.raises(MeasureError, match="-1.96% of the whole"):
        shares_pct(parts, whole, 0.5)
    assert shares_pct(parts, whole, 2.5)[1] == pytest.approx(-1.96, abs=0.01)


def test_shares_refuse_no_whole():
    with pytest.raises(MeasureError, match="whole must be positive"):
        shares_pct({"first": 1e-12}, 0.0, 0.5)
    with pytest.raises(MeasureError, match="no parts"):
        shares_pct({}, 1e-12, 0.5)


# PEAK ABOVE A LEVEL

def test_peak_above_takes_the_window_only():
    t = np.linspace(0.0, 4e-9, 401)
    v = 1.8 + 0.25 * np.exp(-((t - 2e-9) / 0.1e-9) ** 2)
    v[t < 0.5e-9] = 2.6
    assert peak_above(t, v, 1.8, 1e-9, 4e-9) == pytest.approx(0.25, abs=1e-3)
    assert peak_above(t, v, 1.8, 0.0, 4e-9) == pytest.approx(0.8, abs=1e-3)


def test_peak_above_is_negative_below_the_level():
    t = np.linspace(0.0, 1e-9, 11)
    assert peak_above(t, np.full(11, 1.7), 1.8, 0.0, 1e-9) == pytest.approx(-0.1)


def test_peak_above_refuses_an_empty_window_and_a_garbled_trace():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError, match="no point"):
        peak_above(t, np.full(11, 1.8), 1.8, 2e-9, 3e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        peak_above(t, np.r_[np.full(10, 1.8), np.nan], 1.8, 0.0, 1e-9)


# HELD LEVELS

def test_lowest_level_takes_the_window_only():
    t = np.linspace(0.0, 4e-9, 401)
    v = 1.95 - 0.3 * np.exp(-((t - 2e-9) / 0.1e-9) ** 2)
    v[t < 0.5e-9] = 0.0
    assert lowest_level(t, v, 1e-9, 4e-9) == pytest.approx(1.65, abs=1e-3)
    assert lowest_level(t, v, 0.0, 4e-9) == pytest.approx(0.0)


def test_level_at_interpolates_between_points():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([1.95, 0.6, 0.0])
    assert level_at(t, v, 0.5e-9) == pytest.approx(1.275)
    assert level_at(t, v, 2e-9) == pytest.approx(0.0)


def test_level_at_refuses_a_moment_outside_the_run_and_a_garbled_trace():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError, match="outside"):
        level_at(t, np.full(11, 1.8), 2e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        level_at(t, np.r_[np.full(10, 1.8), np.nan], 0.5e-9)


def test_lost_ones_counts_nodes_below_half_the_supply():
    assert lost_ones([1.95, 0.02, 1.9, 0.97, 1.0], 1.95) == 2
    assert lost_ones([1.8, 1.79], 1.8) == 0
    # A factor of 2 on the supply moves the count
    assert lost_ones([1.0, 1.0], 1.8) == 0
    assert lost_ones([1.0, 1.0], 3.6) == 2


def test_lost_ones_refuses_an_empty_list_and_a_bad_supply():
    with pytest.raises(MeasureError, match="at least 1"):
        lost_ones([], 1.8)
    with pytest.raises(MeasureError, match="positive"):
        lost_ones([1.8], -1.8)
    with pytest.raises(MeasureError, match="non-finite"):
        lost_ones([1.8, float("nan")], 1.8)


def test_largest_excursion_counts_either_way():
    t = np.linspace(0.0, 4e-9, 401)
    dip = 1.95 - 0.12 * np.exp(-((t - 1e-9) / 0.1e-9) ** 2)
    bump = 0.05 * np.exp(-((t - 3e-9) / 0.1e-9) ** 2)
    assert largest_excursion(t, dip, 1.95, 0.0, 4e-9) == pytest.approx(0.12, abs=1e-3)
    assert largest_excursion(t, bump, 0.0, 0.0, 4e-9) == pytest.approx(0.05, abs=1e-3)
    assert largest_excursion(t, dip, 1.95, 2e-9, 4e-9) == pytest.approx(0.0, abs=1e-6)


def test_held_levels_refuse_an_empty_window_and_a_garbled_trace():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError, match="no point"):
        lowest_level(t, np.full(11, 1.8), 2e-9, 3e-9)
    with pytest.raises(MeasureError, match="empty"):
        largest_excursion(t, np.full(11, 1.8), 1.8, 1e-9, 0.5e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        largest_excursion(t, np.r_[np.full(10, 1.8), np.nan], 1.8, 0.0, 1e-9)
