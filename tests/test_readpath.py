import numpy as np
import pytest

from benches import harness, macro, readpath
from meas import edges
from meas.pattern import sequence

VDD = 1.8


class Waves:
    """Piecewise-linear waveforms on one time grid, read as a raw file is."""

    def __init__(self, stop, **waves):
        self.scale = np.linspace(0, stop, int(stop / 5e-12) + 1)
        self.vectors = {name: np.interp(self.scale, *zip(*points)) for name, points in waves.items()}

    def __getitem__(self, name):
        return self.vectors[name]

    def __contains__(self, name):
        return name in self.vectors


def pulse(start, width, peak=VDD, edge=50e-12):
    return [(start, 0), (start + edge, peak), (start + edge + width, peak), (start + 2 * edge + width, 0)]


@pytest.mark.parametrize("column", range(readpath.COLUMNS))
def test_column_reads_change_the_datum_in_both_directions(column):
    read, _, _ = harness.search_schedule()
    rows = [row for row, level in zip(harness.read_rows(read), read) if level]
    data = [harness.column_data(readpath.COLUMNS)[column][harness.COLUMN_ROWS.index(row)] for row in rows]
    assert all(a != b for a, b in zip(data, data[1:]))
    assert data.count(0) and data.count(1)


def test_neighbouring_columns_read_opposite_data():
    data = harness.column_data(readpath.COLUMNS)
    assert len(data) == harness.BITS
    assert all(a != b for first, second in zip(data, data[1:]) for a, b in zip(first, second))


def test_load_latches_flip_on_every_read_only():
    read = [0, 1, 1, 0, 1]
    assert harness.load_data(read) == [0, 1, 0, 0, 1]


def strobe_waves(missing):
    """A strobe in every read cycle of the search but those in missing."""
    read, _, _ = harness.search_schedule()
    points = [(0, 0)]
    for cycle, level in enumerate(read):
        if level and cycle not in missing:
            points += pulse(harness.edge_time(cycle) + 2e-9, 0.3e-9)
    points.append((harness.edge_time(len(read) + 1), 0))
    return read, Waves(harness.edge_time(len(read) + 1), **{"v(stb)": points})


@pytest.mark.parametrize("missing", [set(), {1}, {1, 5, 6}])
def test_unstrobed_reads_are_counted(missing):
    read, raw = strobe_waves(missing)
    search = harness.Search(None, 0, 0, raw, read, [], [])
    assert harness.unstrobed_reads(search, VDD) == len(missing)


def test_a_runt_strobe_is_unstrobed():
    read, raw = strobe_waves(set())
    cycle = read.index(1)
    raw.vectors["v(stb)"][(raw.scale > harness.edge_time(cycle)) & (raw.scale < harness.edge_time(cycle + 1))] *= 0.4
    assert harness.unstrobed_reads(harness.Search(None, 0, 0, raw, read, [], []), VDD) == 1


def write_waves(gap):
    """WWL of each written row falling at 5.3 ns into its cycle, WBL0 moving gap later."""
    cycles = sequence()
    stop = harness.edge_time(len(cycles) + 1)
    waves, bitline = {}, [(0, VDD * (cycles[0].write_word & 1))]
    for number, cycle in enumerate(cycles):
        if cycle.write:
            fall = harness.edge_time(number) + 5.3e-9
            waves.setdefault(f"v(xm.wwl{cycle.write_row})", [(0, 0)]).extend(pulse(fall - 4.85e-9, 4.8e-9))
        following = cycles[number + 1] if number + 1 < len(cycles) else None
        if following and following.write:
            start = harness.edge_time(number) + 5.325e-9 + gap
            bitline += [(start, VDD * (cycle.write_word & 1)), (start + 0.1e-9, VDD * (following.write_word & 1))]
    for row in range(harness.ROWS):
        waves.setdefault(f"v(xm.wwl{row})", [(0, 0)]).append((stop, 0))
    bitline.append((stop, bitline[-1][1]))
    waves["v(xm.wbl0)"] = bitline
    return Waves(stop, **waves), cycles


@pytest.mark.parametrize("gap", [0.2e-9, 1.1e-9])
def test_write_gap_has_a_known_answer(gap):
    raw, cycles = write_waves(gap)
    # WBL starts gap after WWL crosses half supply, and leaves its rail by a tenth 10 ps into its edge
    assert macro.write_gap(raw, cycles, VDD) == pytest.approx(gap + 0.01e-9, abs=2e-12)


def test_write_gap_is_negative_for_a_late_write():
    raw, cycles = write_waves(-0.5e-9)
    assert macro.write_gap(raw, cycles, VDD) < 0


def test_write_gap_without_writes_fails():
    raw, cycles = write_waves(0.2e-9)
    idle = [cycle.__class__(False, 0, 0, cycle.read, cycle.read_row, cycle.expected) for cycle in cycles]
    with pytest.raises(edges.MeasureError):
        macro.write_gap(raw, idle, VDD)


def read_waves(margins, peak=VDD, late=0):
    """The read deck's columns, the strobe the given margins after column late's RD in each read."""
    read = readpath.READS
    rows = harness.read_rows(read)
    stop = harness.edge_time(len(read) + 1)
    clk, strobe = [(0, 0)], [(0, 0)]
    data_of = harness.column_data(readpath.COLUMNS)
    rd = [[(0, VDD * (1 - data[0]))] for data in data_of]
    q = [[(0, VDD * (1 - data[0]))] for data in data_of]
    count = 0
    for cycle, level in enumerate(read):
        start = harness.edge_time(cycle)
        clk += pulse(start - 0.05e-9, 5e-9)
        if not level:
            continue
        arrival = start + 1.2e-9
        for column, data in enumerate(data_of):
            value = data[harness.COLUMN_ROWS.index(rows[cycle])]
            # every other column arrives 30 to 450 ps before column late
            at = arrival - 0.03e-9 * (1 + (column - late) % len(data_of)) if column != late else arrival
            rd[column] += [(at - 0.05e-9, rd[column][-1][1]), (at + 0.05e-9, VDD * value)]
            q[column] += [(at + 0.4e-9, q[column][-1][1]), (at + 0.5e-9, VDD * value)]
        strobe += pulse(arrival + margins[count] - 0.025e-9, 0.25e-9, peak)
        count += 1
    for wave in (clk, strobe, *rd, *q):
        wave.append((stop, wave[-1][1]))
    waves = {"v(clk)": clk, "v(stb)": strobe}
    for column in range(len(data_of)):
        waves[f"v(rd{column})"], waves[f"v(q{column})"] = rd[column], q[column]
    return Waves(stop, **waves)


def read_cycles():
    return [cycle for cycle, level in enumerate(readpath.READS) if level]


@pytest.mark.parametrize("margins", [[0.5e-9, 0.3e-9, 0.7e-9, 0.6e-9], [0.9e-9, 0.8e-9, 0.7e-9, 0.2e-9]])
@pytest.mark.parametrize("late", [0, 11])
def test_readpath_margin_is_the_smallest(margins, late):
    margin, errors, peak = readpath.measure_reads(read_waves(margins, late=late), readpath.READS, VDD)
    assert margin == pytest.approx(min(margins), abs=2e-12)
    assert errors == 0
    assert peak == pytest.approx(1.0, abs=1e-3)


def test_readpath_peak_is_the_lowest_strobe():
    _, _, peak = readpath.measure_reads(read_waves([0.5e-9] * 4, peak=0.8 * VDD), readpath.READS, VDD)
    assert peak == pytest.approx(0.8, abs=1e-3)


def test_readpath_counts_a_wrong_q():
    raw = read_waves([0.5e-9] * 4)
    sample = harness.edge_time(read_cycles()[2]) + harness.CYCLE_SAMPLE
    wave = raw.vectors["v(q0)"]
    at = np.abs(raw.scale - sample) < 0.2e-9
    wave[at] = VDD - wave[at]
    assert readpath.measure_reads(raw, readpath.READS, VDD)[1] == 1


def test_readpath_counts_a_read_without_strobe():
    raw = read_waves([0.5e-9] * 4)
    cycle = read_cycles()[3]
    inside = (raw.scale > harness.edge_time(cycle)) & (raw.scale < harness.edge_time(cycle + 1))
    raw.vectors["v(stb)"][inside] = 0
    margin, errors, peak = readpath.measure_reads(raw, readpath.READS, VDD)
    assert errors == readpath.COLUMNS
    assert margin == pytest.approx(0.5e-9, abs=2e-12)


def test_readpath_without_any_strobe_has_no_margin():
    raw = read_waves([0.5e-9] * 4)
    raw.vectors["v(stb)"][:] = 0
    margin, errors, peak = readpath.measure_reads(raw, readpath.READS, VDD)
    assert margin is None and errors == 4 * readpath.COLUMNS and peak == 0


def replica_waves(delays):
    """Clock and RDR of the search's read cycles, RDR toggling delays[n] after the edge of read n."""
    read, _, _ = harness.search_schedule()
    stop = harness.edge_time(len(read) + 1)
    clk, rdr, count = [(0, 0)], [(0, 0)], 0
    for cycle, level in enumerate(read):
        start = harness.edge_time(cycle)
        clk += pulse(start - 0.05e-9, 5e-9)
        if level and count < len(delays):
            at = start + delays[count]
            rdr += [(at - 0.05e-9, rdr[-1][1]), (at + 0.05e-9, VDD - rdr[-1][1])]
            count += 1
    clk.append((stop, 0))
    rdr.append((stop, rdr[-1][1]))
    return read, Waves(stop, **{"v(clk)": clk, "v(rdr)": rdr})


@pytest.mark.parametrize("delays", [[1.0e-9, 2.0e-9], [2.0e-9, 1.0e-9, 1.5e-9]])
def test_replica_read_is_the_mean_of_the_reads_that_moved(delays):
    read, raw = replica_waves(delays)
    search = harness.Search(None, 0, 0, raw, read, [], [])
    # the clock crosses half supply 25 ps before the nominal edge, RDR at the middle of its own
    assert harness.replica_read(search, VDD) == pytest.approx(sum(delays) / len(delays) + 25e-12, abs=2e-12)


def test_replica_read_without_an_rdr_edge_fails():
    read, raw = replica_waves([])
    with pytest.raises(edges.MeasureError):
        harness.replica_read(harness.Search(None, 0, 0, raw, read, [], []), VDD)


def slack_waves(arrivals, strobe_end=2.6e-9):
    """Two read cycles: STB high from 2.3 ns to strobe_end, RDD moving at each arrival after the edge, rising then falling."""
    read = [1, 1]
    checks = [("read", 3, 0), ("read", 3, 1)]
    clock, strobe, data = [(0, 0)], [(0, 0)], [(0, 0)]
    for cycle, arrival in enumerate(arrivals):
        edge = harness.edge_time(cycle)
        clock += [(edge, 0), (edge + 50e-12, VDD), (edge + 5e-9, VDD), (edge + 5.05e-9, 0)]
        strobe += [(edge + 2.3e-9, 0), (edge + 2.35e-9, VDD), (edge + strobe_end, VDD), (edge + strobe_end + 50e-12, 0)]
        old, new = (0, VDD) if cycle % 2 == 0 else (VDD, 0)
        data += [(edge + arrival - 25e-12, old), (edge + arrival + 25e-12, new)]
    stop = harness.edge_time(len(read))
    raw = Waves(stop, **{"v(clk)": clock + [(stop, 0)], "v(stb)": strobe + [(stop, 0)], "v(xrep.rdd)": data + [(data[-1][0] + 1e-9, data[-1][1])]})
    return harness.Search(None, 0, 0, raw, read, [], checks)


@pytest.mark.parametrize("arrivals", [(2.0e-9, 2.5e-9), (2.5e-9, 2.0e-9)])
def test_replica_slack_is_strobe_end_less_arrival(arrivals):
    # STB falls through half supply at 2.625 ns into each cycle.
    slacks = harness.replica_slack(slack_waves(arrivals), VDD)[3]
    assert slacks == pytest.approx([2.625e-9 - arrival for arrival in arrivals], abs=2e-12)


def test_replica_slack_is_negative_for_a_late_datum():
    slacks = harness.replica_slack(slack_waves((3.0e-9, 2.0e-9)), VDD)[3]
    assert slacks[0] == pytest.approx(-0.375e-9, abs=2e-12)
    assert slacks[1] > 0


def test_replica_slack_without_a_strobe_is_none():
    search = slack_waves((2.0e-9, 2.0e-9))
    search.raw.vectors["v(stb)"][:] = 0
    assert harness.replica_slack(search, VDD)[3] == [None, None]


def test_replica_slack_needs_the_latch_input():
    search = slack_waves((2.0e-9, 2.0e-9))
    del search.raw.vectors["v(xrep.rdd)"]
    with pytest.raises(KeyError):
        harness.replica_slack(search, VDD)


@pytest.mark.parametrize("stop", [8e-9, 12e-9])
def test_energy_window_must_lie_inside_the_run(stop):
    raw = Waves(10e-9, **{"i(vdd)": [(0, 0), (10e-9, 0)]})
    if stop > 10e-9:
        with pytest.raises(edges.MeasureError):
            harness.window(raw, 2e-9, stop)
    else:
        inside = harness.window(raw, 2e-9, stop)
        assert raw.scale[inside][0] >= 2e-9 and raw.scale[inside][-1] <= stop
