"""Hold static noise margin from the butterfly of two half-cell transfer curves."""

import math
import os
import sys
from pathlib import Path

import numpy as np

FORCE_Q = "butterfly_force_q.txt"
FORCE_QB = "butterfly_force_qb.txt"
Q = "v(xcell.q)"
QB = "v(xcell.qb)"
MIN_POINTS = 10
MIN_SPAN = 0.9
MIN_OVERLAP = 0.5


class CurveError(Exception):
    pass


def read_curve(path, forced, free):
    """Read one wrdata table (wr_vecnames, wr_singlescale) and return the forced and free columns."""
    path = Path(path)
    try:
        text = path.read_text(encoding="latin-1")
    except FileNotFoundError:
        raise CurveError(f"{path}: curve file not found") from None
    except OSError as err:
        raise CurveError(f"{path}: cannot read curve file ({err.strerror})") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise CurveError(f"{path}: curve file is empty")

    # header of vector names, then one row a sweep point
    names = [name.lower() for name in lines[0]]
    columns = {}
    for name in (forced, free):
        if name.lower() not in names:
            raise CurveError(f"{path}: no column {name!r}, the header has {' '.join(lines[0])!r}")
        columns[name] = names.index(name.lower())
    rows = lines[1:]
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MIN_POINTS} are needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise CurveError(f"{path}: line {number} has {len(row)} values, the header names "
                             f"{len(names)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        bad = next(value for row in rows for value in row if not _is_number(value))
        raise CurveError(f"{path}: non-numeric value {bad!r}") from None
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: the table holds a nan or an infinite value")

    x = table[:, columns[forced]]
    y = table[:, columns[free]]
    if np.any(np.diff(x) < 0):
        raise CurveError(f"{path}: {forced} does not rise steadily, so it is not the forced node")
    return x, y


def _is_number(value):
    try:
        float(value)
    except ValueError:
        return False
    return True


def _rotate(x, y, path):
    # Along a line of slope +1, w is constant and v measures the distance.
    w = (y - x) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    step = np.diff(w)
    if np.all(step < 0):
        return w[::-1], v[::-1]
    if np.all(step > 0):
        return w, v
    raise CurveError(f"{path}: the free node rises against the forced one, "
                     "so this is no inverter transfer curve")


def lobes(q_forced, qb_free, qb_forced, q_free, source="curves"):
    """Sides of the largest squares in the q = 0 and q = 1 lobes, in volts.

    The first curve is qb against a forced q, the second q against a forced qb, both in the
    (q, qb) plane. A square in a lobe has one corner on each curve on a line of slope +1, so its
    side is the distance between the curves along that line over the square root of 2.
    """
    q_forced, qb_free, qb_forced, q_free = (np.asarray(values, dtype=float)
                                            for values in (q_forced, qb_free, qb_forced, q_free))
    span = max(np.ptp(q_forced), np.ptp(qb_forced))
    for name, values in (("forced q", q_forced), ("forced qb", qb_forced)):
        if np.ptp(values) < MIN_SPAN * span:
            raise CurveError(f"{source}: the {name} sweep covers {np.ptp(values):.3g} V "
                             f"of {span:.3g} V")
    w_a, v_a = _rotate(q_forced, qb_free, f"{source} (forced q)")
    w_b, v_b = _rotate(q_free, qb_forced, f"{source} (forced qb)")

    low = max(w_a[0], w_b[0])
    high = min(w_a[-1], w_b[-1])
    if high - low < MIN_OVERLAP * span * math.sqrt(2):
        raise CurveError(f"{source}: the two curves overlap on {high - low:.3g} V of diagonal only")
    grid = np.unique(np.concatenate([w_a, w_b, [low, high]]))
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, w_a, v_a) - np.interp(grid, w_b, v_b)

    # The q = 0 lobe lies above the metastable point, where the forced-q curve is farther out.
    return float(np.max(gap) / math.sqrt(2)), float(np.max(-gap) / math.sqrt(2))


def hold_snm(folder):
    folder = Path(folder)
    q_forced, qb_free = read_curve(folder / FORCE_Q, Q, QB)
    qb_forced, q_free = read_curve(folder / FORCE_QB, QB, Q)
    return lobes(q_forced, qb_free, qb_forced, q_free, source=str(folder))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("snm: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lobe_q0, lobe_q1 = hold_snm(folder)
    except CurveError as err:
        print(f"snm: {err}", file=sys.stderr)
        return 1
    print(f"hold_lobe_q0_mv = {lobe_q0 * 1000:.1f}")
    print(f"hold_lobe_q1_mv = {lobe_q1 * 1000:.1f}")
    print(f"hold_snm_mv = {min(lobe_q0, lobe_q1) * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
