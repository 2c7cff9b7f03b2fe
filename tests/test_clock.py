import pytest

from keirow.macro import Stimulus, te_levels
from keirow.spice import load_bench


# A READ AFTER A WEAK WRITE

def test_each_read_follows_its_weak_write_or_one_idle_cycle():
    bench = load_bench("weak_then_read")
    cycles, reads = bench.cycles()
    for name, word, after_weak in bench.CASES:
        index = reads[name]
        read = cycles[index]
        assert read.read == bench.READ[word] and read.expected == word and read.write is None
        write = cycles[index - 1] if after_weak else cycles[index - 2]
        assert write.write == bench.WEAK[word] and write.data == word
        if not after_weak:
            assert cycles[index - 1].read is None and cycles[index - 1].write is None


def test_weak_words_hold_the_inverse_and_te_spans_every_weak_write():
    bench = load_bench("weak_then_read")
    cycles, _ = bench.cycles()
    stored = bench.initial()
    stimulus = Stimulus(cycles, saec=0, initial=stored)
    (rise, high), (fall, low) = te_levels(stimulus)
    assert (rise, high, low) == (0.0, 1, 0)
    writes = [index for index, cycle in enumerate(cycles) if cycle.write is not None]
    assert all(stored[cycles[index].write] == cycles[index].data ^ 0xFFFF for index in writes)
    assert stimulus.edge(writes[0]) - rise >= 20e-9
    assert fall > stimulus.edge(writes[-1] + 1)


# A STOPPED CLOCK

def test_the_clock_stops_low_after_the_first_read():
    bench = load_bench("clock_stop")
    stimulus = bench.stimulus(0)
    assert stimulus.stop_after == 0 and stimulus.stop_time == pytest.approx(10e-6)
    assert [cycle.expected for cycle in stimulus.cycles] == [bench.BEFORE, bench.AFTER, bench.AFTER]
    assert bench.BEFORE ^ bench.AFTER == 0xFFFF


def test_pacing_leaves_the_stop_free_and_holds_the_cycles_to_their_step():
    bench = load_bench("clock_stop")
    stimulus = bench.stimulus(0)
    line = bench.pacing(stimulus)[2]
    numbers = [float(value) for value in line[line.index("(") + 1:-1].split()]
    times = numbers[::2]
    gaps = [later - earlier for earlier, later in zip(times, times[1:])]
    long = [gap for gap in gaps if gap > 1.01 * bench.CYCLE_STEP]
    assert len(long) == 1 and long[0] > bench.STOP - 2 * bench.SETTLE
    assert min(gaps) > 0.99 * bench.CYCLE_STEP
    assert times[-1] == pytest.approx(stimulus.stop)


# SHORTEST LOW PHASE

@pytest.mark.parametrize("boundary, shortest, runs", [(8.3, 8.5, 5), (4.2, 4.5, 5), (1.0, 2.0, 5)])
def test_low_phase_search_brackets_the_boundary(monkeypatch, boundary, shortest, runs):
    timing = load_bench("timing")
    tried = []
    monkeypatch.setattr(timing, "low_phase", lambda corner, saec, wwc, value: tried.append(value) or value >= boundary)
    results = timing.low_phase_search(None, 0, 0)
    assert timing.measure.least_passing(results) == shortest
    assert len(tried) == runs and tried[0] == timing.LOW_PHASE_LONGEST


def test_low_phase_search_stops_when_half_the_period_fails(monkeypatch):
    timing = load_bench("timing")
    monkeypatch.setattr(timing, "low_phase", lambda corner, saec, wwc, value: False)
    results = timing.low_phase_search(None, 0, 0)
    assert results == {timing.LOW_PHASE_LONGEST: False}
    assert timing.measure.least_passing(results) is None
