import pytest

from keirow.measure import MeasureError
from keirow.spice import load_bench


def figure(output, name):
    return load_bench("bist").figure(output, name)


def test_figure_reads_the_count():
    output = "FAIL stuck pass: pass 1\nbist.failures = 3\nbist.sequence.sv:235: $finish called\n"
    assert figure(output, "failures") == 3


def test_figure_reads_zero_among_other_figures():
    assert figure("bist.unknown_outputs = 0\nbist.failures = 2\n", "unknown_outputs") == 0


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="printed 0 times"):
        figure("bist.unknown_outputs = 0\n", "failures")


@pytest.mark.parametrize("line", ["bist.failures = x", "bist.failures = -1", "bist.failures = 2.5",
                                  "bist.failures 0"])
def test_garbled_figure_fails(line):
    with pytest.raises(MeasureError, match="unparsed"):
        figure(line + "\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(MeasureError, match="printed 2 times"):
        figure("bist.failures = 0\nbist.failures = 0\n", "failures")


def test_failures_match_the_reported_checks():
    output = "FAIL stuck pass: pass 1\nFAIL clean reads: word 15 read 2 times\nbist.failures = 2\n"
    assert load_bench("bist").failures(output) == 2


def test_failures_unlike_the_reported_checks_fail():
    with pytest.raises(MeasureError, match="counted 0 failures but reported 1"):
        load_bench("bist").failures("FAIL stuck pass: pass 1\nbist.failures = 0\n")
