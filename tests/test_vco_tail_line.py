import importlib.util
from pathlib import Path

import numpy as np
import pytest

from guarsyn import budget

SCRIPT = Path(__file__).resolve().parents[1] / "scripts/vco_tail_line.py"
spec = importlib.util.spec_from_file_location("vco_tail_line", SCRIPT)
vco_tail_line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco_tail_line)

GRID = budget.GRID
FREQUENCIES = np.geomspace(1e3, 1e8, 51)
BIAS = 1e-21 * (1 + 1e5 / FREQUENCIES)


def line(curve):
    return budget.integrate(GRID, curve)


def test_tail_that_is_the_mirrored_bias_leaves_the_line_alone():
    curve = 1e-30 / GRID
    same = vco_tail_line.tail_referred(curve, GRID, (FREQUENCIES, 60 ** 2 * BIAS), 60, (FREQUENCIES, BIAS))
    assert line(same) == pytest.approx(line(curve), rel=1e-6)


def test_four_times_the_tail_density_doubles_the_line_and_a_larger_gain_lowers_it():
    curve = 1e-30 / GRID
    double = vco_tail_line.tail_referred(curve, GRID, (FREQUENCIES, 4 * 60 ** 2 * BIAS), 60, (FREQUENCIES, BIAS))
    assert line(double) == pytest.approx(2 * line(curve), rel=1e-6)
    lower = vco_tail_line.tail_referred(curve, GRID, (FREQUENCIES, 60 ** 2 * BIAS), 120, (FREQUENCIES, BIAS))
    assert line(lower) == pytest.approx(0.5 * line(curve), rel=1e-6)


def test_a_single_pole_on_the_tail_takes_the_line_down_at_high_offsets_only():
    curve = 1e-30 * np.ones_like(GRID)
    pole = 60 ** 2 * BIAS / (1 + (FREQUENCIES / 10e3) ** 2)
    filtered = vco_tail_line.tail_referred(curve, GRID, (FREQUENCIES, pole), 60, (FREQUENCIES, BIAS))
    assert filtered[0] == pytest.approx(0.5 * curve[0], rel=0.02)
    assert filtered[-1] == pytest.approx(curve[-1] * (10e3 / GRID[-1]) ** 2, rel=0.02)


@pytest.mark.parametrize("tail, gain, bias", [
    ((FREQUENCIES, 60 ** 2 * BIAS), 0, (FREQUENCIES, BIAS)),
    ((FREQUENCIES[:1], BIAS[:1]), 60, (FREQUENCIES, BIAS)),
    ((FREQUENCIES, BIAS), 60, (FREQUENCIES, np.zeros_like(BIAS))),
    ((FREQUENCIES, BIAS[:-1]), 60, (FREQUENCIES, BIAS)),
])
def test_a_missing_or_garbled_input_fails(tail, gain, bias):
    with pytest.raises(budget.BudgetError):
        vco_tail_line.tail_referred(np.ones_like(GRID), GRID, tail, gain, bias)


def test_a_missing_figure_fails():
    with pytest.raises(budget.BudgetError):
        vco_tail_line.figure("tail_corner_khz = 7.3\n", "mirror_gain")
    assert vco_tail_line.figure("mirror_gain = 48.56\n", "mirror_gain") == pytest.approx(48.56)
