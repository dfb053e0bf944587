"""Breakdown bench: the whole macro's read energy by block group, for the same word and for alternating words.

Two read sweeps of the sixteen rows in order, WE low, at the searched code: one with every row
holding the same word, so that no data bitline moves, and one with the rows alternating between a
word and its complement, so that every bit changes on every read. Each block group takes VDD
through its own bench ammeter (harness.metered_macro), and its energy a read is the integral of its
current times VDD over the sixteen counted reads, divided by sixteen. The groups must add up to the
main supply.
"""

import sys

import numpy as np

from benches import harness
from benches.harness import BITS, ROWS, SUPPLY_GROUPS, bits, edge_time, group_current, report
from meas import edges
from meas.pattern import CHECKER, MASK, Cycle

# An idle cycle after power-up, then a read of the last row, so that the counted reads start from
# the bitlines and the replica as a sweep leaves them.
LEAD_IN = 2
# Largest gap allowed between the main supply and the sum of the groups, a read
UNACCOUNTED_MAX = 1e-15
SWEEPS = {
    "same": {row: CHECKER for row in range(ROWS)},
    "alternating": {row: CHECKER ^ (MASK if row % 2 else 0) for row in range(ROWS)},
}


def schedule(memory):
    idle = Cycle(False, 0, 0, False, 0, None)
    last = ROWS - 1
    cycles = [idle, Cycle(False, 0, 0, True, last, memory[last])]
    return cycles + [Cycle(False, 0, 0, True, row, memory[row]) for row in range(ROWS)]


def sweep(where, code, kind):
    """Energy a counted read of the main supply and of each group, in joules, and the wrong bits read."""
    memory = SWEEPS[kind]
    cycles = schedule(memory)
    start, stop = edge_time(LEAD_IN), edge_time(LEAD_IN + ROWS)
    # The run ends with the counted reads, after the last read's sample.
    text = harness.macro_deck(where, f"read energy by block group, {kind} word", kind, code, memory, cycles, metered=True, stop=stop)
    raw = harness.run(text, kind, where, minutes=30)
    time, vdd = raw.scale, where.vdd
    inside = harness.window(raw, start, stop)

    def energy(current):
        return vdd * float(np.trapezoid(current[inside], time[inside])) / ROWS

    # The main supply's branch current is negative while it delivers; the meters' are positive.
    total = -energy(raw["i(vdd)"])
    groups = {group: energy(raw[group_current(group)]) for group in SUPPLY_GROUPS}

    errors = 0
    for number, cycle in enumerate(cycles):
        if cycle.read:
            sample = edge_time(number) + harness.CYCLE_SAMPLE
            got = [edges.logic_at(time, raw[f"v(q{bit})"], sample, vdd) for bit in range(BITS)]
            errors += sum(g != e for g, e in zip(got, bits(cycle.expected, BITS)))
    return total, groups, errors


def main():
    where = harness.conditions()
    # Only the code is used here, so the search ends at its first passing code.
    found = harness.run_search(where, stop=True).result
    print(f"search: {found.reason}", file=sys.stderr)
    report("trim_code", found.code)

    totals, unaccounted, errors = {}, [], 0
    for kind in SWEEPS:
        total, groups, wrong = sweep(where, found.code, kind)
        totals[kind] = total
        errors += wrong
        for group, value in groups.items():
            report(f"{group}_{kind}_pj", value * 1e12)
        report(f"macro_{kind}_pj", total * 1e12)
        unaccounted.append(abs(total - sum(groups.values())))
    report("read_errors", errors)
    # The groups must account for the main supply; a gap means a block or an element outside every group.
    report("unaccounted_fj", max(unaccounted) * 1e15)
    if max(unaccounted) > UNACCOUNTED_MAX:
        raise harness.SimulationError(f"the groups leave {max(unaccounted) * 1e15:.3g} fJ a read of the main supply unaccounted")
    report("changed_bit_fj", (totals["alternating"] - totals["same"]) / BITS * 1e15)
    report("same_over_alternating_pct", 100 * totals["same"] / totals["alternating"])


if __name__ == "__main__":
    harness.run_bench(main, "breakdown")
