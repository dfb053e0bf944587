"""Macro bench: trim search on the replica fixture, then the pattern on the whole macro."""

import sys

from benches import harness
from benches.harness import BITS, ROWS, bits, edge_time, next_stage, report
from meas import edges, trim
from meas.pattern import sequence

# The untrimmed reads follow the pattern and never enter the trimmed figures.
PATTERN_CYCLES = 33


def pattern_codes(cycles, code):
    """The searched code through the pattern, then the untrimmed code from the idle cycle on."""
    codes, current = [], code
    for cycle in cycles:
        if cycle.trim_change:
            if cycle.read:
                raise ValueError("TRIM may change only in a cycle with RE low")
            current = trim.UNTRIMMED
        codes.append(current)
    return codes


def pattern_deck(where, code):
    cycles = sequence()
    lines = harness.deck_head("pattern on the whole macro", where)
    sources, count = harness.stimulus(cycles, pattern_codes(cycles, code), where.vdd)
    lines += sources
    lines += harness.wrap_instance("XM", harness.macro_pins(), "rw_macro")
    for bit in range(BITS):
        lines += next_stage(f"q{bit}")
    lines += next_stage("rpass")
    # The replica lines start out of step, the heavy one high and the early one low.
    lines += harness.power_up(where, heavy=1, early=0)
    saves = (["v(clk)", "v(xm.rwlen)", "v(xm.stb)", "v(xm.wbl0)"] + [f"v(q{bit})" for bit in range(BITS)]
             + [f"v(xm.rd{bit})" for bit in range(BITS)] + [f"v(xm.rwl{row})" for row in range(ROWS)]
             + [f"v(xm.wwl{row})" for row in range(ROWS)])
    # The run ends just after the last read's sample, which is the last measurement.
    lines += harness.transient(edge_time(len(cycles) - 1) + harness.CYCLE_SAMPLE + 0.2e-9, saves, "pattern",
                               setting=harness.pattern_setting(where.corner))
    return "\n".join(lines) + "\n", cycles


def measure_read(raw, number, cycle, vdd, first):
    """Figures of one read: arrivals, strobe, Q edges and errors."""
    time = raw.scale
    half = vdd / 2
    edge = edge_time(number)
    end = edge_time(number + 1)
    clk = edges.first_crossing(time, raw["v(clk)"], half, "rise", edge - 0.5e-9, end)
    rwlen = edges.first_crossing(time, raw["v(xm.rwlen)"], half, "rise", clk, end)
    rwl = edges.first_crossing(time, raw[f"v(xm.rwl{cycle.read_row})"], half, "rise", clk, end)
    strobe = edges.first_crossing(time, raw["v(xm.stb)"], half, "rise", clk, end)
    expected = bits(cycle.expected, BITS)
    arrivals, outputs, errors = [], [], 0
    for bit in range(BITS):
        got = edges.logic_at(time, raw[f"v(q{bit})"], edge + harness.CYCLE_SAMPLE, vdd)
        errors += got != expected[bit]
        # Nothing is read before the first read, so its columns need not move and it is not timed.
        # A bit already at its new value has no edge either, because its last read was wrong.
        if first or got != expected[bit]:
            continue
        if edges.logic_at(time, raw[f"v(q{bit})"], clk, vdd) == expected[bit]:
            continue
        direction = "rise" if expected[bit] else "fall"
        arrivals.append(edges.first_crossing(time, raw[f"v(xm.rd{bit})"], half, direction, clk, end))
        outputs.append(edges.first_crossing(time, raw[f"v(q{bit})"], half, direction, clk, end))
    figures = {"errors": errors, "clk": clk, "rwlen": rwlen, "rwl": rwl, "strobe": strobe}
    if arrivals:
        latest = max(arrivals)
        figures.update(latest=latest, margin=edges.capture_margin(strobe, arrivals), clk_to_q=max(outputs) - clk,
                       last_q=max(outputs))
    return figures


def measure_pattern(raw, cycles, vdd):
    trimmed, untrimmed = [], []
    first = True
    for number, cycle in enumerate(cycles):
        if not cycle.read:
            continue
        figures = measure_read(raw, number, cycle, vdd, first)
        first = False
        (trimmed if number < PATTERN_CYCLES else untrimmed).append(figures)
    return trimmed, untrimmed


def write_gap(raw, cycles, vdd):
    """Shortest time from a write wordline falling to WBL0 leaving its level for the next write."""
    time, bitline = raw.scale, raw["v(xm.wbl0)"]
    gaps = []
    for number, cycle in enumerate(cycles[:-1]):
        following = cycles[number + 1]
        if not (cycle.write and following.write) or (cycle.write_word ^ following.write_word) & 1 == 0:
            continue
        fall = edges.first_crossing(time, raw[f"v(xm.wwl{cycle.write_row})"], vdd / 2, "fall", edge_time(number),
                                    edge_time(number + 1))
        # WBL0 leaves its old rail by a tenth of the supply
        old = cycle.write_word & 1
        level, direction = (0.9 * vdd, "fall") if old else (0.1 * vdd, "rise")
        moved = edges.first_crossing(time, bitline, level, direction, edge_time(number), edge_time(number + 2))
        gaps.append(moved - fall)
    if not gaps:
        raise edges.MeasureError("no pair of writes changed WBL0")
    return min(gaps)


def report_pattern(trimmed, untrimmed):
    timed = [read for read in trimmed if "clk_to_q" in read]
    if not timed:
        raise edges.MeasureError("no read of the pattern moved a column")
    worst_q, index = edges.worst([read["clk_to_q"] for read in timed])
    report("clk_to_q_ns", worst_q * 1e9)
    report("bit_errors", sum(read["errors"] for read in trimmed))
    report("capture_margin_ns", edges.worst([read["margin"] for read in timed], largest=False)[0] * 1e9)
    late = [read for read in untrimmed if "margin" in read]
    if not late:
        raise edges.MeasureError("no untrimmed read moved a column")
    report("margin_untrimmed_ns", edges.worst([read["margin"] for read in late], largest=False)[0] * 1e9)
    report("untrimmed_bit_errors", sum(read["errors"] for read in untrimmed))
    report("reads_checked", len(trimmed))

    # budget segments of the slowest read
    read = timed[index]
    report("seg_clk_rwlen_ns", (read["rwlen"] - read["clk"]) * 1e9)
    report("seg_rwlen_rwl_ns", (read["rwl"] - read["rwlen"]) * 1e9)
    report("seg_rwl_rd_ns", (read["latest"] - read["rwl"]) * 1e9)
    report("seg_margin_ns", read["margin"] * 1e9)
    report("seg_stb_q_ns", (read["last_q"] - read["strobe"]) * 1e9)


def main():
    where = harness.conditions()
    # The search starts out of step the other way, the heavy replica line low and the early one high.
    # It ends as the engine's does, in the idle cycle after the first passing code, where RPASS must
    # hold that pass as it held each fail before it.
    search = harness.run_search(where, heavy=0, early=1, stop=True, hold=True)
    found, idle_flips, after_fail = harness.report_search(search, where.vdd), search.idle_flips, search.after_fail
    # With no idle cycle after a failed read the hold was not exercised, so no figure is printed
    # and the row stays unmeasured.
    if after_fail:
        report("rpass_idle_flips", idle_flips)
    else:
        print("search: no idle cycle followed a failed replica read, rpass_idle_flips not measured", file=sys.stderr)

    # A failed search still runs the pattern, at code 7, so that the rows show the miss.
    text, cycles = pattern_deck(where, found.code)
    raw = harness.run(text, "pattern", where, minutes=50)
    report_pattern(*measure_pattern(raw, cycles, where.vdd))
    report("write_gap_ns", write_gap(raw, cycles, where.vdd) * 1e9)


if __name__ == "__main__":
    harness.run_bench(main, "macro")
