import numpy as np
import pytest

from keirow.measure import MeasureError, differential_at_rise, largest_change, largest_loss, least_differential
from keirow.spice import load_bench

VDD = 1.8
TIME = np.linspace(0, 2e-9, 201)

# SE rises through VDD/2 at 1.25 ns, when RBL stands at 1.75 V and RBLB at 1.55 V
SE = np.clip((TIME - 1.2e-9) / 0.1e-9, 0, 1) * VDD
RBL = VDD - 0.05 * TIME / 1.25e-9
RBLB = VDD - 0.25 * TIME / 1.25e-9


# DIFFERENTIAL AT SE

def test_differential_at_the_rise_of_se():
    value = differential_at_rise(TIME, SE, RBL, RBLB, VDD / 2, 0, 2e-9)
    assert value == pytest.approx(0.2, abs=1e-6)


def test_differential_of_swapped_sides_is_negative():
    value = differential_at_rise(TIME, SE, RBLB, RBL, VDD / 2, 0, 2e-9)
    assert value == pytest.approx(-0.2, abs=1e-6)


def test_differential_takes_the_rise_after_the_cycle_start():
    se = np.where(TIME < 0.5e-9, np.clip((TIME - 0.2e-9) / 0.1e-9, 0, 1), 0) * VDD + SE
    value = differential_at_rise(TIME, se, RBL, RBLB, VDD / 2, 0.6e-9, 2e-9)
    assert value == pytest.approx(0.2, abs=1e-6)


def test_differential_refuses_a_late_rise():
    with pytest.raises(MeasureError, match="after"):
        differential_at_rise(TIME, SE, RBL, RBLB, VDD / 2, 0, 1e-9)


def test_differential_refuses_se_that_never_rises():
    with pytest.raises(MeasureError, match="no rise crossing"):
        differential_at_rise(TIME, np.zeros_like(TIME), RBL, RBLB, VDD / 2, 0, 2e-9)


def test_differential_refuses_a_short_bitline():
    with pytest.raises(MeasureError, match="points"):
        differential_at_rise(TIME, SE, RBL[:-1], RBLB, VDD / 2, 0, 2e-9)


def test_differential_refuses_a_garbled_bitline():
    garbled = RBLB.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        differential_at_rise(TIME, SE, RBL, garbled, VDD / 2, 0, 2e-9)


# LEAST AND LARGEST CHANGE

@pytest.mark.parametrize("columns", [[0.212, 0.054, 0.296], [0.296, 0.054, 0.212]])
def test_least_differential_in_either_order(columns):
    assert least_differential(columns) == pytest.approx(0.054)


def test_least_differential_keeps_a_wrong_sign():
    assert least_differential([0.1, -0.19]) == pytest.approx(-0.19)


@pytest.mark.parametrize("columns", [[], [0.1, float("nan")], ["x", 0.1]])
def test_least_differential_refuses_bad_columns(columns):
    with pytest.raises(MeasureError):
        least_differential(columns)


@pytest.mark.parametrize("first, second", [([0.25, 0.22], [0.05, 0.20]), ([0.05, 0.20], [0.25, 0.22])])
def test_largest_change_in_either_order(first, second):
    assert largest_change(first, second) == pytest.approx(0.20)


def test_largest_change_of_equal_cases_is_zero():
    assert largest_change([0.1, 0.2], [0.1, 0.2]) == 0


@pytest.mark.parametrize("first, second", [([0.1, 0.2], [0.1]), ([], []), ([0.1, None], [0.1, 0.2])])
def test_largest_change_refuses_bad_columns(first, second):
    with pytest.raises(MeasureError):
        largest_change(first, second)


# READ-WRITE CYCLES

def test_written_data_change_at_every_read():
    cycles = load_bench("readwrite").cycles()
    assert [cycle.data for cycle in cycles] == [0x0000, 0xFFFF, 0x0000, 0xFFFF, 0x0000]
    assert all(cycle.write is not None and cycle.read is not None for cycle in cycles)


def test_each_case_writes_as_named():
    bench = load_bench("readwrite")
    for (name, word, data), cycle in zip(bench.READS, bench.cycles()):
        assert cycle.expected == word and cycle.read == bench.STORED[word]
        assert cycle.write not in bench.STORED.values()
        assert (data == word) == name.endswith("equal")
        assert (data != word) == (name.endswith("opposite") or name == "first_read")


def test_differential_sign_follows_the_stored_bit():
    # Column 0 holds the bench's synthetic bitlines and the other columns the same pair swapped
    bench = load_bench("readwrite")
    stimulus = bench.Stimulus(bench.cycles(), saec=0)
    time = TIME + stimulus.edge(0) - 1e-9
    table = {"time": time, bench.SE: SE}
    for bit in range(bench.BITS):
        rbl, rblb = bench.bitlines(bit)
        table[rbl], table[rblb] = (RBL, RBLB) if bit == 0 else (RBLB, RBL)
    ones = bench.differentials(table, stimulus, VDD, 0, 0x0001)
    zeros = bench.differentials(table, stimulus, VDD, 0, 0x0000)
    assert ones == pytest.approx([0.2] * 16, abs=1e-6)
    assert zeros == pytest.approx([-0.2] + [0.2] * 15, abs=1e-6)


# WHOLE RUN

# Least differential of each read in V, in the order of the bench's reads, with the first read wrong.
# Column b of read k takes k * k * b mV more, so the zeros' change is largest, 168 + 7 * 15 mV in
# column 15, where their least differentials differ by 168 mV.
LEAST = [-0.19, 0.25, 0.054, 0.044, 0.212]


def synthetic_run(bench, drop=None):
    stimulus = bench.Stimulus(bench.cycles(), saec=0)
    time = np.arange(0, stimulus.stop + 1e-12, 50e-12)
    index = np.clip(np.floor((time - stimulus.edge(0)) / bench.PERIOD), 0, len(LEAST) - 1).astype(int)
    phase = time - stimulus.edge(0) - index * bench.PERIOD
    table = {"time": time, bench.SE: np.where((phase >= 0.3e-9) & (phase < 10e-9), VDD, 0.0)}
    reads = np.array([0x0000] + [word for _, word, _ in bench.READS[1:]])[index]
    for bit in range(bench.BITS):
        table[f"v(dout{bit})"] = ((reads >> bit) & 1) * VDD
        high = np.full_like(time, VDD - 0.05)
        low = high - (np.array(LEAST)[index] + index * index * bit * 1e-3)
        ones = np.array([word == 0xFFFF for _, word, _ in bench.READS])[index]
        rbl, rblb = bench.bitlines(bit)
        table[rbl] = np.where(ones, high, low)
        table[rblb] = np.where(ones, low, high)
    if drop:
        del table[drop]
    return table, stimulus


def test_whole_run_figures():
    bench = load_bench("readwrite")
    table, stimulus = synthetic_run(bench)
    figures = bench.summary(bench.measured(table, stimulus, VDD))
    for (name, _, _), least in zip(bench.READS, LEAST):
        assert figures[f"{name}_least_mv"] == pytest.approx(least * 1e3, abs=1e-6)
    assert figures["largest_change_mv"] == pytest.approx(273, abs=1e-6)
    assert figures["first_read_wrong_bits"] == 16
    assert figures["wrong_bits"] == 0


@pytest.mark.parametrize("drop", ["v(xkeirow.se)", "v(xkeirow.rblb7)", "v(dout3)"])
def test_whole_run_refuses_a_missing_vector(drop):
    bench = load_bench("readwrite")
    table, stimulus = synthetic_run(bench, drop)
    with pytest.raises(bench.SimulationError, match="lacks"):
        bench.measured(table, stimulus, VDD)


# LOSS AFTER A WEAK WRITE

def test_largest_loss_is_the_largest_fall_from_the_reference():
    assert largest_loss([0.15, 0.16, 0.14], [0.10, 0.15, 0.16]) == pytest.approx(0.05)


def test_largest_loss_is_negative_where_every_column_gains():
    assert largest_loss([0.10, 0.12], [0.13, 0.14]) == pytest.approx(-0.02)


@pytest.mark.parametrize("reference, case", [([0.1, 0.2], [0.1]), ([0.1, float("nan")], [0.1, 0.2]), ([], [])])
def test_largest_loss_refuses_bad_columns(reference, case):
    with pytest.raises(MeasureError):
        largest_loss(reference, case)
