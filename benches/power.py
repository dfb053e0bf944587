"""Power bench: own trim search, then seeded random writes and reads on the whole macro."""

import sys

import numpy as np

from benches import harness
from benches.harness import BITS, ROWS, bits, edge_time, report
from meas import edges
from meas.pattern import Cycle

SEED = 20261223
CYCLES = 20
LEAD_IN = 1


def random_run(seed=SEED):
    """Initial contents and 20 cycles of one write and one read, never of the same row."""
    rng = np.random.default_rng(seed)
    memory = {row: int(rng.integers(0, 1 << BITS)) for row in range(ROWS)}
    initial = dict(memory)
    cycles = [Cycle(False, 0, 0, False, 0, None)] * LEAD_IN
    for _ in range(CYCLES):
        write_row = int(rng.integers(0, ROWS))
        read_row = int(rng.choice([row for row in range(ROWS) if row != write_row]))
        word = int(rng.integers(0, 1 << BITS))
        cycles.append(Cycle(True, write_row, word, True, read_row, memory[read_row]))
        memory[write_row] = word
    return initial, cycles


def main():
    where = harness.conditions()
    # Only the code is used here, so the search ends at its first passing code.
    found = harness.run_search(where, stop=True).result
    print(f"search: {found.reason}", file=sys.stderr)
    report("trim_code", found.code)

    initial, cycles = random_run()
    start, stop = edge_time(LEAD_IN), edge_time(LEAD_IN + CYCLES)
    # The run ends with the power window, after the last read's sample.
    text = harness.macro_deck(where, "supply power with random data and concurrent access", "power", found.code, initial, cycles,
                              stop=stop)
    raw = harness.run(text, "power", where, minutes=30)
    time = raw.scale
    inside = harness.window(raw, start, stop)
    # The supply's own branch current is negative while it delivers power.
    current = -np.trapezoid(raw["i(vdd)"][inside], time[inside]) / (stop - start)
    report("power_mw", where.vdd * current * 1e3)

    # The reads must return the data, or the figure is of a macro that does nothing.
    errors = 0
    for number, cycle in enumerate(cycles):
        if cycle.read:
            sample = edge_time(number) + harness.CYCLE_SAMPLE
            got = [edges.logic_at(time, raw[f"v(q{bit})"], sample, where.vdd) for bit in range(BITS)]
            errors += sum(g != e for g, e in zip(got, bits(cycle.expected, BITS)))
    report("read_errors", errors)


if __name__ == "__main__":
    harness.run_bench(main, "power")
