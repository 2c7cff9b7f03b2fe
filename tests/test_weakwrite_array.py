import numpy
import pytest

from keirow.macro import Stimulus, te_levels
from keirow.measure import MeasureError
from keirow.spice import SimulationError, load_bench

VDD = 1.95


def bench():
    return load_bench("weakwrite_array")


def stimulus(weakwrite_array):
    return Stimulus(weakwrite_array.cycles(), saec=0, wwc=6,
                    initial={word: weakwrite_array.ONES for word in range(16)})


# STIMULUS

def test_each_judged_word_takes_one_weak_write_of_zeros_after_te():
    weakwrite_array = bench()
    timeline = weakwrite_array.cycles()
    weak = timeline[weakwrite_array.FIRST_WEAK:]
    assert [cycle.write for cycle in weak] == list(range(0, 16, 2))
    assert all(cycle.data == weakwrite_array.ZEROS for cycle in weak)
    assert all(cycle.write is None for cycle in timeline[:weakwrite_array.FIRST_WEAK])


def test_te_is_high_from_the_start_30_ns_before_the_first_weak_write():
    weakwrite_array = bench()
    run = stimulus(weakwrite_array)
    assert te_levels(run) == [(0.0, 1)]
    assert run.edge(weakwrite_array.FIRST_WEAK) == pytest.approx(30e-9)


# JUDGING

def table(weakwrite_array, run, flipped=(), dips=None):
    """Every Q at VDD, the cells in flipped falling to 0 in their own cycle, and dips by cell index."""
    time = numpy.linspace(0.0, run.stop, 4001)
    names = weakwrite_array.probes(True)
    waves = {"time": time, weakwrite_array.LEVEL: numpy.full(time.size, 0.59)}
    for index, name in enumerate(names):
        start = run.edge(weakwrite_array.FIRST_WEAK + index // 16)
        q = numpy.full(time.size, VDD)
        if index in flipped:
            q[time > start + 11e-9] = 0.0
        if dips and index in dips:
            q = q - dips[index] * ((time > start + 11e-9) & (time < start + 12e-9))
        waves[name] = q
    return waves


def test_flipped_cells_are_counted():
    weakwrite_array = bench()
    run = stimulus(weakwrite_array)
    result = weakwrite_array.judged(table(weakwrite_array, run, flipped=(17, 127)), run, VDD, True)
    assert result["flips"] == 2
    assert result["cells"] == 128
    assert result["least_low"] == pytest.approx(0.0)
    assert result["level"] == pytest.approx(0.59)


def test_lowest_q_in_either_order():
    weakwrite_array = bench()
    run = stimulus(weakwrite_array)
    for first, second in ((3, 120), (120, 3)):
        result = weakwrite_array.judged(table(weakwrite_array, run, dips={first: 0.5, second: 0.9}), run, VDD, True)
        assert result["flips"] == 0
        assert result["least_low"] == pytest.approx(VDD - 0.9, abs=1e-6)


def test_lowest_q_is_taken_in_the_cells_own_cycle():
    weakwrite_array = bench()
    run = stimulus(weakwrite_array)
    waves = table(weakwrite_array, run, dips={40: 0.9, 41: 0.5})
    result = weakwrite_array.judged(waves, run, VDD, True)
    assert result["flips"] == 0
    assert result["least_low"] == pytest.approx(VDD - 0.9, abs=1e-6)
    assert result["lows"][41] == pytest.approx(VDD - 0.5, abs=1e-6)

    # A dip outside the cell's own cycle is not the weak write's
    early = waves[weakwrite_array.probes(True)[41]].copy()
    early[(waves["time"] > 12e-9) & (waves["time"] < 20e-9)] = 0.2
    waves[weakwrite_array.probes(True)[41]] = early
    assert weakwrite_array.judged(waves, run, VDD, True)["lows"][41] == pytest.approx(VDD - 0.5, abs=1e-6)


def spoil(waves, case, names):
    if case == "lost":
        waves[names[70]][waves["time"] > 5e-9] = 0.0
    elif case == "missing":
        del waves[names[100]]
    else:
        waves[names[5]][10] = numpy.nan


@pytest.mark.parametrize("case, message", [
    ("lost", "1 cells lost their 1 before"),
    ("missing", "lacks"),
    ("garbled", "non-finite"),
])
def test_a_bad_run_fails(case, message):
    weakwrite_array = bench()
    run = stimulus(weakwrite_array)
    waves = table(weakwrite_array, run)
    spoil(waves, case, weakwrite_array.probes(True))
    with pytest.raises((SimulationError, MeasureError), match=message):
        weakwrite_array.judged(waves, run, VDD, True)
