import numpy as np
import pytest

from benches.harness import SimulationError
from benches.model import cycle_energy, figures, median
from meas.edges import MeasureError

NAMES = ("clk_to_q_ns", "q_errors", "model_code", "model_first_pass")
RUN = ("read 1 clk_to_q_ns = 2.30 margin_ns = 0.85\n"
       "clk_to_q_ns = 2.3500\nq_errors = 0\nmodel_code = 4\nmodel_first_pass = 3\n")


def test_model_run_figures():
    assert figures(RUN, NAMES) == {"clk_to_q_ns": 2.35, "q_errors": 0, "model_code": 4, "model_first_pass": 3}


def test_per_read_lines_are_not_the_figure():
    found = figures(RUN, ("clk_to_q_ns",))
    assert found["clk_to_q_ns"] == 2.35


@pytest.mark.parametrize("text", [
    RUN.replace("model_code = 4\n", ""),
    RUN + "model_code = 5\n",
    RUN.replace("q_errors = 0", "q_errors = none"),
    "",
])
def test_missing_doubled_or_garbled(text):
    with pytest.raises((SimulationError, ValueError)):
        figures(text, NAMES)


def test_energy_of_a_supply_delivering_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -1e-3)
    assert cycle_energy(time, current, 1.8, 0, 10e-9) == pytest.approx(1.8 * 1e-3 * 10e-9)


def test_energy_window():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -2e-3, 0.0)
    assert cycle_energy(time, current, 1.0, 5e-9, 10e-9) == pytest.approx(0, abs=1e-15)


def test_median_needs_values():
    assert median([1.0, 3.0, 2.0], "x") == 2.0
    with pytest.raises(MeasureError, match="no x measured"):
        median([], "x")
