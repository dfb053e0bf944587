"""Read-path bench: the trim search, then the macro's sixteen data columns read on the strobe at the code found."""

import sys

import numpy as np

from benches import harness, replica
from benches.harness import BITS, COLUMN_ROWS, column_data, edge_time, report
from meas import edges


# The read deck: one idle cycle for the code, then the four cells
READS = [0] + [1] * 4
# As many data columns as the macro has, each its own mismatch draw: the margin that counts is the
# slowest column's, and the slowest of two is well inside the slowest of sixteen.
COLUMNS = BITS
# The last Q is sampled late in the last read, and nothing after it is measured.
READ_STOP = harness.edge_time(len(READS) - 1) + harness.CYCLE_SAMPLE + 0.2e-9


def measure_reads(raw, read, vdd, columns=COLUMNS):
    """Margin, Q errors and strobe peak of every column in every read."""
    time = raw.scale
    half = vdd / 2
    margins, errors, peaks = [], 0, []
    cycles = [cycle for cycle, level in enumerate(read) if level]
    rows = harness.read_rows(read)
    for cycle in cycles:
        start, end = edge_time(cycle), edge_time(cycle + 1)
        clk = edges.first_crossing(time, raw["v(clk)"], half, "rise", start - 0.5e-9, end)
        inside = (time >= clk) & (time <= end)
        peaks.append(float(np.max(raw["v(stb)"][inside])) / vdd)
        strobes = edges.crossings(time, raw["v(stb)"], half, "rise", clk, end)
        for column, data in enumerate(column_data(columns)):
            expected = data[COLUMN_ROWS.index(rows[cycle])]
            wrong = edges.logic_at(time, raw[f"v(q{column})"], start + harness.CYCLE_SAMPLE, vdd) != expected
            # A read with no strobe captured nothing, whatever Q holds.
            if strobes.size == 0:
                print(f"readpath: cycle {cycle}: no strobe", file=sys.stderr)
                errors += 1
                continue
            # Each read of the four cells changes the datum, so RD has an edge unless the cell failed.
            direction = "rise" if expected else "fall"
            arrivals = edges.crossings(time, raw[f"v(rd{column})"], half, direction, clk, end)
            if arrivals.size == 0:
                print(f"readpath: cycle {cycle}: RD{column} never reached its new level", file=sys.stderr)
                errors += 1
                continue
            errors += wrong
            margins.append(float(strobes[0]) - float(arrivals[0]))
    # With no strobed read that moved RD there is no margin, and the margin row fails as unmeasured.
    return (min(margins) if margins else None), errors, min(peaks)


def main():
    where = harness.conditions()
    found = replica.search(where)

    # the data columns at the code found
    text = harness.fixture_deck(where, READS, [found.code] * len(READS), "reads", columns=COLUMNS, stop=READ_STOP)
    margin, errors, peak = measure_reads(harness.run(text, "reads", where), READS, where.vdd)
    if margin is None:
        print("readpath: no strobed read moved RD, capture_margin_ns not measured", file=sys.stderr)
    else:
        report("capture_margin_ns", margin * 1e9)
    report("q_errors", errors)
    report("stb_peak_over_vdd", peak)


if __name__ == "__main__":
    harness.run_bench(main, "readpath")
