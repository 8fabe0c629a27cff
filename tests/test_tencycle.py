import numpy as np
import pytest

from guarsyn import operating, tencycle
from guarsyn.benchkit import NINT, VCTRL_POINTS, BenchError, figures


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


def test_window_figures_named_from_the_first_enabled_window():
    result = tencycle.window_figures([1.5, -2085.0], [1.9e-15, -1.96e-13], [1.7e-15, -1.9e-13], [0.87, 0.81])
    assert result == pytest.approx({
        "tencycle_window_1_error_ps": 1.5, "tencycle_window_1_charge_fc": 1.9, "tencycle_window_1_output_fc": 1.7,
        "tencycle_window_1_pump_v": 0.87, "tencycle_window_2_error_ps": -2085.0, "tencycle_window_2_charge_fc": -196.0,
        "tencycle_window_2_output_fc": -190.0, "tencycle_window_2_pump_v": 0.81})
    with pytest.raises(BenchError):
        tencycle.window_figures([1.5, -2085.0], [1.9e-15, -1.96e-13], [1.7e-15], [0.87, 0.81])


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
           "down_wrong": 0, "start_error_ppm": -2.5, "fcount_error_counts": 0}


@pytest.mark.parametrize("change", [{}, {"start_error_ppm": 49.0}, {"start_error_ppm": -49.0},
                                    {"fcount_error_counts": 1}, {"fcount_error_counts": -1}])
def test_verdict_passes(change):
    assert tencycle.verdict({**PASSING, **change}) == 1


@pytest.mark.parametrize("change", [{"count_cycles": 9}, {"count_errors": 1}, {"up_judged": 1}, {"down_judged": 1},
                                    {"up_wrong": 1}, {"down_wrong": 1}, {"start_error_ppm": 51.0},
                                    {"start_error_ppm": -51.0}, {"start_error_ppm": float("nan")},
                                    {"fcount_error_counts": 2}, {"fcount_error_counts": -2},
                                    {"fcount_error_counts": -32}])
def test_verdict_fails(change):
    assert tencycle.verdict({**PASSING, **change}) == 0


@pytest.mark.parametrize("name", ["down_wrong", "fcount_error_counts"])
def test_verdict_refuses_a_missing_figure(name):
    figures_of_run = dict(PASSING)
    del figures_of_run[name]
    with pytest.raises(BenchError, match=name):
        tencycle.verdict(figures_of_run)


# OSCILLATOR GAIN

# 2.30 GHz at 0.45 V rising 500 MHz/V, so 2.45 GHz at 0.75 V
TABLE = 2.3e9 + 0.5e9 * (VCTRL_POINTS - 0.45)


def gain_pair(deck_slope=475e6, offset=-9.6e6, drift=0.002):
    return [{"preset_v": preset, "preroll_vctrl_v": preset + drift,
             "preroll_vco_hz": 2.45e9 + offset + deck_slope * (preset + drift - 0.75)}
            for preset in (0.73, 0.77)]


def test_oscillator_gain_known_answer():
    gain = tencycle.oscillator_gain(gain_pair(), TABLE, 0.75)
    assert gain["kvco_deck_mhz_per_v"] == pytest.approx(475.0)
    assert gain["kvco_table_mhz_per_v"] == pytest.approx(500.0)
    assert gain["kvco_gap_pct"] == pytest.approx(5.0)
    # offset from the table at the preset's own end point, 0.752 V
    assert gain["offset_hz"] == pytest.approx(-9.6e6 + (475e6 - 500e6) * 0.002)
    assert gain["drift_v"] == pytest.approx(0.002)


def test_oscillator_gain_gap_takes_the_size_of_the_difference():
    assert tencycle.oscillator_gain(gain_pair(deck_slope=525e6), TABLE, 0.75)["kvco_gap_pct"] == pytest.approx(5.0)
    assert tencycle.oscillator_gain(gain_pair(deck_slope=500e6), TABLE, 0.75)["kvco_gap_pct"] == pytest.approx(0.0)


def test_oscillator_gain_offset_interpolated_between_the_pair():
    pair = gain_pair()
    pair[1]["preroll_vco_hz"] += 4e6
    gain = tencycle.oscillator_gain(pair, TABLE, 0.76)
    # three quarters of the way from the low run to the high one, end point 0.762 V
    assert gain["offset_hz"] == pytest.approx(-9.6e6 - 25e6 * 0.012 + 3e6)
    assert gain["kvco_deck_mhz_per_v"] == pytest.approx(575.0)


def test_oscillator_gain_of_a_swapped_pair_is_the_same():
    forward = tencycle.oscillator_gain(gain_pair(), TABLE, 0.75)
    swapped = tencycle.oscillator_gain(gain_pair()[::-1], TABLE, 0.75)
    assert swapped == pytest.approx(forward)


def test_oscillator_gain_refuses_a_missing_or_garbled_figure():
    pair = gain_pair()
    del pair[1]["preroll_vco_hz"]
    with pytest.raises(BenchError, match="preroll_vco_hz"):
        tencycle.oscillator_gain(pair, TABLE, 0.75)
    pair = gain_pair()
    pair[0]["preroll_vctrl_v"] = float("nan")
    with pytest.raises(BenchError):
        tencycle.oscillator_gain(pair, TABLE, 0.75)
    with pytest.raises(BenchError):
        tencycle.oscillator_gain(gain_pair()[:1], TABLE, 0.75)


def test_oscillator_gain_refuses_a_pair_without_spread_or_a_preset_outside_it():
    pair = gain_pair()
    pair[1]["preroll_vctrl_v"] = pair[0]["preroll_vctrl_v"] + 0.005
    with pytest.raises(BenchError, match="too close"):
        tencycle.oscillator_gain(pair, TABLE, 0.75)
    with pytest.raises(BenchError, match="outside"):
        tencycle.oscillator_gain(gain_pair(), TABLE, 0.78)


# FREQUENCY COUNTER

def count_log(count, vdd=1.8, levels=None):
    lines = [f"fcount_level_{bit} = {vdd * ((count >> bit) & 1):.6g}" for bit in range(tencycle.FCOUNT_BITS)]
    for bit, text in (levels or {}).items():
        lines[bit] = f"fcount_level_{bit} = {text}"
    return "\n".join(lines) + "\n"


def test_count_decode_known_answer():
    assert tencycle.decode_count(figures(count_log(96)), 1.8) == 96
    assert tencycle.decode_count(figures(count_log(4095)), 1.8) == 4095
    assert tencycle.decode_count(figures(count_log(97, levels={0: "1.65", 4: "0.12"})), 1.8) == 97


@pytest.mark.parametrize("text", ["0.9", "0.2", "1.6"])
def test_count_decode_refuses_a_bit_off_the_rails(text):
    with pytest.raises(BenchError, match="count3 is at"):
        tencycle.decode_count(figures(count_log(96, levels={3: text})), 1.8)


def test_count_decode_refuses_a_garbled_or_missing_bit():
    with pytest.raises(BenchError, match="count6"):
        tencycle.decode_count(figures(count_log(96, levels={6: "1.8 V"})), 1.8)
    values = figures(count_log(96))
    del values["fcount_level_11"]
    with pytest.raises(BenchError, match="count11"):
        tencycle.decode_count(values, 1.8)
    with pytest.raises(BenchError, match="count0"):
        tencycle.decode_count({}, 1.8)


def square(time_axis, period, delay, vdd=1.8):
    return np.where(((time_axis - delay) % period) < period / 2, vdd, 0.0)


def test_window_edges_count_half_between_the_en_edges():
    time_axis = np.arange(0, 100e-9, 1e-12)
    half = square(time_axis, 1 / 1.2e9, 0.1e-9)          # rising at 0.1 ns + k/1.2 GHz
    enable = np.where((time_axis > 10.3e-9) & (time_axis < 90.3e-9), 1.8, 0.0)
    # rising edges from k = 13 (10.93 ns) to k = 108 (90.1 ns)
    assert tencycle.window_edges(time_axis, half, enable, 1.8) == 96


def test_window_edges_refuse_a_missing_or_doubled_window():
    time_axis = np.arange(0, 50e-9, 1e-12)
    half = square(time_axis, 1 / 1.2e9, 0.1e-9)
    with pytest.raises(BenchError, match="one window"):
        tencycle.window_edges(time_axis, half, np.zeros_like(time_axis), 1.8)
    twice = np.where(((time_axis > 5e-9) & (time_axis < 15e-9)) | ((time_axis > 25e-9) & (time_axis < 35e-9)),
                     1.8, 0.0)
    with pytest.raises(BenchError, match="one window"):
        tencycle.window_edges(time_axis, half, twice, 1.8)
    stuck_high = np.where(time_axis > 5e-9, 1.8, 0.0)
    with pytest.raises(BenchError, match="one window"):
        tencycle.window_edges(time_axis, half, stuck_high, 1.8)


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
