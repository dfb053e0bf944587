from pathlib import Path

import pytest

from benches import harness, macro, power
from meas import trim
from meas.pattern import sequence


def test_power_run_never_reads_the_row_it_writes():
    initial, cycles = power.random_run()
    active = cycles[power.LEAD_IN:]
    assert len(active) == power.CYCLES
    assert all(cycle.read and cycle.write and cycle.read_row != cycle.write_row for cycle in active)


def test_power_run_expects_what_was_written():
    initial, cycles = power.random_run()
    memory = dict(initial)
    for cycle in cycles:
        if cycle.read:
            assert cycle.expected == memory[cycle.read_row]
        if cycle.write:
            memory[cycle.write_row] = cycle.write_word


def test_power_run_is_seeded():
    assert power.random_run() == power.random_run()
    assert power.random_run(1) != power.random_run(2)


def test_search_changes_trim_only_in_idle_cycles():
    read, codes, checks = harness.search_schedule()
    levels = harness.trim_schedule(codes)
    # level n is applied from 1 ns after edge n-1, that is inside cycle n-1
    for cycle in range(1, len(codes)):
        if codes[cycle] != codes[cycle - 1]:
            assert read[cycle] == 0, f"TRIM changes in read cycle {cycle}"
            assert levels[cycle + 1] == codes[cycle] and levels[cycle] == codes[cycle - 1]


def test_search_reads_each_code_four_times():
    read, codes, checks = harness.search_schedule()
    for code in trim.CODES:
        assert sum(1 for kind, c, _ in checks if kind == "read" and c == code) == trim.READS_PER_CODE
    assert sum(1 for kind, _, _ in checks if kind == "probe") == 2


def test_every_probe_is_followed_by_an_idle_cycle():
    read, codes, checks = harness.search_schedule()
    for index, (kind, _, cycle) in enumerate(checks):
        if kind == "probe":
            assert checks[index + 1][0] == "idle" and read[checks[index + 1][2]] == 0


def test_pattern_switches_to_the_untrimmed_code_in_its_idle_cycle():
    cycles = sequence()
    codes = macro.pattern_codes(cycles, 2)
    assert codes[:macro.PATTERN_CYCLES] == [2] * macro.PATTERN_CYCLES
    assert codes[macro.PATTERN_CYCLES:] == [trim.UNTRIMMED] * (len(cycles) - macro.PATTERN_CYCLES)
    assert not cycles[macro.PATTERN_CYCLES].read


def test_pwl_holds_levels_until_one_ns_after_the_edge():
    text = harness.pwl([0, 1, 1, 0], 1.8)
    points = [float(value) for value in text[4:-1].split()]
    times, volts = points[0::2], points[1::2]
    assert volts[0] == 0
    rise = times[volts.index(1.8)]
    assert abs(rise - (harness.edge_time(0) + harness.INPUT_DELAY + harness.EDGE)) < 1e-15


def test_probes_first_come_before_code_0_and_keep_every_read():
    read, codes, checks = harness.search_schedule(probes_first=True)
    kinds = [kind for kind, _, _ in checks]
    assert kinds[:4] == ["probe", "idle", "probe", "idle"]
    assert kinds.count("probe") == 2 and "probe" not in kinds[4:]
    for code in trim.CODES:
        assert sum(1 for kind, c, _ in checks if kind == "read" and c == code) == trim.READS_PER_CODE


@pytest.mark.parametrize("probes_first", [False, True])
def test_code_idles_precede_each_codes_reads(probes_first):
    read, codes, checks = harness.search_schedule(probes_first)
    idles = harness.code_idles(checks)
    assert [code for _, code, _ in idles] == list(trim.CODES)
    for kind, code, cycle in idles:
        assert kind == "idle" and read[cycle] == 0 and read[cycle + 1] == 1 and codes[cycle] == code


def analysis(lines):
    options = next(line for line in lines if line.startswith(".options")).split()[1:]
    tran = next(line for line in lines if line.startswith(".tran")).split()
    return options, (float(tran[4]) if len(tran) > 4 else None)


def test_races_run_at_the_tight_tolerance(monkeypatch):
    for name in harness.STUDY_PARAMETERS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    options, largest = analysis(harness.transient(1e-7, ["v(a)"], "deck"))
    assert "trtol=0.5" in options and "bypass=1" in options and largest == pytest.approx(1e-9)
    # a deck's own bound is kept
    assert analysis(harness.transient(1e-7, ["v(a)"], "deck", max_step=40e-12))[1] == pytest.approx(40e-12)


def test_the_pattern_runs_tighter_than_the_searches(monkeypatch, tmp_path):
    for name in harness.STUDY_PARAMETERS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* schematic cells\n")
    text, _ = macro.pattern_deck(harness.Conditions("tt", 1.8, tmp_path / "header.spice", netlist, tmp_path), 3)
    assert "trtol=0.25" in analysis(text.split("\n"))[0]


def test_energy_sweeps_keep_ngspice_tolerance(monkeypatch):
    for name in harness.STUDY_PARAMETERS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    options, largest = analysis(harness.transient(1e-7, ["v(a)"], "deck", setting=harness.ENERGY))
    assert not any(option.startswith("trtol") for option in options) and largest is None


def test_study_parameters_override_the_setting(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRTOL", "7")
    monkeypatch.setenv("SIGNOFF_MAX_STEP_PS", "100")
    monkeypatch.setenv("SIGNOFF_BYPASS", "0")
    options, largest = analysis(harness.transient(1e-7, ["v(a)"], "deck"))
    assert "trtol=7" in options and "bypass=1" not in options and largest == pytest.approx(1e-10)


def test_a_garbled_study_parameter_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRTOL", "tight")
    with pytest.raises(ValueError):
        harness.transient(1e-7, ["v(a)"], "deck")
