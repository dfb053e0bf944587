import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas.snm import FORCE_Q, FORCE_QB, CurveError, hold_snm, lobes, main, read_curve

CASES = Path(__file__).parent / "cases"
VDD = 1.8
SWEEP = np.linspace(0.0, VDD, 901)


def step(forced, trip):
    """Ideal inverter: the supply below the trip point, 0 above, with the step as a vertical edge."""
    low = forced[forced < trip]
    high = forced[forced > trip]
    x = np.concatenate([low, [trip, trip], high])
    y = np.concatenate([np.full(low.size, VDD), [VDD, 0.0], np.zeros(high.size)])
    return x, y


def ramp(forced, trip, half_width):
    """Inverter falling linearly from the supply to 0 across trip +- half_width."""
    return forced, np.clip(VDD / 2 - (forced - trip) * VDD / (2 * half_width), 0.0, VDD)


def write_table(path, q, qb):
    lines = [" v-sweep           v(xcell.q)        v(xcell.qb)      "]
    forced = q if path.name == FORCE_Q else qb
    lines += [f" {s:.10e}  {a:.10e}  {b:.10e} " for s, a, b in zip(forced, q, qb)]
    path.write_text("\n".join(lines) + "\n")


def write_butterfly(folder, curve_q, curve_qb):
    """curve_q: qb against a forced q; curve_qb: q against a forced qb."""
    q_forced, qb_free = curve_q
    qb_forced, q_free = curve_qb
    write_table(folder / FORCE_Q, q_forced, qb_free)
    write_table(folder / FORCE_QB, q_free, qb_forced)


def dense(*columns, points=20):
    index = np.arange(len(columns[0]))
    fine = np.linspace(0, index[-1], index[-1] * points + 1)
    return [np.interp(fine, index, column) for column in columns]


def brute_lobes(q_forced, qb_free, qb_forced, q_free):
    """Largest squares found by trying corners all along one curve and every side length."""
    top = max(q_forced[-1], qb_forced[-1])
    sides = np.linspace(0.0, top, 2001)

    def largest(fits):
        out = np.where(fits.all(axis=1), sides.size, np.argmin(fits, axis=1))
        return sides[np.maximum(out - 1, 0)].max()

    # q = 0 lobe: lower left corner on the forced-qb curve, upper right one under the other
    y0, x0 = (column[:, None] for column in dense(qb_forced, q_free))
    lobe_q0 = largest(y0 + sides <= np.interp(x0 + sides, q_forced, qb_free, right=-1.0))

    # q = 1 lobe: lower left corner on the forced-q curve
    x0, y0 = (column[:, None] for column in dense(q_forced, qb_free))
    lobe_q1 = largest(x0 + sides <= np.interp(y0 + sides, qb_forced, q_free, right=-1.0))
    return lobe_q0, lobe_q1


# known butterflies

def test_ideal_steps_give_half_the_supply(tmp_path):
    write_butterfly(tmp_path, step(SWEEP, VDD / 2), step(SWEEP, VDD / 2))
    lobe_q0, lobe_q1 = hold_snm(tmp_path)
    assert lobe_q0 == pytest.approx(0.9, abs=1e-3)
    assert lobe_q1 == pytest.approx(0.9, abs=1e-3)


def test_finite_gain_loses_the_half_width(tmp_path):
    # A symmetric pair of linear inverters of gain 3: the square stands on the corner of the
    # other curve, so each side is VDD/2 less the half width.
    write_butterfly(tmp_path, ramp(SWEEP, 0.9, 0.3), ramp(SWEEP, 0.9, 0.3))
    lobe_q0, lobe_q1 = hold_snm(tmp_path)
    assert lobe_q0 == pytest.approx(0.6, abs=1e-3)
    assert lobe_q1 == pytest.approx(0.6, abs=1e-3)


def test_asymmetric_steps_take_the_smaller_lobe_in_both_orders(tmp_path, capsys):
    # forced-q curve trips at a, forced-qb curve at b: the lobes are min(a, VDD - b) for q = 0
    # and min(VDD - a, b) for q = 1
    write_butterfly(tmp_path, step(SWEEP, 0.6), step(SWEEP, 0.9))
    assert hold_snm(tmp_path) == pytest.approx((0.6, 0.9), abs=1e-3)
    assert main([str(tmp_path)]) == 0
    assert "hold_snm_mv = 600.0" in capsys.readouterr().out

    write_butterfly(tmp_path, step(SWEEP, 0.9), step(SWEEP, 0.6))
    assert hold_snm(tmp_path) == pytest.approx((0.9, 0.6), abs=1e-3)
    assert main([str(tmp_path)]) == 0
    assert "hold_snm_mv = 600.0" in capsys.readouterr().out


def test_asymmetric_ramps_match_a_brute_force_search():
    q_forced, qb_free = ramp(SWEEP, 0.7, 0.2)
    qb_forced, q_free = ramp(SWEEP, 1.0, 0.35)
    found = lobes(q_forced, qb_free, qb_forced, q_free)
    expected = brute_lobes(q_forced, qb_free, qb_forced, q_free)
    assert found == pytest.approx(expected, abs=2e-3)
    assert abs(found[0] - found[1]) > 0.1


def test_cell_with_one_state_has_no_margin(tmp_path, capsys):
    # qb never rises above 0.54 V, so only q = 1 is stable. Its square stands on the sloped
    # curve at x0 with side VDD - x0 = 0.9 - 0.3 (VDD - x0), that is 0.9 / 1.3.
    q_forced = SWEEP
    write_butterfly(tmp_path, (q_forced, 0.3 * (VDD - q_forced)), step(SWEEP, 0.9))
    lobe_q0, lobe_q1 = hold_snm(tmp_path)
    assert lobe_q0 <= 1e-3
    assert lobe_q1 == pytest.approx(0.9 / 1.3, abs=1e-3)
    assert main([str(tmp_path)]) == 0
    printed = re.search(r"hold_snm_mv = (\S+)", capsys.readouterr().out)
    assert float(printed.group(1)) <= 1.0


# curves written by the bench

def test_simulated_curves_match_a_brute_force_search(tmp_path):
    shutil.copy(CASES / "snm_ngspice_force_q.txt", tmp_path / FORCE_Q)
    shutil.copy(CASES / "snm_ngspice_force_qb.txt", tmp_path / FORCE_QB)
    q_forced, qb_free = read_curve(tmp_path / FORCE_Q, "v(xcell.q)", "v(xcell.qb)")
    qb_forced, q_free = read_curve(tmp_path / FORCE_QB, "v(xcell.qb)", "v(xcell.q)")
    assert q_forced[-1] == pytest.approx(1.71, abs=1e-3)
    assert qb_forced[-1] == pytest.approx(1.71, abs=1e-3)
    found = hold_snm(tmp_path)
    assert found == pytest.approx(brute_lobes(q_forced, qb_free, qb_forced, q_free), abs=2e-3)
    assert 0.3 < min(found) < 0.855


def test_swapped_files_fail(tmp_path):
    shutil.copy(CASES / "snm_ngspice_force_q.txt", tmp_path / FORCE_QB)
    shutil.copy(CASES / "snm_ngspice_force_qb.txt", tmp_path / FORCE_Q)
    with pytest.raises(CurveError, match="does not rise steadily"):
        hold_snm(tmp_path)


def test_partial_sweep_fails(tmp_path):
    q_forced, qb_free = step(SWEEP, 0.9)
    keep = q_forced < 0.8
    write_butterfly(tmp_path, (q_forced[keep], qb_free[keep]), step(SWEEP, 0.9))
    with pytest.raises(CurveError, match="sweep covers"):
        hold_snm(tmp_path)


# unusable files

def test_missing_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "snm_ngspice_force_q.txt", tmp_path / FORCE_Q)
    with pytest.raises(CurveError, match="not found"):
        hold_snm(tmp_path)
    assert main([str(tmp_path)]) != 0
    assert "hold_snm_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("snm_empty.txt", "is empty"),
    ("snm_garbled.txt", "non-numeric value '1.199[?]105889e-01'"),
    ("snm_truncated.txt", "line 41 has 2 values"),
])
def test_unusable_file_fails(tmp_path, capsys, case, message):
    shutil.copy(CASES / "snm_ngspice_force_q.txt", tmp_path / FORCE_Q)
    shutil.copy(CASES / case, tmp_path / FORCE_QB)
    with pytest.raises(CurveError, match=message):
        hold_snm(tmp_path)
    assert main([str(tmp_path)]) != 0
    assert "hold_snm_mv" not in capsys.readouterr().out


def test_missing_column_fails(tmp_path):
    path = tmp_path / FORCE_Q
    path.write_text("v-sweep v(q) v(qb)\n" + "0 0 1.8\n" * 20)
    with pytest.raises(CurveError, match="no column 'v\\(xcell.q\\)'"):
        read_curve(path, "v(xcell.q)", "v(xcell.qb)")


def test_nan_fails(tmp_path):
    q_forced, qb_free = step(SWEEP, 0.9)
    qb_free[100] = np.nan
    write_butterfly(tmp_path, (q_forced, qb_free), step(SWEEP, 0.9))
    with pytest.raises(CurveError, match="nan"):
        hold_snm(tmp_path)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) != 0
