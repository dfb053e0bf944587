import pytest

from benches.logic import BenchError, figure


def test_single_line():
    text = "FAIL 125.0 ns: search with re_in low: trim 3; expected 4\nfailures = 1\n"
    assert figure(text, "failures") == 1


def test_surrounding_output():
    text = "VCD info: nothing\nfailures = 0\nrw_logic_tb.sv:48: $finish called at 1065000 (1ps)\n"
    assert figure(text, "failures") == 0


def test_other_figure_ignored():
    text = "unknown_outputs = 2\nfailures = 5\n"
    assert figure(text, "failures") == 5
    assert figure(text, "unknown_outputs") == 2


def test_missing_line():
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        figure("FAIL something\nunknown_outputs = 0\n", "failures")


def test_empty_output():
    with pytest.raises(BenchError):
        figure("", "unknown_outputs")


def test_doubled_line():
    with pytest.raises(BenchError, match="printed 2 times"):
        figure("failures = 0\nfailures = 0\n", "failures")


def test_doubled_line_with_different_values():
    with pytest.raises(BenchError, match="printed 2 times"):
        figure("failures = 3\nfailures = 0\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = 1.5", "failures = -1",
                                  "failures = 2 3", "failures=2", "failures = 0x1"])
def test_garbage_value(line):
    with pytest.raises(BenchError, match="unreadable"):
        figure(line + "\n", "failures")


def test_figure_inside_a_message_is_not_counted():
    text = "FAIL expected failures = 0 here\nfailures = 4\n"
    assert figure(text, "failures") == 4


def test_prefixed_name_is_another_figure():
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        figure("search_failures = 0\n", "failures")
