import pytest

from meas.trim import CODES, READS_PER_CODE, UNTRIMMED, TrimSearchFailed, search


def replica(first_pass=None, reads=None):
    """Reads at every code: all pass from first_pass on, or the given reads everywhere."""
    table = {}
    for code in CODES:
        if reads is not None:
            table[code] = list(reads)
        else:
            table[code] = [first_pass is not None and code >= first_pass] * READS_PER_CODE
    return table


def test_constants():
    assert list(CODES) == list(range(8))
    assert READS_PER_CODE == 4
    assert UNTRIMMED == 4


def test_pass_from_code_3():
    result = search(replica(first_pass=3))
    assert (result.code, result.first_pass, result.failed) == (4, 3, False)
    assert result.require() is result
    assert result.passes[2] == [False] * 4 and result.passes[3] == [True] * 4


def test_integer_readings():
    table = {code: [1, 1, 1, 1] if code >= 2 else [0, 0, 0, 0] for code in CODES}
    assert search(table).code == 3


@pytest.mark.parametrize("reads", [[1, 0, 1, 0], [True, True, False, False], [0, 1, 1, 1]])
def test_one_direction_never_passes(reads):
    result = search(replica(reads=reads))
    assert result.failed and result.first_pass is None and result.code == 7
    with pytest.raises(TrimSearchFailed):
        result.require()


def test_no_passing_code():
    result = search(replica(first_pass=None))
    assert result.failed and result.code == 7 and result.first_pass is None
    assert "no code" in result.reason
    with pytest.raises(TrimSearchFailed, match="no code"):
        result.require()


def test_first_pass_at_code_7():
    result = search(replica(first_pass=7))
    assert result.failed and result.code == 7 and result.first_pass == 7
    assert "code 7" in result.reason
    with pytest.raises(TrimSearchFailed):
        result.require()


def test_pass_at_code_0():
    result = search(replica(first_pass=0))
    assert (result.code, result.first_pass, result.failed) == (1, 0, False)


def test_later_failure_does_not_matter():
    table = replica(first_pass=2)
    table[5] = [1, 1, 0, 1]
    assert search(table).code == 3


@pytest.mark.parametrize("spoil", [
    lambda table: table.pop(4),
    lambda table: table.update({2: [1, 1, 1]}),
    lambda table: table.update({2: [1, 1, 1, 1, 1]}),
    lambda table: table.update({8: [1, 1, 1, 1]}),
    lambda table: table.update({1: [1, 1, 2, 1]}),
    lambda table: table.update({1: [1, 1, None, 1]}),
    lambda table: table.update({1: [1, 1, float("nan"), 1]}),
    lambda table: table.update({1: [1, 1, 0.9, 1]}),
    lambda table: table.update({1: ["1", "1", "1", "1"]}),
])
def test_malformed_input(spoil):
    table = replica(first_pass=3)
    spoil(table)
    with pytest.raises(ValueError):
        search(table)


def stopped_at(first_pass):
    """The reads of a search that ended once a code passed: none for the codes after it."""
    return {code: reads for code, reads in replica(first_pass=first_pass).items() if code <= first_pass}


@pytest.mark.parametrize("first_pass", [0, 3, 6])
def test_stopped_search_gives_the_full_result(first_pass):
    stopped, full = search(stopped_at(first_pass), stopped=True), search(replica(first_pass=first_pass))
    assert (stopped.code, stopped.first_pass, stopped.failed, stopped.reason) == (full.code, full.first_pass, full.failed, full.reason)
    assert sorted(stopped.passes) == list(range(first_pass + 1))


def test_stopped_search_that_never_passed_runs_every_code():
    assert search(replica(first_pass=None), stopped=True).failed
    table = replica(first_pass=None)
    table.pop(6)
    with pytest.raises(ValueError, match="code 6"):
        search(table, stopped=True)


def test_stopped_search_needs_every_code_before_the_pass():
    table = stopped_at(4)
    table.pop(2)
    with pytest.raises(ValueError, match="code 2"):
        search(table, stopped=True)


def test_stopped_search_with_a_short_code_after_the_pass():
    table = stopped_at(3)
    table[4] = [True, True]
    with pytest.raises(ValueError, match="code 4"):
        search(table, stopped=True)


def test_unstopped_search_needs_every_code():
    with pytest.raises(ValueError, match="code 4"):
        search(stopped_at(3))
