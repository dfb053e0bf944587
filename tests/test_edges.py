import numpy as np
import pytest

from meas.edges import (MeasureError, capture_margin, crossings, delay, first_crossing,
                        last_crossing, logic_at, value_at, worst)
from meas.raw import read_raw

NS = 1e-9
HALF = 0.9


@pytest.fixture(params=["binary", "ascii"])
def wave(request, raw_dir):
    return read_raw(raw_dir / f"edges_{request.param}.raw")


# edges from simulated waveforms

def test_crossings_both_polarities(wave):
    t = wave.scale
    assert first_crossing(t, wave["a"], HALF, "rise") == pytest.approx(2.000 * NS, rel=0.01)
    assert first_crossing(t, wave["a"], HALF, "fall") == pytest.approx(6.000 * NS, rel=0.01)
    assert first_crossing(t, wave["b"], HALF, "rise") == pytest.approx(3.250 * NS, rel=0.01)
    assert first_crossing(t, wave["b"], HALF, "fall") == pytest.approx(7.250 * NS, rel=0.01)
    assert first_crossing(t, wave["c"], HALF, "fall") == pytest.approx(4.500 * NS, rel=0.01)
    assert first_crossing(t, wave["half"], HALF / 2, "rise") == pytest.approx(2.000 * NS, rel=0.01)


def test_crossing_lists_and_windows(wave):
    t, a = wave.scale, wave["a"]
    assert crossings(t, a, HALF) == pytest.approx([2 * NS, 6 * NS], rel=0.01)
    assert crossings(t, a, HALF, "rise") == pytest.approx([2 * NS], rel=0.01)
    assert crossings(t, a, HALF, stop=5 * NS) == pytest.approx([2 * NS], rel=0.01)
    assert crossings(t, a, HALF, start=2.5 * NS, stop=5 * NS).size == 0
    assert first_crossing(t, a, HALF, "either", start=3 * NS) == pytest.approx(6 * NS, rel=0.01)
    assert last_crossing(t, a, HALF, "either") == pytest.approx(6 * NS, rel=0.01)
    assert last_crossing(t, a, HALF, "rise") == pytest.approx(2 * NS, rel=0.01)


def test_delay_both_polarities(wave):
    t, a, b = wave.scale, wave["a"], wave["b"]
    assert delay(t, a, b, HALF, HALF, "rise", "rise") == pytest.approx(1.25 * NS, rel=0.01)
    assert delay(t, a, b, HALF, HALF, "fall", "fall") == pytest.approx(1.25 * NS, rel=0.01)
    assert delay(t, a, b, HALF, HALF, "either", "either", start=5 * NS) == pytest.approx(
        1.25 * NS, rel=0.01)
    assert delay(t, a, wave["c"], HALF, HALF, "rise", "fall") == pytest.approx(2.5 * NS, rel=0.01)


def test_swapped_edges_do_not_pass(wave):
    t, a, b = wave.scale, wave["a"], wave["b"]

    # c never rises
    with pytest.raises(MeasureError, match="no rise crossing of 0.9"):
        first_crossing(t, wave["c"], HALF, "rise")

    # b measured to a: a has no rise after b's
    with pytest.raises(MeasureError, match="rise"):
        delay(t, b, a, HALF, HALF, "rise", "rise")

    # a rise to b fall picks b's later edge
    wrong = delay(t, a, b, HALF, HALF, "rise", "fall")
    assert wrong == pytest.approx(5.25 * NS, rel=0.01)
    assert wrong != pytest.approx(1.25 * NS, rel=0.01)


def test_window_in_message(wave):
    with pytest.raises(MeasureError, match=r"no fall crossing of 0.9 in 7e-09 s to 9e-09 s"):
        first_crossing(wave.scale, wave["a"], HALF, "fall", start=7 * NS, stop=9 * NS)


def test_delay_stop(wave):
    with pytest.raises(MeasureError):
        delay(wave.scale, wave["a"], wave["b"], HALF, HALF, "rise", "rise", stop=3 * NS)


# edges from arrays

RAMP_T = np.linspace(0.0, 10.0, 11)
RAMP_V = 0.18 * RAMP_T


def test_interpolated_crossing():
    assert crossings([0.0, 1.0], [0.0, 1.8], 0.45) == pytest.approx([0.25])
    assert first_crossing(RAMP_T, RAMP_V, 0.9, "rise") == pytest.approx(5.0)
    assert first_crossing(RAMP_T, RAMP_V, 0.99, "rise") == pytest.approx(5.5)


def test_sample_on_level():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.9, 1.8, 0.9, 0.0]
    assert crossings(t, v, 0.9, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 0.9, "fall") == pytest.approx([3.0])


def test_bad_direction():
    with pytest.raises(ValueError):
        crossings(RAMP_T, RAMP_V, 0.9, "up")


def test_value_at():
    assert value_at(RAMP_T, RAMP_V, 2.5) == pytest.approx(0.45)
    assert value_at(RAMP_T, RAMP_V, 10.0) == pytest.approx(1.8)
    with pytest.raises(MeasureError, match="outside"):
        value_at(RAMP_T, RAMP_V, 10.5)
    with pytest.raises(MeasureError, match="outside"):
        value_at(RAMP_T, RAMP_V, -0.1)


def test_logic_at():
    assert logic_at(RAMP_T, RAMP_V, 9.0, 1.8) == 1
    assert logic_at(RAMP_T, RAMP_V, 1.0, 1.8) == 0
    with pytest.raises(MeasureError, match="undefined level 0.900 V"):
        logic_at(RAMP_T, RAMP_V, 5.0, 1.8)


def test_worst_in_both_orders():
    assert worst([1.0, 3.0]) == (3.0, 1)
    assert worst([3.0, 1.0]) == (3.0, 0)
    assert worst([1.0, 3.0], largest=False) == (1.0, 0)
    assert worst([3.0, 1.0], largest=False) == (1.0, 1)
    assert worst([-2.0, 0.5, -7.0]) == (0.5, 1)
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError, match="NaN"):
        worst([1.0, float("nan"), 3.0])


def test_capture_margin():
    assert capture_margin(5.0, [3.0, 4.2]) == pytest.approx(0.8)
    assert capture_margin(5.0, [4.2, 3.0]) == pytest.approx(0.8)
    assert capture_margin(4.0, [3.0, 4.2]) == pytest.approx(-0.2)
    with pytest.raises(MeasureError):
        capture_margin(5.0, [])
