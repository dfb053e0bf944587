from meas.pattern import CHECKER, INVERSE, Cycle, contents_after, pattern, sequence, untrimmed_reads


def reads(cycles):
    return [cycle for cycle in cycles if cycle.read]


def test_lengths():
    assert len(pattern()) == 33
    assert len(untrimmed_reads()) == 5
    assert len(sequence()) == 38


def test_checkerboard_pass():
    cycles = pattern()
    for row in range(16):
        assert cycles[row].write and cycles[row].write_row == row
        assert cycles[row].write_word == (CHECKER if row % 2 == 0 else INVERSE)
    assert not cycles[0].read
    assert cycles[32].read and cycles[32].read_row == 0 and not cycles[32].write


def test_every_row_read_in_both_states():
    seen = {row: set() for row in range(16)}
    for cycle in reads(pattern()):
        seen[cycle.read_row].add(cycle.expected)
    assert all(states == {CHECKER, INVERSE} for states in seen.values()), seen


def test_every_read_flips_every_bit():
    words = [cycle.expected for cycle in reads(sequence())]
    assert len(words) == 32 + 4
    for before, after in zip(words, words[1:]):
        assert before ^ after == 0xFFFF


def test_reads_follow_writes():
    cycles = pattern()
    for number, cycle in enumerate(cycles):
        if cycle.read:
            assert cycles[number - 1].write
            assert cycles[number - 1].write_row == cycle.read_row


def test_no_read_of_the_row_being_written():
    for cycle in sequence():
        assert not (cycle.read and cycle.write and cycle.read_row == cycle.write_row)


def test_expected_matches_memory():
    cycles = sequence()
    for number, cycle in enumerate(cycles):
        if cycle.read:
            assert contents_after(cycles[:number])[cycle.read_row] == cycle.expected
        else:
            assert cycle.expected is None


def test_untrimmed_section():
    idle, *rest = untrimmed_reads()
    assert idle.trim_change and not idle.read and not idle.write
    assert [cycle.read_row for cycle in rest] == [1, 2, 3, 4]
    assert not any(cycle.write or cycle.trim_change for cycle in rest)
    assert [cycle.expected for cycle in rest] == [CHECKER, INVERSE, CHECKER, INVERSE]
    assert not any(cycle.trim_change for cycle in pattern())


def test_contents_after():
    after = contents_after(pattern())
    assert after == {row: (INVERSE if row % 2 == 0 else CHECKER) for row in range(16)}
    one = Cycle(True, 3, 0x1234, False, 0, None)
    assert contents_after([one], initial={3: 0, 4: 7}) == {3: 0x1234, 4: 7}
