import numpy as np
import pytest

from guarsyn import operating, tencycle
from guarsyn.benchkit import NINT, BenchError


# FORCED LIST

def test_forced_list_gives_errors_of_both_signs():
    running = np.cumsum(np.array(tencycle.FORCED) - NINT)
    assert list(running) == [0, 0, -5, 0, 5, 0, 0, -1, 3]


# PHASE ERRORS

def test_phase_errors_take_the_nearest_divider_edge():
    ref = np.array([10e-9, 20e-9, 30e-9])
    div = np.array([0.4e-9, 10.5e-9, 17.9e-9, 30.0e-9, 39e-9])
    assert tencycle.phase_errors(ref, div) == pytest.approx([0.5e-9, -2.1e-9, 0.0], abs=1e-15)


def test_phase_errors_refuse_missing_edges():
    with pytest.raises(BenchError):
        tencycle.phase_errors([10e-9], [])
    with pytest.raises(BenchError):
        tencycle.phase_errors([10e-9, np.nan], [10e-9])


# CORRECTIONS

def test_corrections_counted_apart_with_their_signs():
    errors = [0.0, -2085.0, 40.0, 2085.0, -35.0, 29.0, -417.0]
    charges = [-1e-15, -2e-13, 5e-15, 2e-13, 3e-15, 1e-15, 4e-14]
    judged = tencycle.judge_corrections(errors, charges, 30.0)
    assert judged == {"up_judged": 2, "up_wrong": 0, "down_judged": 3, "down_wrong": 2}


def test_corrections_with_every_sign_reversed_are_all_wrong():
    errors = [-2085.0, 2085.0, -417.0, 417.0]
    charges = [2e-13, -2e-13, 4e-14, -4e-14]
    judged = tencycle.judge_corrections(errors, charges, 30.0)
    assert judged == {"up_judged": 2, "up_wrong": 2, "down_judged": 2, "down_wrong": 2}


def test_a_zero_charge_is_a_wrong_correction():
    judged = tencycle.judge_corrections([500.0, -500.0], [0.0, 0.0], 30.0)
    assert judged["up_wrong"] == 1 and judged["down_wrong"] == 1


def test_corrections_refuse_garbled_input():
    with pytest.raises(BenchError):
        tencycle.judge_corrections([100.0, -100.0], [1e-15], 30.0)
    with pytest.raises(BenchError):
        tencycle.judge_corrections([100.0, np.nan], [1e-15, -1e-15], 30.0)
    with pytest.raises(BenchError):
        tencycle.judge_corrections([], [], 30.0)


# CHARGES AND PULSES

def test_output_current_takes_the_sign_of_each_gate_pair():
    up_gates = np.array([100e-6, 0.0, 5e-6])
    down_gates = np.array([0.0, 90e-6, 5e-6])
    up_node = np.array([0.95, 0.80, 0.70])
    down_node = np.array([0.70, 0.75, 0.95])
    out = np.full(3, 0.85)
    current = tencycle.output_current(up_gates, up_node, down_gates, down_node, out)
    assert current == pytest.approx([100e-6, -90e-6, -5e-6 + 5e-6], abs=1e-15)
    with pytest.raises(BenchError):
        tencycle.output_current(up_gates, up_node[:2], down_gates, down_node, out)


def test_window_charge_known_answer_and_range():
    time_axis = np.linspace(0, 10e-9, 1001)
    current = np.where((time_axis >= 2e-9) & (time_axis <= 4e-9), -100e-6, 0.0)
    assert tencycle.window_charge(time_axis, current, 0, 10e-9) == pytest.approx(-2e-13, rel=0.01)
    assert tencycle.window_charge(time_axis, current, 3e-9, 10e-9) == pytest.approx(-1e-13, rel=0.01)
    with pytest.raises(BenchError):
        tencycle.window_charge(time_axis, current, 5e-9, 11e-9)


def test_active_time_of_a_pulse_with_sloped_edges():
    time_axis = np.array([0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 10e-9])
    signal = np.array([0, 0, 1.8, 1.8, 0, 0])
    assert tencycle.active_time(time_axis, signal, 0.9, 0, 10e-9) == pytest.approx(2e-9, rel=1e-9)
    assert tencycle.active_time(time_axis, signal, 0.9, 0, 10e-9, high=False) == pytest.approx(8e-9, rel=1e-9)
    assert tencycle.active_time(time_axis, signal, 0.9, 2e-9, 10e-9) == pytest.approx(1.05e-9, rel=1e-9)


def test_pump_current_is_the_slope_so_edge_charge_drops_out():
    widths = np.array([0.12e-9, 0.13e-9, 2.2e-9, 0.12e-9, 1.35e-9])
    charges = 95e-6 * widths + 5e-15
    assert tencycle.pump_current(charges, widths, 1e-9) == pytest.approx(95e-6, rel=1e-9)
    assert tencycle.pump_current(charges[::-1], widths[::-1], 1e-9) == pytest.approx(95e-6, rel=1e-9)


def test_pump_current_refuses_narrow_or_garbled_pulses():
    with pytest.raises(BenchError, match="spread"):
        tencycle.pump_current([1.2e-14, 1.3e-14], [0.12e-9, 0.13e-9], 1e-9)
    with pytest.raises(BenchError):
        tencycle.pump_current([1.2e-14, 2e-13], [0.12e-9], 1e-9)
    with pytest.raises(BenchError):
        tencycle.pump_current([1.2e-14, np.nan], [0.12e-9, 2.2e-9], 1e-9)


# VERDICT

PASSING = {"count_cycles": 11, "count_errors": 0, "up_judged": 2, "up_wrong": 0, "down_judged": 3,
           "down_wrong": 0, "start_error_ppm": -2.5}


@pytest.mark.parametrize("change", [{}, {"start_error_ppm": 49.0}, {"start_error_ppm": -49.0}])
def test_verdict_passes(change):
    assert tencycle.verdict({**PASSING, **change}) == 1


@pytest.mark.parametrize("change", [{"count_cycles": 9}, {"count_errors": 1}, {"up_judged": 1}, {"down_judged": 1},
                                    {"up_wrong": 1}, {"down_wrong": 1}, {"start_error_ppm": 51.0},
                                    {"start_error_ppm": -51.0}, {"start_error_ppm": float("nan")}])
def test_verdict_fails(change):
    assert tencycle.verdict({**PASSING, **change}) == 0


def test_verdict_refuses_a_missing_figure():
    figures = dict(PASSING)
    del figures["down_wrong"]
    with pytest.raises(BenchError, match="down_wrong"):
        tencycle.verdict(figures)


# OPERATING POINTS

RAW = """Title: op
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(ib_cp)\tvoltage
\t1\ti(vdd)\tcurrent
\t2\tv(xbias.nb)\tvoltage
\t3\tv(vhold)\tvoltage
Values:
 0\t1.250000e+00
\t-2.000000e-04
\t6.100000e-01
\t9.000000e-01
"""


def test_operating_point_read_from_a_raw_file(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert operating.read_operating_point(path) == {"ib_cp": 1.25, "xbias.nb": 0.61, "vhold": 0.9}


def test_operating_point_refuses_a_short_or_missing_file(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(BenchError):
        operating.read_operating_point(path)
    with pytest.raises(BenchError):
        operating.read_operating_point(tmp_path / "none.raw")


def test_deck_nodes_map_to_the_loop_deck():
    instances, nets = operating.OWNERS["op_pump"]
    assert operating.top_name("xbias.nb", instances, nets) == "xtop.xbias.nb"
    assert operating.top_name("ib_cp", instances, nets) == "xtop.ib_cp"
    assert operating.top_name("xvco.top", instances, nets) is None
    assert operating.top_name("vhold", instances, nets) is None
    instances, nets = operating.OWNERS["op_divider"]
    assert operating.top_name("div_clk", instances, nets) == "div_clk"


def test_initial_conditions_balance_the_tank_and_kick_the_varactors():
    points = {name: {} for name in operating.OWNERS}
    points["op_pump"] = {"xbias.nb": 0.61, "xlf.c1_top": 0.9}
    points["op_oscillator"] = {"tankp": 1.3, "tankn": 1.3, "xcoil.winding": 1.3, "xvco.gatelp": 1.1,
                               "xvco.gateln": 1.1, "xvco.gatehp": 1.8, "xvco.gatehn": 1.8}
    values = operating.initial_conditions(points, 0.95)
    assert values["xtop.xbias.nb"] == 0.61
    assert values["xtop.xlf.c1_top"] == values["xtop.vctrl"] == values["xtop.cp_out"] == 0.95
    assert values["xtop.tankp"] == values["xtop.tankn"] == 1.3
    assert "xtop.xcoil.winding" not in values
    kick = operating.VARACTOR_KICK_V
    assert values["xtop.xvco.gatelp"] - values["xtop.xvco.gateln"] == pytest.approx(2 * kick)
    assert values["xtop.xvco.gatehp"] - values["xtop.xvco.gatehn"] == pytest.approx(2 * kick)
    del points["op_divider"]
    with pytest.raises(BenchError, match="op_divider"):
        operating.initial_conditions(points, 0.95)
