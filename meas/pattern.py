"""Read and write sequence of the macro pattern test."""

from dataclasses import dataclass

ROWS = 16
MASK = 0xFFFF
CHECKER = 0xAAAA
INVERSE = 0x5555


@dataclass(frozen=True)
class Cycle:
    write: bool
    write_row: int
    write_word: int
    read: bool
    read_row: int
    expected: int | None
    trim_change: bool = False


def word_for(row, inverse=False):
    """Checkerboard word of a row, or its inverse."""
    word = CHECKER if row % 2 == 0 else INVERSE
    return word ^ MASK if inverse else word


def contents_after(cycles, initial=None):
    memory = dict(initial or {})
    for cycle in cycles:
        if cycle.write:
            memory[cycle.write_row] = cycle.write_word
    return memory


def _build(steps, memory):
    """Turn (write_row, word, read_row, trim_change) steps into cycles, reading from the model."""
    memory = dict(memory)
    cycles = []
    for write_row, word, read_row, trim_change in steps:
        if write_row is not None and write_row == read_row:
            raise ValueError(f"row {read_row} is read and written in the same cycle")
        if read_row is not None and read_row not in memory:
            raise ValueError(f"row {read_row} is read before it is written")
        cycles.append(Cycle(
            write=write_row is not None,
            write_row=0 if write_row is None else write_row,
            write_word=0 if write_row is None else word,
            read=read_row is not None,
            read_row=0 if read_row is None else read_row,
            expected=None if read_row is None else memory[read_row],
            trim_change=trim_change,
        ))
        if write_row is not None:
            memory[write_row] = word
    return cycles


def pattern():
    # checkerboard pass
    steps = [(row, word_for(row), row - 1 if row else None, False) for row in range(ROWS)]

    # inverse pass, reading each row one cycle after its write
    for cycle in range(16, 31):
        row = cycle - 15
        steps.append((row, word_for(row, inverse=True), 15 if cycle == 16 else cycle - 16, False))
    steps.append((0, word_for(0, inverse=True), 15, False))
    steps.append((None, 0, 0, False))
    return _build(steps, {})


def untrimmed_reads():
    # TRIM may change only while RE is low, so an idle cycle comes first.
    steps = [(None, 0, None, True)]
    steps += [(None, 0, row, False) for row in (1, 2, 3, 4)]
    return _build(steps, contents_after(pattern()))


def sequence():
    return pattern() + untrimmed_reads()
