import importlib.util
from pathlib import Path

import pytest

from guarsyn import benchkit, fit

SCRIPT = Path(__file__).resolve().parents[1] / "scripts/pump_charge_order.py"
spec = importlib.util.spec_from_file_location("pump_charge_order", SCRIPT)
pump_charge_order = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump_charge_order)


def test_loop_order_repeats_the_windows_and_ends_at_zero():
    errors = pump_charge_order.loop_order(pump_charge_order.LOOP_PS)
    assert len(errors) == fit.CHARGE_POINTS
    assert errors[4] == pytest.approx(2101.0e-12) and errors[13] == pytest.approx(2101.0e-12)
    assert errors[-1] == 0.0


def test_loop_order_refuses_a_list_that_does_not_fill_the_deck():
    with pytest.raises(benchkit.BenchError, match="17 errors"):
        pump_charge_order.loop_order(pump_charge_order.LOOP_PS[:-1])


def test_extended_run_reaches_2_1_ns_on_both_sides():
    assert len(pump_charge_order.EXTENDED_PS) == fit.CHARGE_POINTS
    assert max(pump_charge_order.EXTENDED_PS) == 2100 and min(pump_charge_order.EXTENDED_PS) == -2100
