"""Activity bench: the whole macro's read energy per cycle against the share of bits that change."""

import sys

import numpy as np

from benches import harness
from benches.harness import BITS, bits, edge_time, report
from meas import edges
from meas.pattern import Cycle

SHARES = (0, 4, 8, 16)
READS_PER_SHARE = 3
WRITES = ((13, 0x3C5A), (14, 0xA5C3), (15, 0x0FF0))
LEAD_IN = 1
IDLE = 2


def contents():
    """Rows read in turn so that each read changes the given number of bits; row 0 sets the start."""
    memory, word, masks = {0: 0}, 0, {}
    row = 1
    for changed in SHARES:
        for read in range(READS_PER_SHARE):
            # a different group of bits on each read, so every column takes its turn
            mask = sum(1 << ((read * changed + bit) % BITS) for bit in range(changed))
            word ^= mask
            memory[row] = word
            masks[row] = changed
            row += 1
    return memory, masks


def schedule(memory):
    idle = Cycle(False, 0, 0, False, 0, None)
    cycles = [idle] * LEAD_IN
    cycles += [Cycle(False, 0, 0, True, row, memory[row]) for row in sorted(memory)]
    cycles += [idle] * IDLE
    cycles += [Cycle(True, row, word, False, 0, None) for row, word in WRITES]
    return cycles


def main():
    where = harness.conditions()
    vdd = where.vdd
    found = harness.run_search(where, stop=True).result
    print(f"search: {found.reason}", file=sys.stderr)
    report("trim_code", found.code)

    memory, masks = contents()
    cycles = schedule(memory)
    text = harness.macro_deck(where, "macro read energy against bit activity", "activity", found.code, memory, cycles)
    raw = harness.run(text, "activity", where, minutes=30)
    time = raw.scale

    def energy(number):
        start, stop = edge_time(number), edge_time(number + 1)
        inside = (time >= start) & (time <= stop)
        return -vdd * float(np.trapezoid(raw["i(vdd)"][inside], time[inside]))

    # energy of each cycle, by kind
    reads, idle, writes, errors = {changed: [] for changed in SHARES}, [], [], 0
    for number, cycle in enumerate(cycles):
        if number < LEAD_IN:
            continue
        if cycle.read:
            sample = edge_time(number) + harness.CYCLE_SAMPLE
            got = [edges.logic_at(time, raw[f"v(q{bit})"], sample, vdd) for bit in range(BITS)]
            errors += sum(g != e for g, e in zip(got, bits(cycle.expected, BITS)))
            if cycle.read_row in masks:
                reads[masks[cycle.read_row]].append(energy(number))
        elif cycle.write:
            writes.append(energy(number))
        else:
            idle.append(energy(number))
    report("read_errors", errors)

    # Fixed and per-bit parts: a straight line through every read cycle's energy.
    changed = [share for share in SHARES for _ in reads[share]]
    spent = [value for share in SHARES for value in reads[share]]
    per_bit, fixed = np.polyfit(changed, spent, 1)
    for share in SHARES:
        report(f"read_pj_{100 * share // BITS}pct", float(np.mean(reads[share])) * 1e12)
    report("read_fixed_pj", float(fixed) * 1e12)
    report("read_per_bit_fj", float(per_bit) * 1e15)
    report("idle_pj", float(np.mean(idle)) * 1e12)
    report("write_pj", float(np.mean(writes)) * 1e12)


if __name__ == "__main__":
    harness.run_bench(main, "activity")
