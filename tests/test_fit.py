import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from guarsyn import benchkit, fit, operating

CASES = Path(__file__).resolve().parent / "cases"


def complete_parameters():
    parameters = {name: np.arange(1, count + 1) * 1.5 if count > 1 else 2.5
                  for name, count in fit.parameter_counts().items()}
    parameters["vctrl_points"] = benchkit.VCTRL_POINTS
    parameters["pfd_arbiter_offset_s"] = -1.25e-13
    return parameters


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    parameters = complete_parameters()
    path = tmp_path / "model.txt"
    fit.write_parameters(path, parameters, comment="corner tt")
    back = fit.read_parameters(path)
    assert set(back) == set(parameters)
    for name, value in parameters.items():
        assert np.allclose(back[name], value, rtol=1e-9)
    assert path.read_text().startswith("# corner tt\nvdd 2.5\n")


def test_writer_refuses_a_missing_or_short_parameter(tmp_path):
    parameters = complete_parameters()
    del parameters["pump_up_gain_15"]
    with pytest.raises(benchkit.BenchError, match="pump_up_gain_15 was not measured"):
        fit.write_parameters(tmp_path / "model.txt", parameters)
    parameters = complete_parameters()
    parameters["pump_trim_ratio"] = np.ones(31)
    with pytest.raises(benchkit.BenchError, match="pump_trim_ratio has 31 numbers, expected 32"):
        fit.write_parameters(tmp_path / "model.txt", parameters)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines + ["vdd 1.8"], "line {end}: vdd repeated"),
    (lambda lines: lines + ["vco_band_32 1 2 3 4 5 6 7 8 9"], "line {end}: unknown name vco_band_32"),
    (lambda lines: [line for line in lines if not line.startswith("divider_top_hz")], "no line for divider_top_hz"),
    (lambda lines: [line + " 3" if line.startswith("pump_leak_a") else line for line in lines],
     r"line \d+: pump_leak_a has 2 numbers, expected 1"),
    (lambda lines: [line.replace("2.5", "2.5x") if line.startswith("filter_c3_f") else line for line in lines],
     r"line \d+: filter_c3_f has a value that is not a number"),
])
def test_reader_names_the_bad_line(tmp_path, change, message):
    path = tmp_path / "model.txt"
    fit.write_parameters(path, complete_parameters())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(benchkit.BenchError, match=message.replace("{end}", str(len(lines) + 1))):
        fit.read_parameters(path)


def test_reader_skips_comments(tmp_path):
    path = tmp_path / "model.txt"
    fit.write_parameters(path, complete_parameters())
    text = path.read_text().replace("vdd 2.5\n", "# supply\nvdd 2.5  # volts\n\n")
    path.write_text(text)
    assert fit.read_parameters(path)["vdd"] == 2.5


def test_band_frequency_interpolates_and_extends_the_end_segments():
    parameters = complete_parameters()
    parameters["vco_band_05"] = 2.3e9 + 0.4e9 * (benchkit.VCTRL_POINTS - 0.45)
    assert fit.band_frequency(parameters, 5, 0.85) == pytest.approx(2.46e9)
    assert fit.band_frequency(parameters, 5, 0.9) == pytest.approx(2.48e9)
    assert fit.band_frequency(parameters, 5, 0.35) == pytest.approx(2.26e9)
    assert fit.band_frequency(parameters, 5, 1.35) == pytest.approx(2.66e9)


# LOGS

def test_pump_log_gives_positive_currents_and_the_trim_ratio():
    pump, side = fit.pump_figures((CASES / "fit_pump.log").read_text(), 16)
    # Gain code g gives about (0.4 + 0.1 g) x 100 uA.
    assert pump["pump_up_gain_0"][4] == pytest.approx(40e-6, rel=0.03)
    assert pump["pump_up_gain_6"][4] == pytest.approx(100e-6, rel=0.03)
    assert pump["pump_down_gain_15"][4] == pytest.approx(190e-6, rel=0.03)
    assert pump["pump_trim_ratio"][16] == 1
    assert pump["pump_trim_ratio"][0] < 0.9 < 1.1 < pump["pump_trim_ratio"][31]
    assert side["ib_cp_a"] == pytest.approx(10e-6, rel=0.05)


def test_pump_log_gives_the_sources_beyond_the_usable_vctrl_as_ratios():
    pump, _ = fit.pump_figures((CASES / "fit_pump.log").read_text(), 16)
    outer = pump["pump_outer_v"]
    assert list(outer) == pytest.approx([0.05, 0.15, 0.25, 0.35, 1.35, 1.45, 1.55, 1.65])
    for gain in range(16):
        up, down = pump[f"pump_up_outer_gain_{gain}"], pump[f"pump_down_outer_gain_{gain}"]
        # each source holds near the end points and gives way only near the rail it drives towards
        assert up[outer == 0.35][0] == pytest.approx(1, abs=0.02)
        assert down[outer == 1.35][0] == pytest.approx(1, abs=0.02)
        assert down[0] < 0.7 and up[-1] < 0.9


def test_pump_sweep_off_its_grid_fails():
    text = (CASES / "fit_pump.log").read_text().replace("up_g3_p4_v = 0.45", "up_g3_p4_v = 0.5")
    with pytest.raises(benchkit.BenchError, match="up sweep at gain 3 left the control voltage grid"):
        fit.pump_figures(text, 16)


def test_missing_figure_in_the_pump_log_fails_with_its_name():
    with pytest.raises(benchkit.BenchError, match="fit_pump: no figure leak_a in the log"):
        fit.pump_figures((CASES / "fit_pump_missing.log").read_text(), 16)


def test_garbled_figure_in_the_filter_log_fails_with_its_name():
    with pytest.raises(benchkit.BenchError, match="fit_filter: no figure z_c1_c1_im in the log"):
        fit.filter_figures((CASES / "fit_filter_garbled.log").read_text())


def test_empty_log_fails():
    with pytest.raises(benchkit.BenchError, match="no figure"):
        fit.pfd_figures("")
    with pytest.raises(benchkit.BenchError, match="no figure trial_0_hz"):
        fit.divider_top("")


# FITTING ARITHMETIC

def network_impedance(r1, c1, c2, r3, c3, frequency):
    s = 2j * np.pi * frequency
    admittance = np.array([[s * c2 + 1 / r1 + 1 / r3, -1 / r1, -1 / r3],
                           [-1 / r1, s * c1 + 1 / r1, 0],
                           [-1 / r3, 0, s * c3 + 1 / r3]])
    return np.linalg.inv(admittance)


def test_filter_elements_known_answer():
    values = fit.filter_elements(network_impedance(30e3, 50e-12, 1.5e-12, 10e3, 1e-12, 1e6), 1e6)
    assert values["filter_r1_ohm"] == pytest.approx(30e3, rel=1e-9)
    assert values["filter_c1_f"] == pytest.approx(50e-12, rel=1e-9)
    assert values["filter_c2_f"] == pytest.approx(1.5e-12, rel=1e-9)
    assert values["filter_r3_ohm"] == pytest.approx(10e3, rel=1e-9)
    assert values["filter_c3_f"] == pytest.approx(1e-12, rel=1e-9)


def test_filter_log_from_the_netlist_gives_the_planned_network():
    values, _ = fit.filter_figures((CASES / "fit_filter.log").read_text())
    assert values["filter_r1_ohm"] == pytest.approx(30e3, rel=0.01)
    assert values["filter_r3_ohm"] == pytest.approx(10e3, rel=0.01)
    assert values["filter_c1_f"] == pytest.approx(50e-12, rel=0.02)
    assert values["preset_resistance_ohm"] == pytest.approx(9319, rel=1e-3)


def test_load_factor_known_answer_and_round_trip():
    light = np.array([2.2e9, 2.4e9, 2.6e9])
    kappa = 0.0084 / 2.4e9 ** 2
    loaded = light / np.sqrt(1 + kappa * light ** 2)
    assert loaded[1] / light[1] - 1 == pytest.approx(-0.004174, abs=1e-6)
    assert fit.load_factor(light, loaded) == pytest.approx(np.full(3, kappa), rel=1e-9)
    assert fit.apply_load(light, fit.load_factor(light, loaded)) == pytest.approx(loaded, rel=1e-12)


def test_arbiter_offset_takes_the_nearest_trials_either_way():
    trials = [(-20e-12, 21e-12, 0), (20e-12, -19e-12, 1), (0.0, 1e-12, 1), (-10e-12, 11e-12, 0),
              (-5e-12, 6e-12, 1)]
    assert fit.arbiter_offset(trials) == pytest.approx(8.5e-12)
    assert fit.arbiter_offset(trials[::-1]) == pytest.approx(8.5e-12)
    with pytest.raises(benchkit.BenchError, match="do not bracket"):
        fit.arbiter_offset([(0.0, 0.0, 1), (1e-12, -1e-12, 1)])


def test_arbiter_delays_of_the_ss_log():
    log = (CASES / "fit_pfd_ss.log").read_text()
    delays = fit.arbiter_delays(log)
    assert delays == [(3e-12, 1, pytest.approx(1.02419e-9)), (3e-12, 0, pytest.approx(9.6388e-10)),
                      (3e-10, 1, pytest.approx(6.7079e-10)), (3e-10, 0, pytest.approx(6.1192e-10))]
    overlap, _ = fit.pfd_figures(log)
    assert overlap == pytest.approx(1.2519e-10)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("decision_2_delay_s = 6.7079E-10\n", ""), "no figure decision_2_delay_s"),
    (lambda text: text.replace("decision_runs = 4\n", ""), "no figure decision_runs"),
    (lambda text: text.replace("decision_1_delay_s = 9.6388E-10", "decision_1_delay_s = 2E-09"),
     "decision run 1 gives a delay of 2.000e-09 s"),
    (lambda text: text.replace("decision_1_rising = 0", "decision_1_rising = 1")
                      .replace("decision_3_rising = 0", "decision_3_rising = 1"), "both ways"),
])
def test_arbiter_delays_refuse_a_bad_log(edit, message):
    with pytest.raises(benchkit.BenchError, match=message):
        fit.arbiter_delays(edit((CASES / "fit_pfd_ss.log").read_text()))


def test_pfd_deck_bisects_the_fits_span_in_the_fits_steps(tmp_path):
    deck = fit.pfd_deck(pulse_corner(tmp_path))
    assert ".param reference=1e+08 span=2e-11 steps=7" in deck
    assert ".param band=0 trim=16 gain=6" in deck
    assert f".include {benchkit.ROOT / 'benches/pump_detector.spice'}" in deck
    assert "Vout cp_out 0 0.85" in deck


def test_divider_top_takes_the_highest_frequency_that_counted():
    log = "\n".join(["trial_0_hz = 2.5e9", "trial_0_counts = 1", "trial_1_hz = 3.0e9", "trial_1_counts = 0",
                     "trial_2_hz = 2.75e9", "trial_2_counts = 1"])
    assert fit.divider_top(log) == 2.75e9
    with pytest.raises(benchkit.BenchError, match="miscounts at 2.50 GHz"):
        fit.divider_top(log.replace("trial_0_counts = 1", "trial_0_counts = 0"))
    with pytest.raises(benchkit.BenchError, match="no figure trial_2_counts"):
        fit.divider_top(log.replace("trial_2_counts = 1", "trial_2_counts = one"))


def test_divider_delay_traces_back_to_the_falling_tank_edge(tmp_path):
    time_axis = np.arange(0, 40e-9, 1e-12)
    period = 0.4e-9
    tank = np.sin(2 * np.pi * time_axis / period)
    first = np.sin(2 * np.pi * (time_axis - 0.25e-9) / (2 * period))
    half = 1.8 * (np.mod(time_axis - 0.5e-9, 4e-9) < 2e-9)
    div = 1.8 * (np.mod(time_axis - 0.9e-9, 10e-9) < 5e-9)
    columns = [time_axis, tank, time_axis, first, time_axis, half, time_axis, div]
    path = tmp_path / "delay.txt"
    np.savetxt(path, np.column_stack(columns))
    corner = benchkit.Corner("tt", 1.8, 27, Path("h"), Path("n"), tmp_path)
    # Each div_clk edge at 0.9 ns + k 10 ns follows the half edge at 0.5 ns + k 4 ns before it, the first
    # cell's rising crossing before that and the tank's falling crossing before that one.
    delay = fit.divider_delay(corner, path, 5e-9)
    edges = 0.9e-9 + 10e-9 * np.arange(1, 4)
    halves = [0.5e-9 + 4e-9 * np.floor((edge - 0.5e-9) / 4e-9 - 1e-9) for edge in edges]
    firsts = [0.25e-9 + 0.8e-9 * np.floor((h - 0.25e-9) / 0.8e-9 - 1e-9) for h in halves]
    tanks = [0.2e-9 + 0.4e-9 * np.floor((f - 0.2e-9) / 0.4e-9 - 1e-9) for f in firsts]
    assert delay == pytest.approx(np.mean(edges - np.array(tanks)), abs=2e-12)


def test_band_schedule_waits_for_released_units():
    ends = fit.band_schedule([12, 13, 16])
    assert ends[0] == pytest.approx(30e-9)
    assert ends[1] == pytest.approx(40e-9)
    # 13 to 16 turns off 13 units: log2(14) doublings of 5 ns.
    assert ends[2] - ends[1] == pytest.approx(10e-9 + 5e-9 * np.log2(14))


def test_model_mode_refuses_a_pump_with_two_gain_bits(monkeypatch, capsys):
    monkeypatch.setattr(benchkit, "GAIN_BITS", 2)
    assert fit.main_model("nokit") == 1
    assert "the pump has 2 gain bits" in capsys.readouterr().err


def test_model_mode_refuses_an_unknown_corner(capsys):
    assert fit.main_model("nokit") == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_fit_folder_that_holds_other_files_is_left_alone(tmp_path):
    (tmp_path / "notes.txt").write_text("keep")
    with pytest.raises(benchkit.BenchError, match="holds files of another run"):
        fit.fit_corner("tt", tmp_path)
    assert (tmp_path / "notes.txt").read_text() == "keep"


def test_pump_without_its_bias_current_fails():
    text = (CASES / "fit_pump.log").read_text().replace("ib_cp_a = 9.99766E-06", "ib_cp_a = 0")
    with pytest.raises(benchkit.BenchError, match="bias current ib_cp_a is 0 A"):
        fit.pump_figures(text, 16)


# PUMP INTO THE FILTER

def charge_log(charges, out_v, errors=fit.CHARGE_ERRORS):
    """A charge run's log as its deck prints it: one line a figure for each cycle, in the run's order."""
    lines = [f"cycles = {len(errors)}", "pump_out_f = 2.05e-13"]
    for cycle, (error, charge) in enumerate(zip(errors, charges), start=1):
        lines += [f"cycle_{cycle}_error_s = {error:.6g}", f"cycle_{cycle}_charge_c = {charge:.6e}",
                  f"cycle_{cycle}_out_v = {out_v + 0.002 * (cycle % 3 - 1):.6f}"]
    return "\n".join(lines) + "\n"


def straight_curve(up, down, errors=fit.CHARGE_ERRORS, overlap=120e-12):
    """Current times width on each side with the reset overlap, as the model's sources give it."""
    errors = np.asarray(errors)
    return up * (np.maximum(errors, 0) + overlap) - down * (np.maximum(-errors, 0) + overlap)


def flat_pump(current):
    gains = 2 ** benchkit.GAIN_BITS
    table = np.full(len(benchkit.VCTRL_POINTS), current)
    return {**{f"pump_up_gain_{gain}": table * (4 + gain) / 10 for gain in range(gains)},
            **{f"pump_down_gain_{gain}": table * (4 + gain) / 10 for gain in range(gains)}}


def test_charge_figures_sort_the_cycles_by_phase_error():
    charges = straight_curve(95e-6, 97e-6)
    curve = fit.charge_figures(charge_log(charges, 0.85), "fit_pump_charge_mid")
    order = np.argsort(fit.CHARGE_ERRORS)
    assert curve["error"] == pytest.approx(np.array(fit.CHARGE_ERRORS)[order], abs=1e-18)
    assert curve["charge"] == pytest.approx(charges[order], rel=1e-6)
    assert np.all(np.diff(curve["error"]) > 0)
    assert curve["out_v"] == pytest.approx(0.85, abs=0.002)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cycle_7_charge_c", "cycle_7_charge"), "fit_pump_charge_lo: no figure cycle_7_charge_c"),
    (lambda text: re.sub(r"cycle_12_out_v = \S+", "cycle_12_out_v = 0.86V", text),
     "fit_pump_charge_lo: no figure cycle_12_out_v"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("cycle_19_")),
     "fit_pump_charge_lo: no figure cycle_19_error_s"),
    (lambda text: text.replace("cycles = 19", "cycles = 18"), "18 cycles in the log, expected 19"),
    (lambda text: text.replace("cycle_4_error_s = 1e-10", "cycle_4_error_s = 0"),
     "cycle 4 ran at 0 s, not the phase error given"),
])
def test_charge_figures_refuse_a_missing_or_garbled_cycle(change, message):
    text = change(charge_log(straight_curve(95e-6, 97e-6), 0.55))
    with pytest.raises(benchkit.BenchError, match=message):
        fit.charge_figures(text, "fit_pump_charge_lo")


def test_two_lines_known_answer_on_a_concave_curve():
    # Beyond a 100 ps overlap the up side is a parabola -c e^2 on top of 90 uA, sampled at 0.2, 0.6 and
    # 1.0 ns: its least-squares line has the chord's slope, 90 uA - c (0.2 + 1.0) ns, and lies c h^2 / 3
    # above the chord, so the middle point departs by 2 c h^2 / 3 with h = 0.4 ns. The down side is straight.
    errors = np.array([-1.0, -0.6, -0.2, -0.05, 0.0, 0.05, 0.2, 0.6, 1.0]) * 1e-9
    bend = 1.875e4                                             # 2 c h^2 / 3 = 2 fC
    charges = np.where(errors > 0, 90e-6 * errors - bend * errors ** 2, 80e-6 * errors) + 1e-15
    charges[3:6] = [-3e-15, 1e-15, 7e-15]                      # inside the overlap, left out of both lines
    lines, residual = fit.two_lines(errors, charges, 100e-12)
    assert lines["up"][0] == pytest.approx(90e-6 - bend * 1.2e-9, rel=1e-9)
    assert lines["down"][0] == pytest.approx(80e-6, rel=1e-9)
    assert lines["down"][1] == pytest.approx(1e-15, abs=1e-24)
    assert residual == pytest.approx(2e-15, rel=1e-6)


def test_line_gap_is_the_step_between_the_outer_lines_at_zero():
    # Current times width with a 120 ps overlap is two lines that meet at zero error, at
    # (up - down) x overlap, whatever the mismatch. An excess of 1.5 fC that every up cycle carries
    # opens a step of 1.5 fC, and a bend inside 300 ps, which the gap's lines leave out, adds nothing.
    errors = np.array(fit.CHARGE_ERRORS)
    plain = straight_curve(100e-6, 96e-6, errors)
    assert fit.line_gap(errors, plain) == pytest.approx(0, abs=1e-24)
    stepped = plain + np.where(errors > 0, 1.5e-15, 0.0) + np.where(np.abs(errors) < 300e-12, 0.8e-15, 0.0)
    assert fit.line_gap(errors, stepped) == pytest.approx(1.5e-15, rel=1e-9)


def test_two_lines_refuse_too_few_points_or_a_dead_side():
    errors = np.array(fit.CHARGE_ERRORS)
    with pytest.raises(benchkit.BenchError, match="fewer than 3 phase errors beyond the 1000 ps reset overlap"):
        fit.two_lines(errors, straight_curve(95e-6, 97e-6), 1e-9)
    dead = np.where(errors > 0, -97e-6 * 120e-12, straight_curve(95e-6, 97e-6))
    with pytest.raises(benchkit.BenchError, match="the up side's charge does not grow"):
        fit.two_lines(errors, dead, 120e-12)


def test_table_charge_interpolates_between_points_and_taps():
    errors = np.array([-1e-9, 0.0, 1e-9])
    parameters = {"pump_charge_error_s": errors, "pump_charge_v": np.array([0.55, 0.85, 1.15]),
                  "pump_charge_c": np.concatenate([[-90e-15, 2e-15, 100e-15], [-80e-15, 0.0, 90e-15],
                                                   [-70e-15, -2e-15, 80e-15]])}
    assert fit.table_charge(parameters, 0.5e-9, 0.85) == pytest.approx(45e-15)
    assert fit.table_charge(parameters, 0.5e-9, 0.70) == pytest.approx((51e-15 + 45e-15) / 2)
    assert fit.table_charge(parameters, -0.25e-9, 1.3) == pytest.approx(-0.75 * 2e-15 - 0.25 * 70e-15)
    with pytest.raises(benchkit.BenchError, match="outside the charge table"):
        fit.table_charge(parameters, 1.2e-9, 0.85)


def test_scale_to_charge_takes_the_slopes_and_writes_the_table():
    pump = flat_pump(100e-6)
    currents = {"lo": (104e-6, 94e-6, 0.55), "mid": (98e-6, 97e-6, 0.85), "hi": (96e-6, 99e-6, 1.15)}
    curves = {tap: {"error": np.sort(fit.CHARGE_ERRORS), "charge": straight_curve(up, down, np.sort(fit.CHARGE_ERRORS)),
                    "out_v": volts} for tap, (up, down, volts) in currents.items()}
    scaled, side = fit.scale_to_charge(pump, curves, 112e-12)
    code = benchkit.GAIN_CODE
    points = list(benchkit.VCTRL_POINTS)
    up = scaled[f"pump_up_gain_{code}"]
    assert up[points.index(0.55)] == pytest.approx(104e-6)
    assert up[points.index(0.45)] == pytest.approx(104e-6)     # held below the first run
    assert up[points.index(0.75)] == pytest.approx(100e-6)     # two thirds of the way from 104 to 98
    assert up[points.index(1.25)] == pytest.approx(96e-6)      # held above the last run
    assert scaled["pump_down_gain_15"] / pump["pump_down_gain_15"] == pytest.approx(
        scaled[f"pump_down_gain_{code}"] / pump[f"pump_down_gain_{code}"])
    assert side["pump_curve_down_lo_ratio"] == pytest.approx(0.94)
    assert side["pump_curve_up_hi_ua"] == pytest.approx(96)
    assert side["pump_curve_beta_lo"] == pytest.approx(104 / 94)
    assert side["pump_curve_residual_fc"] == pytest.approx(0, abs=1e-6)
    assert side["pump_line_gap_fc"] == pytest.approx(0, abs=1e-6)
    assert side["pump_curve_mid_v"] == 0.85
    assert scaled["pump_charge_v"] == pytest.approx([0.55, 0.85, 1.15])
    assert scaled["pump_charge_c"][fit.CHARGE_POINTS:2 * fit.CHARGE_POINTS] == pytest.approx(curves["mid"]["charge"])
    assert pump[f"pump_up_gain_{code}"][0] == 100e-6            # the DC tables are left as they were


def test_scale_to_charge_refuses_taps_out_of_order_or_a_wild_ratio():
    pump = flat_pump(100e-6)
    errors = np.sort(fit.CHARGE_ERRORS)
    curves = {tap: {"error": errors, "charge": straight_curve(1e-4, 1e-4, errors), "out_v": volts}
              for tap, volts in (("lo", 0.85), ("mid", 0.55), ("hi", 1.15))}
    with pytest.raises(benchkit.BenchError, match="do not rise from tap to tap"):
        fit.scale_to_charge(pump, curves, 112e-12)
    curves["lo"]["out_v"], curves["mid"]["out_v"] = 0.55, 0.85
    curves["hi"]["charge"] = straight_curve(1e-4, 0.2e-4, errors)
    with pytest.raises(benchkit.BenchError, match="down current into the filter is 0.200 to 1.000 times"):
        fit.scale_to_charge(pump, curves, 112e-12)


def test_charge_curve_with_a_dead_up_side_is_refused():
    # The up source never turns on: every cycle takes the down pulse's and the overlap's charge.
    errors = np.sort(fit.CHARGE_ERRORS)
    dead = -97e-6 * (np.maximum(-errors, 0) + 120e-12)
    curves = {tap: {"error": errors, "charge": dead if tap == "mid" else straight_curve(95e-6, 97e-6, errors),
                    "out_v": volts} for tap, volts in (("lo", 0.55), ("mid", 0.85), ("hi", 1.15))}
    with pytest.raises(benchkit.BenchError, match="fit_pump_charge_mid: the up side's charge does not grow"):
        fit.scale_to_charge(flat_pump(100e-6), curves, 112e-12)


def source_waves(tmp_path, deck, names, stop="* TRANSIENT"):
    """The PWL points that the deck's .control writes into the named sources, from ngspice running
    that part of the deck, up to the comment stop, on the sources alone."""
    circuit, control = deck.split("\n.control\n", 1)
    kept = [line for line in circuit.splitlines()
            if line.startswith((".param", ".csparam")) or line.split(" ")[0] in [f"V{name}" for name in names]
            or (line.startswith(".include") and line.split()[1].endswith("_errors.spice"))]
    header = Path(deck.splitlines()[1].split()[1]).read_text()
    lines = [control.split(stop)[0], "set numdgt=12"]
    for name in names:
        lines += [f"let points = @v{name}[pwl]", "let k = 0", "while k < length(points)",
                  "  let value = points[k]", f'  echo "{name} $&value"', "  let k = k + 1", "end"]
    text = "\n".join(["Edge trains", header, *kept, ".control", *lines, "quit 0", ".endc", ".end", ""])
    (tmp_path / "trains.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "trains.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    waves = {}
    for name in names:
        values = [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith(f"{name} ")]
        waves[name] = np.array(values).reshape(-1, 2)
    return waves


def rising_edges(wave, vdd):
    """Midpoints of the ramps from 0 to vdd."""
    return np.array([(first[0] + second[0]) / 2 for first, second in zip(wave[:-1], wave[1:])
                     if first[1] == 0 and second[1] == pytest.approx(vdd)])


def pulse_corner(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("")
    return benchkit.Corner("tt", 1.8, 27, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_charge_deck_gives_each_cycle_its_phase_error(tmp_path):
    deck = fit.pump_charge_deck(pulse_corner(tmp_path), "hi")
    assert f".include {benchkit.ROOT / 'benches/pump_detector.spice'}" in deck
    assert "Xlf vdd 0 lf_in vctrl preset1 preset0" in deck
    assert ".param preset1=1 preset0=1" in deck
    assert ".param band=0 trim=16 gain=6" in deck
    assert ".param period=1e-08" in deck
    assert ".param c_hold=0" in deck
    include = tmp_path / "fit_pump_charge_hi_errors.spice"
    assert f".include {include}" in deck
    assert ".param cycles=19" in include.read_text()

    waves = source_waves(tmp_path, deck, ["ref", "div"], "* PUMP OUTPUT CAPACITANCE")
    reference = rising_edges(waves["ref"], 1.8)
    cycles = len(fit.CHARGE_ERRORS)
    assert reference == pytest.approx(fit.CHARGE_FIRST + np.arange(cycles + 1) / benchkit.REFERENCE, abs=1e-13)
    shift = rising_edges(waves["div"], 1.8) - reference
    assert shift == pytest.approx(np.concatenate([[0], fit.CHARGE_ERRORS]), abs=1e-15)


def test_charge_deck_runs_a_longer_list_in_its_order(tmp_path):
    errors = fit.CHARGE_ERRORS + (250e-12, 250e-12, -2.4e-9)
    deck = fit.pump_charge_deck(pulse_corner(tmp_path), "mid", errors, name="stretch", hold=True)
    assert ".param c_hold=1u" in deck
    waves = source_waves(tmp_path, deck, ["ref", "div"], "* PUMP OUTPUT CAPACITANCE")
    reference = rising_edges(waves["ref"], 1.8)
    assert reference.size == len(errors) + 1
    assert rising_edges(waves["div"], 1.8) - reference == pytest.approx(np.concatenate([[0], errors]), abs=1e-15)


@pytest.mark.parametrize("errors, message", [((), "no phase errors"), ((0.0, 2.5e-9), "quarter of the reference"),
                                             ((float("nan"),), "quarter of the reference")])
def test_charge_deck_refuses_a_bad_list(tmp_path, errors, message):
    with pytest.raises(benchkit.BenchError, match=message):
        fit.pump_charge_deck(pulse_corner(tmp_path), "mid", errors)


# PUMP MEMORY

def test_lock_offset_known_answer_on_a_straight_curve():
    # Q = 100 uA (e - 20 ps): the mean charge over offset + t T is zero at 20 ps less the mean of t T.
    curve = {"error": np.sort(fit.CHARGE_ERRORS), "charge": 100e-6 * (np.sort(fit.CHARGE_ERRORS) - 20e-12)}
    t = np.array([-1.0, 0.5, 1.5, -0.5, 0.2])
    offset = fit.lock_offset(curve, t, 400e-12)
    assert offset == pytest.approx(20e-12 - np.mean(t) * 400e-12, abs=1e-16)


def test_lock_offset_refuses_a_curve_without_a_zero():
    curve = {"error": np.sort(fit.CHARGE_ERRORS), "charge": np.full(len(fit.CHARGE_ERRORS), 1e-15)}
    with pytest.raises(benchkit.BenchError, match="does not change sign"):
        fit.lock_offset(curve, np.zeros(4), 400e-12)


def test_memory_errors_follow_the_quantizer_at_the_word():
    curve = {"error": np.sort(fit.CHARGE_ERRORS), "charge": 100e-6 * np.sort(fit.CHARGE_ERRORS)}
    errors = np.array(fit.memory_errors(curve))
    assert errors.size == fit.MEMORY_LEAD + fit.MEMORY_CYCLES >= 52
    period = 1 / ((benchkit.NINT + fit.MEMORY_WORD / (1 << 24)) * benchkit.REFERENCE)
    t = fit.quantizer_sequence(fit.MEMORY_START + fit.MEMORY_LEAD + fit.MEMORY_CYCLES)[fit.MEMORY_START:]
    assert np.ptp(errors - t * period) < 2e-15
    assert np.any(errors > 0) and np.any(errors < 0)


def test_memory_figures_find_a_planted_one_cycle_memory():
    # The table is a straight 100 uA; the run gives 0.6 fC less up charge after an up cycle and
    # 0.4 fC less down charge (0.4 fC more) after a down cycle, and the table's charge otherwise.
    points = np.sort(fit.CHARGE_ERRORS)
    table = {"pump_charge_error_s": points, "pump_charge_v": [0.85], "pump_charge_c": 100e-6 * points}
    errors = (0.0, 300e-12, 200e-12, -100e-12, -400e-12, 500e-12, -50e-12, 100e-12, 150e-12, -250e-12, -300e-12)
    charges = 100e-6 * np.array(errors)
    for k in range(1, len(errors)):
        if errors[k] > 0 and errors[k - 1] > 0:
            charges[k] -= 0.6e-15
        if errors[k] < 0 and errors[k - 1] < 0:
            charges[k] += 0.4e-15
    side, lines = fit.memory_figures(charge_log(charges, 0.85, errors), table, errors, run="memory")
    assert side["pump_memory_up_after_up_fc"] == pytest.approx(-0.6, abs=1e-4)
    assert side["pump_memory_up_after_down_fc"] == pytest.approx(0.0, abs=1e-4)
    assert side["pump_memory_down_after_down_fc"] == pytest.approx(0.4, abs=1e-4)
    assert side["pump_memory_down_after_up_fc"] == pytest.approx(0.0, abs=1e-4)
    judged = (charges - 100e-6 * np.array(errors))[fit.MEMORY_LEAD:]
    assert side["pump_memory_fc"] == pytest.approx(np.sqrt(np.mean(judged ** 2)) * 1e15, rel=1e-4)
    assert len(lines) == len(errors) and "(lead-in)" in lines[0] and "departure -0.600 fC" in lines[8]


def test_memory_figures_refuse_a_stretch_without_a_pair():
    points = np.sort(fit.CHARGE_ERRORS)
    table = {"pump_charge_error_s": points, "pump_charge_v": [0.85], "pump_charge_c": 100e-6 * points}
    errors = (0.0, 100e-12, -100e-12, 200e-12, -200e-12, 300e-12, -300e-12, 400e-12)
    with pytest.raises(benchkit.BenchError, match="no judged cycle is up after up"):
        fit.memory_figures(charge_log(100e-6 * np.array(errors), 0.85, errors), table, errors, run="memory")


def oscillator_logs(bands, period, swing=1.2):
    """One log a tap, as the loaded oscillator decks print them."""
    logs = []
    for point in fit.TAP_POINTS:
        lines = []
        for band, end in zip(bands, fit.band_schedule(bands)):
            first = end - fit.BAND_WINDOW + 0.1e-9
            lines += [f"first_b{band:02d}_p{point}_s = {first:.6e}", f"last_b{band:02d}_p{point}_s = "
                      f"{first + 10 * period:.6e}", f"span_b{band:02d}_p{point}_s = {10 * period:.6e}",
                      f"swing_b{band:02d}_p{point}_v = {swing}"]
        lines.append(f"bias_core_p{point}_ua = 10.1")
        if point == fit.DELAY_POINT:
            lines.append("tank_common_v = 0.67")
        logs.append("\n".join(lines))
    return logs


def delay_file(folder):
    time_axis = np.arange(0, 40e-9, 1e-12)
    tank = np.sin(2 * np.pi * time_axis / 0.4e-9)
    first = np.sin(2 * np.pi * (time_axis - 0.25e-9) / 0.8e-9)
    half = 1.8 * (np.mod(time_axis - 0.5e-9, 4e-9) < 2e-9)
    div = 1.8 * (np.mod(time_axis - 0.9e-9, 10e-9) < 5e-9)
    np.savetxt(folder / fit.DELAY_FILE, np.column_stack([time_axis, tank, time_axis, first, time_axis, half,
                                                         time_axis, div]))


def test_oscillator_tables_read_one_log_a_point_and_refuse_a_stopped_tank(tmp_path):
    delay_file(tmp_path)
    corner = benchkit.Corner("tt", 1.8, 27, Path("h"), Path("n"), tmp_path)
    logs = oscillator_logs([12, 13], 1 / 2.4e9)
    logs[2] = logs[2].replace("span_b13_p8_s = 4.166667e-09", "span_b13_p8_s = 4.000000e-09")
    tables, extra = fit.oscillator_tables(corner, [13, 12], logs)
    assert sorted(tables) == [12, 13]
    assert tables[12] == pytest.approx(np.full(3, 2.4e9), rel=1e-6)
    assert tables[13][2] == pytest.approx(2.5e9, rel=1e-6)
    assert tables[13][:2] == pytest.approx(np.full(2, 2.4e9), rel=1e-6)
    assert extra["common"] == 0.67 and extra["swing"] == 1.2
    with pytest.raises(benchkit.BenchError, match="fit_oscillator_p0: band 12 at 0.45 V does not oscillate"):
        fit.oscillator_tables(corner, [12, 13], oscillator_logs([12, 13], 1 / 2.4e9, swing=0.1))
    unstarted = oscillator_logs([12, 13], 1 / 2.4e9)
    unstarted[1] = unstarted[1].replace("bias_core_p4_ua = 10.1", "bias_core_p4_ua = 0.8")
    with pytest.raises(benchkit.BenchError, match="fit_oscillator_p4: the bias carries 0.8 uA in its core"):
        fit.oscillator_tables(corner, [12, 13], unstarted)


def test_oscillator_tables_refuse_a_garbled_missing_or_swapped_log(tmp_path):
    delay_file(tmp_path)
    corner = benchkit.Corner("tt", 1.8, 27, Path("h"), Path("n"), tmp_path)
    logs = oscillator_logs([12, 13], 1 / 2.4e9)
    garbled = list(logs)
    garbled[2] = garbled[2].replace("span_b13_p8_s", "span_b13_p8")
    with pytest.raises(benchkit.BenchError, match="fit_oscillator_p8: no figure span_b13_p8_s"):
        fit.oscillator_tables(corner, [12, 13], garbled)
    with pytest.raises(benchkit.BenchError, match="2 logs for 3 control voltages"):
        fit.oscillator_tables(corner, [12, 13], logs[:2])
    with pytest.raises(benchkit.BenchError, match="fit_oscillator_p0: no figure first_b12_p0_s"):
        fit.oscillator_tables(corner, [12, 13], [logs[1], logs[0], logs[2]])
    with pytest.raises(benchkit.BenchError, match="the middle control voltage"):
        fit.oscillator_tables(corner, [12, 13], [logs[0], logs[2]], points=(0, 8))
    without_common = list(logs)
    without_common[1] = without_common[1].replace("tank_common_v = 0.67", "")
    with pytest.raises(benchkit.BenchError, match="no figure tank_common_v"):
        fit.oscillator_tables(corner, [12, 13], without_common)


def test_oscillator_decks_hold_one_oscillator_each(tmp_path):
    corner = benchkit.Corner("tt", 1.8, 27, Path("h"), Path("n"), tmp_path)
    held = fit.oscillator_held_nodes(*oscillator_points())
    for point in (0, fit.DELAY_POINT):
        deck = fit.oscillator_deck(corner, [12], point, held)
        assert deck.count("fit_oscillator\n") == 1
        assert f"Vtune tune 0 {benchkit.VCTRL_POINTS[point]:.2f}" in deck
        assert "tran 1p 3.0200e-08 0 5e-12" in deck
        assert (fit.DELAY_FILE in deck) == (point == fit.DELAY_POINT)
        assert "v(x.tankp)=1.10000" in deck and "v(x.tankn)=0.70000" in deck
        assert "v(x.ib_vco)=0.54475" in deck and "v(x.xdiv.fop)=" in deck


def oscillator_points():
    """The bias case and the modulus-16 divider of the rest case, named as the oscillator's rest deck names them."""
    bias, rest = start_points()
    rest = {name[:4] + name[6:] if name.startswith("xdiv16.") else name: value for name, value in rest.items()}
    rest.update({"div_clk": rest["div_clk16"], "half": rest["half16"]})
    return bias, rest


def test_oscillator_held_nodes_name_the_blocks_inside_the_instance():
    bias, rest = oscillator_points()
    held = fit.oscillator_held_nodes(bias, rest)
    assert held["x.xbias.amp_out"] == pytest.approx(0.9847946)
    assert held["x.ib_cml"] == pytest.approx(0.6560029)
    assert held["x.xdiv.fop"] == pytest.approx(1.693865475)
    assert held["x.div_clk"] == pytest.approx(4.459118e-08)
    assert not [name for name in held if not name.startswith("x.") or "xdiv31" in name or "tank" in name]
    del rest["half"]
    with pytest.raises(benchkit.BenchError, match="fit_oscillator: no start value for half"):
        fit.oscillator_held_nodes(bias, rest)


# OSCILLATOR BENCH: END BANDS AND TAPS

def varactor_bands(bands, points, offset=0.0):
    """Frequencies of a tank whose bank adds 0.02 pF a code to 1 pF, with a varactor falling from 0.3
    to 0.1 pF over the control range: 1/f^2 moves by the same amount in every band."""
    volts = benchkit.VCTRL_POINTS[list(points)]
    varactor = 0.3e-12 - 0.25e-12 * (volts - 0.45) + 0.05e-12 * (volts - 0.45) ** 2
    inductance = 2e-9
    return {band: 1 / (2 * np.pi * np.sqrt(inductance * (1e-12 + 0.02e-12 * band + varactor))) * (1 + offset)
            for band in bands}


def frequency_log(tables, points):
    return "\n".join(f"f_b{band:02d}_p{point}_ghz = {value / 1e9:.6f}" for band, table in tables.items()
                     for point, value in zip(points, table))


def test_shape_tables_rebuild_every_band_from_its_taps():
    nine = range(len(benchkit.VCTRL_POINTS))
    references = varactor_bands((0, 31), nine)
    truth = varactor_bands(range(1, 31), nine)
    taps = {band: table[list(fit.TAP_POINTS)] for band, table in truth.items()}
    tables, residual = fit.shape_tables(references, taps)
    assert residual < 1.0
    for band in (1, 15, 30):
        assert tables[band] == pytest.approx(truth[band], rel=5e-6)
    # a slope that differs from the shape's shows at the taps
    bent = dict(taps)
    bent[15] = bent[15] * np.array([1.0, 1.0, 1.002])
    _, residual = fit.shape_tables(references, bent)
    assert 300 < residual < 2000


def test_shape_tables_refuse_equal_references_or_a_short_band():
    nine = range(len(benchkit.VCTRL_POINTS))
    same = varactor_bands((12,), nine)[12]
    with pytest.raises(benchkit.BenchError, match="must differ in frequency"):
        fit.shape_tables({0: same, 31: same}, {5: same[list(fit.TAP_POINTS)]})
    with pytest.raises(benchkit.BenchError, match="band 5: 2 tap frequencies"):
        fit.shape_tables(varactor_bands((0, 31), nine), {5: same[:2]})


def test_light_tables_join_the_end_bands_and_the_taps():
    nine = range(len(benchkit.VCTRL_POINTS))
    ends = frequency_log(varactor_bands(fit.END_BANDS, nine), nine)
    taps = [frequency_log(varactor_bands(range(first, last + 1), fit.TAP_POINTS), fit.TAP_POINTS)
            for first, last in fit.TAP_SLICES]
    tables, residual = fit.light_tables(ends, taps)
    assert sorted(tables) == list(range(32))
    assert residual < 5.0
    assert tables[17] == pytest.approx(varactor_bands((17,), nine)[17], rel=1e-5)
    # a slice's log read for the other slice misses its bands
    with pytest.raises(benchkit.BenchError, match="fit_vco_taps_b01_b15: no figure f_b01_p0_ghz"):
        fit.light_tables(ends, taps[::-1])
    with pytest.raises(benchkit.BenchError, match="fit_vco_ends: no figure f_b31_p0_ghz"):
        fit.light_tables(taps[0], taps)
    with pytest.raises(benchkit.BenchError, match="1 tap logs for 2 slices"):
        fit.light_tables(ends, taps[:1])
    with pytest.raises(benchkit.BenchError, match="do not cover"):
        fit.light_tables(ends, taps, slices=((1, 15), (17, 30)))


def test_light_tables_refuse_a_garbled_figure():
    nine = range(len(benchkit.VCTRL_POINTS))
    ends = frequency_log(varactor_bands(fit.END_BANDS, nine), nine)
    taps = [frequency_log(varactor_bands(range(first, last + 1), fit.TAP_POINTS), fit.TAP_POINTS)
            for first, last in fit.TAP_SLICES]
    taps[1] = taps[1].replace("f_b20_p4_ghz = 2", "f_b20_p4_ghz = O")
    with pytest.raises(benchkit.BenchError, match="fit_vco_taps_b16_b30: no figure f_b20_p4_ghz"):
        fit.light_tables(ends, taps)


def test_load_curve_passes_through_the_taps_and_refuses_a_short_list():
    curve = fit.load_curve([1.5e-21, 1.55e-21, 1.6e-21])
    assert curve[list(fit.TAP_POINTS)] == pytest.approx([1.5e-21, 1.55e-21, 1.6e-21])
    assert curve[2] == pytest.approx(1.525e-21)
    with pytest.raises(benchkit.BenchError, match="2 load factors for 3 taps"):
        fit.load_curve([1.5e-21, 1.6e-21])


def test_end_and_tap_decks_set_the_bands_and_the_step(tmp_path):
    corner = benchkit.Corner("tt", 1.8, 27, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = fit.end_deck(corner)
    assert ".param band_first=31 band_last=0 band_step=-31 points=9" in deck
    assert "t_max=5p" in deck and "t_max=7p" not in deck
    assert deck.splitlines()[1] == f".include {tmp_path / 'header.spice'}"
    assert "../blocks/vco.spice" not in deck and deck.count("fixture\n") == 9
    deck = fit.tap_deck(corner, 16, 30)
    assert ".param band_first=16 band_last=30 band_step=1 points=3" in deck
    assert deck.count("fixture\n") == 3 and "t_max=5p" in deck


def test_bench_deck_sets_parameters_and_refuses_a_missing_one(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/guarsyn.toml").write_text('[library]\ncells = ["vco"]\n')
    (tmp_path / "benches/part.spice").write_text("* part\n")
    (tmp_path / "benches/osc.spice").write_text("Oscillator\n.include ../blocks/vco.spice\n.include ../blocks/divider.spice\n"
                                                ".include part.spice\n.param band_first=0 band_last=31 t_max=6p\n.end\n")
    monkeypatch.setattr(benchkit, "ROOT", tmp_path)
    corner = benchkit.Corner("tt", 1.8, 27, tmp_path / "h", tmp_path / "n", tmp_path)
    deck = benchkit.bench_deck(corner, "osc", band_last=15, t_max="5p")
    assert ".param band_first=0 band_last=15 t_max=5p" in deck
    assert "blocks/vco.spice" not in deck
    assert f".include {tmp_path / 'blocks/divider.spice'}" in deck
    assert f".include {tmp_path / 'benches/part.spice'}" in deck
    assert deck.splitlines()[1] == f".include {tmp_path / 'h'}"
    with pytest.raises(benchkit.BenchError, match="osc: no .param t_start to set"):
        benchkit.bench_deck(corner, "osc", t_start="25n")
    with pytest.raises(benchkit.BenchError, match="bench deck gone"):
        benchkit.bench_deck(corner, "gone")


# MODEL MODE

BUDGET_LINES = ["# jitter budget, an estimate", "jitter_ps = 1.234"]


def model_run(monkeypatch, tmp_path, figure_lines):
    """main_model under sign-off's environment, with the fit and the model runs replaced."""
    for key, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                       "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                       "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(key, value)
    typical = fit.read_parameters(CASES / "model_typical.params")
    side = {"vco_direct_bands": "13 14", "vco_load_ppm": -4500.0}
    monkeypatch.setattr(fit, "measure", lambda corner: (dict(typical), dict(side)))
    calls = []

    def lines(parameters, folder, jobs):
        calls.append((Path(parameters), Path(folder), jobs))
        return figure_lines()

    monkeypatch.setattr(fit.modelbench, "figure_lines", lines)
    monkeypatch.setattr(fit.budget, "budget", lambda corner, path: (BUDGET_LINES, {}))
    return fit.main_model(), calls


def test_model_mode_prints_the_rows_from_the_fitted_file(monkeypatch, tmp_path, capsys):
    rows = ["# N 23.4, band 31, lock at 0.45 V, gain code 5", "bandwidth_mhz = 0.912", "peaking_db = 1.10",
            "# worst: NINT 24, FRAC 0x004000, tracking on", "spur_dbc = -78.0"]
    code, calls = model_run(monkeypatch, tmp_path, lambda: (rows, {"transfer": 2.5, "spurs": 4.0}))
    out = capsys.readouterr().out
    assert code == 0
    assert calls == [(tmp_path / fit.PARAMETER_FILE, tmp_path / "model", fit.WORKERS)]
    assert out.endswith("\n".join(rows + BUDGET_LINES) + "\n")
    assert "preset_band = 14\n" in out and "cpu_model_spurs_s = 4.0\n" in out
    assert fit.read_parameters(tmp_path / fit.PARAMETER_FILE)["filter_r1_ohm"] == pytest.approx(30e3)


def test_model_mode_fails_when_a_model_run_fails(monkeypatch, tmp_path, capsys):
    def failing():
        raise fit.modelbench.MeasurementError("cold start at N 24.6: not locked at cycle 50000 (state 8)")

    code, _ = model_run(monkeypatch, tmp_path, failing)
    captured = capsys.readouterr()
    assert code == 1
    assert "model bench failed: model run on" in captured.err and "not locked at cycle 50000" in captured.err
    assert "bandwidth_mhz" not in captured.out and "preset_band" not in captured.out



def test_model_mode_under_signoff_names_what_is_missing(monkeypatch, capsys):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    assert fit.main_model() == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


# DIVIDER START

def test_read_last_point_takes_the_last_time_point():
    values = fit.read_last_point(CASES / "fit_divider_rest.raw")
    assert values["div_clk16"] == pytest.approx(4.459118e-08)
    assert values["half31"] == pytest.approx(-4.303735e-04)
    assert values["xdiv16.fop"] == pytest.approx(1.693865475)
    assert values["xdiv31.clk1"] == pytest.approx(7.522464e-04)
    assert "vdd" in values and "time" not in values and "i(vdd)" not in values and len(values) == 10


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("No. Points: 2", "No. Points: 3"),
     "12 names and 26 numbers for 12 variables at 3 points"),
    (lambda text: text.replace("1.693867264676311e+00", "1.69386726467631le+00"), "is not a number"),
    (lambda text: text.replace("Transient Analysis", "Operating Point"), "is not a transient"),
    (lambda text: text.rsplit("\n", 3)[0] + "\n", "12 names and 24 numbers for 12 variables at 2 points"),
])
def test_read_last_point_refuses_a_garbled_file(tmp_path, change, message):
    path = tmp_path / "rest.raw"
    path.write_text(change((CASES / "fit_divider_rest.raw").read_text()))
    with pytest.raises(benchkit.BenchError, match=message):
        fit.read_last_point(path)
    with pytest.raises(benchkit.BenchError, match="not written"):
        fit.read_last_point(tmp_path / "none.raw")


def start_points():
    return (operating.read_operating_point(CASES / "fit_divider_bias.raw"),
            fit.read_last_point(CASES / "fit_divider_rest.raw"))


def test_divider_held_nodes_hold_each_bias_and_divider():
    held = fit.divider_held_nodes(*start_points())
    assert held["ib_cml16"] == held["ib_cml31"] == pytest.approx(0.6560029)
    assert held["xbias31.amp_out"] == pytest.approx(0.9847946)
    assert held["div_clk16"] == pytest.approx(4.459118e-08)
    assert held["xdiv31.fop"] == pytest.approx(1.693867265)
    # the bias deck's own divider, counter, tank and devices' inner nodes are left out
    assert not [name for name in held if "xfcount" in name or "tank" in name or "#" in name or name.startswith("xdiv.")]
    assert "vdd" not in held and len(held) == 2 * (3 + 7) + 2 * 2 + 5


def test_divider_held_nodes_need_every_net():
    bias, rest = start_points()
    del rest["half31"]
    with pytest.raises(benchkit.BenchError, match="no start value for half31"):
        fit.divider_held_nodes(bias, rest)
    bias, rest = start_points()
    with pytest.raises(benchkit.BenchError, match="inside the divider at modulus 16"):
        fit.divider_held_nodes(bias, {name: value for name, value in rest.items() if not name.startswith("xdiv16.")})


class StartCorner(benchkit.Corner):
    """A corner whose start decks leave prepared raw files and print a prepared bias current."""

    def simulate(self, name, text):
        self.decks[name] = text
        raws = {"fit_divider_bias": self.bias_raw, "fit_divider_rest": CASES / "fit_divider_rest.raw"}
        if name in raws:
            shutil.copy(raws[name], self.folder / f"{name}.raw")
        return f"bias_core_ua = {self.core}\n" if name == "fit_divider_bias" else "trial_0_hz = 2.5e9\n"


def start_corner(tmp_path, core=10.08, bias_raw=CASES / "fit_divider_bias.raw"):
    corner = StartCorner("tt", 1.8, 27, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    corner.core, corner.bias_raw, corner.decks = core, bias_raw, {}
    return corner


def test_divider_run_starts_from_the_bias_and_the_dividers_at_rest(tmp_path):
    corner = start_corner(tmp_path)
    assert fit.divider_run(corner) == "trial_0_hz = 2.5e9\n"
    assert list(corner.decks) == ["fit_divider_bias", "fit_divider_rest", "fit_divider"]
    assert "Vib16 ib_cml16 0 PWL(0 0 2.0e-09 0.65600)" in corner.decks["fit_divider_rest"]
    assert " uic" in corner.decks["fit_divider_rest"]
    deck = corner.decks["fit_divider"]
    assert "v(ib_cml31)=0.65600" in deck and "v(xdiv16.fop)=1.69387" in deck
    assert deck.index(".ic ") < deck.index(".control") and "rshunt" not in deck
    assert ".param f_low=2.5e+09 f_high=3.5e+09 steps=2 peak=0.4" in deck


def test_divider_run_refuses_an_unstarted_bias_or_a_garbled_point(tmp_path):
    with pytest.raises(benchkit.BenchError, match="fit_divider_bias: the bias sits in its off state"):
        fit.divider_run(start_corner(tmp_path, core=0.02))
    garbled = tmp_path / "garbled.raw"
    garbled.write_text((CASES / "fit_divider_bias.raw").read_text().replace("No. Variables: 22", "No. Variables: 23"))
    with pytest.raises(benchkit.BenchError, match="22 names and 22 values for 23 variables"):
        fit.divider_run(start_corner(tmp_path, bias_raw=garbled))


def test_memory_ratio_known_answer():
    rng = np.random.default_rng(7)
    table = rng.uniform(-60e-15, 60e-15, 60)
    charges = np.zeros_like(table)
    for k in range(table.size):
        charges[k] = table[k] - 0.02 * (table[k] + (charges[k - 1] if k else 0.0))
    ratio, residual = fit.memory_ratio(table, charges)
    assert ratio == pytest.approx(0.02, rel=1e-9)
    assert residual < 1e-20
    with pytest.raises(benchkit.BenchError, match="no charge"):
        fit.memory_ratio(np.zeros(10), np.zeros(10))


# CHARGE TABLE IN ITS RUN ORDER

def bent_curve(errors=fit.CHARGE_ERRORS):
    """Two lines with a 120 ps overlap, a dip of 0.3 fC at -100 ps and a hump of 0.15 fC at +150 ps."""
    errors = np.asarray(errors)
    shape = -0.3e-15 * np.exp(-((errors + 100e-12) / 60e-12) ** 2) + 0.15e-15 * np.exp(-((errors - 150e-12) / 40e-12) ** 2)
    return straight_curve(100e-6, 96e-6, errors) + shape


def run_in_order(table, ratio, first=None):
    """Charges of a run under Q[k] = T[k] - m (T[k] + Q[k-1]); the cycle before the first carries
    the first cycle's own charge unless first is given."""
    charges = np.zeros_like(table)
    for k, value in enumerate(table):
        if k == 0 and first is None:
            charges[0] = value * (1 - ratio) / (1 + ratio)
        else:
            charges[k] = value - ratio * (value + (first if k == 0 else charges[k - 1]))
    return charges


def test_rebuild_charges_known_answer():
    # In the run's order 0, +50, -50, +100, ... every up point from 100 ps follows a down pulse 50 ps
    # shorter, so the run reads it low by m (I_up X - I_dn (X - 50 ps)). The rebuild must return the
    # table exactly.
    table = bent_curve()
    charges = run_in_order(table, 0.05)
    index = fit.CHARGE_ERRORS.index(1.5e-9)
    assert table[index] - charges[index] == pytest.approx(0.05 * (100e-6 * 1.62e-9 - 96e-6 * 1.32e-9), rel=1e-3)
    assert fit.rebuild_charges(charges, 0.05) == pytest.approx(table, abs=1e-22)
    assert fit.rebuild_charges(charges, -0.05) != pytest.approx(table, abs=1e-17)
    assert np.array_equal(fit.rebuild_charges(charges, 1e-300), charges * (1 + 1e-300))


def test_rebuild_charges_refuse_a_wild_ratio_or_garbled_charges():
    charges = run_in_order(bent_curve(), 0.02)
    with pytest.raises(benchkit.BenchError, match="memory ratio 0.5 is not within 0.5 of zero"):
        fit.rebuild_charges(charges, 0.5)
    with pytest.raises(benchkit.BenchError, match="missing or not finite"):
        fit.rebuild_charges(np.where(np.arange(charges.size) == 3, np.nan, charges), 0.02)
    with pytest.raises(benchkit.BenchError, match="missing or not finite"):
        fit.rebuild_charges(charges[:1], 0.02)


def test_charge_figures_rebuild_before_sorting():
    table = bent_curve()
    curve = fit.charge_figures(charge_log(run_in_order(table, 0.03), 0.85), "fit_pump_charge_mid", ratio=0.03)
    order = np.argsort(fit.CHARGE_ERRORS)
    assert curve["charge"] == pytest.approx(table[order], abs=2e-19)


def stretch_logs(table, ratio):
    """Charge runs at three taps and the memory stretch, all under the memory law with the same table."""
    logs = {f"fit_pump_charge_{tap}": charge_log(run_in_order(table, ratio), volts)
            for tap, volts in (("lo", 0.55), ("mid", 0.85), ("hi", 1.15))}
    errors = fit.memory_errors(fit.charge_figures(logs["fit_pump_charge_mid"], "fit_pump_charge_mid"))
    points = np.array(fit.CHARGE_ERRORS)
    order = np.argsort(points)
    stretch = run_in_order(np.interp(errors, points[order], table[order]), ratio, first=0.0)
    logs[fit.MEMORY_NAME] = charge_log(stretch, 0.85, errors)
    return logs


def test_rebuilt_curves_recover_the_table_and_the_memory():
    table = bent_curve()
    curves, side, lines = fit.rebuilt_curves(stretch_logs(table, 0.04))
    order = np.argsort(fit.CHARGE_ERRORS)
    assert side["pump_memory_ratio"] == pytest.approx(0.04, abs=1e-4)
    assert side["pump_memory_ratio_as_run"] < 0.038
    assert side["pump_memory_residual_fc"] < 0.001
    for tap in fit.CHARGE_TAPS:
        assert curves[tap]["charge"] == pytest.approx(table[order], abs=0.001e-15)
    gap = fit.line_gap(curves["mid"]["error"], curves["mid"]["charge"])
    assert gap == pytest.approx(0, abs=0.001e-15)
    assert side["pump_line_gap_as_run_fc"] < -0.5
    assert len(lines) == fit.MEMORY_LEAD + fit.MEMORY_CYCLES


def test_rebuilt_curves_fail_when_the_ratio_does_not_settle(monkeypatch):
    monkeypatch.setattr(fit, "MEMORY_ROUNDS", 1)
    with pytest.raises(benchkit.BenchError, match="the ratio still moved by 0.0034 after 1 rebuilds"):
        fit.rebuilt_curves(stretch_logs(bent_curve(), 0.04))


# BEND NEAR ZERO

def test_bend_known_answer_in_both_orders():
    # On two lines with a 0.4 fC step, departures planted at -100 and +150 ps; the largest in
    # magnitude wins, with its sign. At zero the curve is held to the nearer line.
    errors = np.array(fit.CHARGE_ERRORS)
    lines = straight_curve(100e-6, 96e-6, errors) + np.where(errors > 0, 0.4e-15, 0.0)
    for low, high in ((-0.30e-15, 0.35e-15), (-0.35e-15, 0.30e-15)):
        charges = lines + np.select([errors == -100e-12, errors == 150e-12], [low, high], 0.0)
        expected = low if abs(low) > abs(high) else high
        assert fit.bend(errors, charges) == pytest.approx(expected, abs=1e-21)
    zero = lines + np.where(errors == 0, -0.5e-15, 0.0)
    assert fit.bend(errors, zero) == pytest.approx(-0.5e-15, abs=1e-21)
    assert fit.bend(errors, lines) == pytest.approx(0, abs=1e-21)


def test_bend_refuses_a_curve_without_points_near_zero():
    errors = np.array([e for e in fit.CHARGE_ERRORS if abs(e) > 300e-12])
    with pytest.raises(benchkit.BenchError, match="no phase error within 200 ps"):
        fit.bend(errors, straight_curve(100e-6, 96e-6, errors))


def test_scale_to_charge_prints_the_largest_bend_over_the_taps():
    errors = np.sort(fit.CHARGE_ERRORS)
    for low, high in ((-0.2e-15, 0.3e-15), (-0.3e-15, 0.2e-15)):
        curves = {}
        for tap, volts, planted in (("lo", 0.55, low), ("mid", 0.85, 0.0), ("hi", 1.15, high)):
            charges = straight_curve(100e-6, 97e-6, errors) + np.where(errors == 50e-12, planted, 0.0)
            curves[tap] = {"error": errors, "charge": charges, "out_v": volts}
        _, side = fit.scale_to_charge(flat_pump(100e-6), curves, 112e-12)
        assert side["pump_bend_fc"] == pytest.approx((low if abs(low) > abs(high) else high) * 1e15, abs=1e-6)
        assert side["pump_bend_fc_mid"] == pytest.approx(0, abs=1e-6)
