"""Edge, level and margin measurements on sampled waveforms."""

import numpy as np

DIRECTIONS = ("rise", "fall", "either")


class MeasureError(Exception):
    pass


def _window(start, stop):
    if start is None and stop is None:
        return "the whole run"
    low = "start" if start is None else f"{start:.4g} s"
    high = "end" if stop is None else f"{stop:.4g} s"
    return f"{low} to {high}"


def crossings(t, v, level, direction="either", start=None, stop=None):
    """Times at which v crosses level, interpolated linearly between samples."""
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, not {direction!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and waveform differ in shape: {t.shape} and {v.shape}")

    # A sample exactly at the level counts as high, so rises and falls alternate.
    offset = v - level
    high = offset >= 0
    rise = ~high[:-1] & high[1:]
    fall = high[:-1] & ~high[1:]
    if direction == "rise":
        segments = np.flatnonzero(rise)
    elif direction == "fall":
        segments = np.flatnonzero(fall)
    else:
        segments = np.flatnonzero(rise | fall)

    before = offset[segments]
    after = offset[segments + 1]
    times = t[segments] + (t[segments + 1] - t[segments]) * before / (before - after)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def first_crossing(t, v, level, direction, start=None, stop=None):
    times = crossings(t, v, level, direction, start, stop)
    if times.size == 0:
        raise MeasureError(f"no {direction} crossing of {level:.4g} in {_window(start, stop)}")
    return float(times[0])


def last_crossing(t, v, level, direction, start=None, stop=None):
    times = crossings(t, v, level, direction, start, stop)
    if times.size == 0:
        raise MeasureError(f"no {direction} crossing of {level:.4g} in {_window(start, stop)}")
    return float(times[-1])


def delay(t, a, b, level_a, level_b, edge_a, edge_b, start=None, stop=None):
    """Time from the first edge of a to the next edge of b, never negative."""
    launch = first_crossing(t, a, level_a, edge_a, start, stop)
    arrival = first_crossing(t, b, level_b, edge_b, launch, stop)
    return arrival - launch


def value_at(t, v, when):
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:.4g} s is outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, np.asarray(v, dtype=float)))


def logic_at(t, v, when, vdd):
    level = value_at(t, v, when)
    if level > 0.7 * vdd:
        return 1
    if level < 0.3 * vdd:
        return 0
    raise MeasureError(f"undefined level {level:.3f} V at {when:.4g} s with vdd {vdd:.3g} V")


def worst(values, largest=True):
    """The largest (or smallest) value and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to take the worst of")
    if np.isnan(values).any():
        raise MeasureError(f"NaN at index {int(np.flatnonzero(np.isnan(values))[0])}")
    index = int(np.argmax(values) if largest else np.argmin(values))
    return float(values[index]), index


def capture_margin(strobe_time, arrival_times):
    """Strobe time minus the latest arrival."""
    if len(arrival_times) == 0:
        raise MeasureError("no arrival times for the capture margin")
    latest, _ = worst(arrival_times, largest=True)
    return strobe_time - latest
