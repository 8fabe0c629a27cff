import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from guarsyn import benchkit, tencycle

ROOT = Path(__file__).resolve().parents[1]


def run_bench(*args, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", "guarsyn.loopbench", "loop", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_unknown_corner_fails_with_its_name():
    result = run_bench("--corner", "nokit")
    assert result.returncode == 1
    assert "unknown corner 'nokit'" in result.stderr
    assert "locked" not in result.stdout


def test_outside_signoff_without_corner_names_what_is_missing():
    result = run_bench()
    assert result.returncode == 1
    assert "SIGNOFF_CORNER" in result.stderr


def test_a_run_outside_signoff_takes_the_solver_options_of_signoff(tmp_path):
    corner = benchkit.Corner.standalone("ss", tmp_path / "run")
    lines = corner.header.read_text().splitlines()
    assert ".options klu" in lines
    assert ".param vdd=1.71" in lines


def test_control_for_known_answer():
    # 2.3 GHz at 0.45 V rising 50 MHz a step of 0.1 V: 2.4 GHz lies at 0.65 V.
    table = 2.3e9 + 0.5e9 * (benchkit.VCTRL_POINTS - 0.45)
    assert benchkit.control_for(table, 2.4e9) == pytest.approx(0.65, abs=1e-9)
    # A falling table gives the same voltage.
    assert benchkit.control_for(table[::-1].copy(), 2.4e9) == pytest.approx(1.05, abs=1e-9)


def test_pick_band_takes_the_offset_and_refuses_a_target_out_of_reach():
    tables = {band: 2.2e9 + 0.1e9 * band + 0.2e9 * (benchkit.VCTRL_POINTS - 0.45) for band in range(3)}
    band, table = benchkit.pick_band(tables, 2.38e9)
    assert band == 1
    band, _ = benchkit.pick_band(tables, 2.38e9, offset=0.1e9)
    assert band == 0
    with pytest.raises(benchkit.BenchError, match="band 2 is the last of the bands measured"):
        benchkit.pick_band(tables, 3.0e9)
    every = {band: 2.2e9 + 0.1e9 * band + 0.2e9 * (benchkit.VCTRL_POINTS - 0.45) for band in range(32)}
    with pytest.raises(benchkit.BenchError, match="band 31 does not reach"):
        benchkit.pick_band(every, 6.0e9)
    some = {band: every[band] for band in range(12, 16)}
    assert benchkit.pick_band(some, 3.68e9)[0] == 14
    with pytest.raises(benchkit.BenchError, match="band 12 is the last"):
        benchkit.pick_band(some, 3.3e9)


def test_crossings_known_answer():
    time_axis = np.linspace(0, 4e-9, 4001)
    wave = np.sin(2 * np.pi * 1e9 * time_axis - 0.3)
    rising = benchkit.crossings(time_axis, wave, 0.0)
    falling = benchkit.crossings(time_axis, wave, 0.0, rising=False)
    expected = (0.3 / (2 * np.pi) + np.arange(4)) * 1e-9
    assert rising == pytest.approx(expected, abs=1e-13)
    assert falling[0] == pytest.approx(expected[0] + 0.5e-9, abs=1e-13)


def test_figures_reads_only_name_equals_number():
    text = "power_mw = 13.9\nbad = 1.2 mW\nlocked = 1\nfitted band 13, control 1.02 V\n"
    assert benchkit.figures(text) == {"power_mw": 13.9, "locked": 1.0}


def test_expected_moduli_start_with_the_forced_list():
    moduli = tencycle.expected_moduli(10)
    assert moduli[:len(tencycle.FORCED)] == tencycle.FORCED
    assert len(moduli) == 10
    assert all(16 <= word <= 31 for word in moduli)


# PUMP COMPARISON

ERRORS = (0.0, 50e-12, -50e-12, 100e-12, -100e-12, 150e-12, -150e-12, 200e-12, -200e-12, 350e-12, -350e-12,
          600e-12, -600e-12, 900e-12, -900e-12, 1.2e-9, -1.2e-9, 1.5e-9, -1.5e-9)
TAPS_V = (0.5, 0.85, 1.2)


def pump_parameters(up=100e-6, down=95e-6, bend=2e-15, up_scale=1.0):
    """Fitted pump of flat sources, whose table follows them beyond 200 ps with a constant extra
    charge there, and up_scale on the up side of both."""
    points = benchkit.VCTRL_POINTS
    errors = np.array(sorted(ERRORS))
    curve = np.where(errors > 0, up * up_scale * errors, down * errors) + bend
    return {f"pump_up_gain_{benchkit.GAIN_CODE}": np.full(len(points), up * up_scale),
            f"pump_down_gain_{benchkit.GAIN_CODE}": np.full(len(points), down),
            "pump_trim_ratio": np.ones(32), "pfd_reset_delay_s": 110e-12,
            "pump_charge_error_s": errors, "pump_charge_v": np.array(TAPS_V),
            "pump_charge_c": np.tile(curve, len(TAPS_V)), "pump_memory_ratio": np.array([0.0])}


def ten_cycle_figures(errors_ps, charges_fc, volts=0.85):
    figures = {"tencycle_pump_out_v": volts}
    for number, (error, charge) in enumerate(zip(errors_ps, charges_fc), start=1):
        figures.update({f"tencycle_window_{number}_error_ps": error, f"tencycle_window_{number}_charge_fc": charge,
                        f"tencycle_window_{number}_pump_v": volts})
    return figures


# the forced list's running errors at 417 ps a period
RUN_ERRORS_PS = (0.0, 0.0, -2085.0, 0.0, 2085.0, 0.0, 0.0, -417.0, 1251.0)


def test_model_charge_is_the_sources_plus_the_departure():
    from guarsyn import loopbench
    parameters = pump_parameters()
    # Inside the table the model delivers the table, whatever the reset overlap.
    assert loopbench.model_charge(parameters, 0.0, 0.85) == pytest.approx(2e-15, abs=1e-21)
    assert loopbench.model_charge(parameters, 0.6e-9, 0.7) == pytest.approx(62e-15, abs=1e-21)
    assert loopbench.model_charge(parameters, -0.9e-9, 1.0) == pytest.approx(-83.5e-15, abs=1e-21)
    # Beyond 1.5 ns the departure is held and the sources carry the rest.
    assert loopbench.model_charge(parameters, 2.0e-9, 0.85) == pytest.approx(202e-15, abs=1e-21)
    assert loopbench.model_charge(parameters, -2.0e-9, 0.85) == pytest.approx(-188e-15, abs=1e-21)
    with pytest.raises(benchkit.BenchError, match="outside the fitted points"):
        loopbench.model_charge(parameters, 1e-9, 1.3)


def test_model_charge_scales_the_straight_part_with_the_sources():
    from guarsyn import loopbench
    parameters = pump_parameters()
    parameters[f"pump_up_gain_{benchkit.GAIN_CODE}"] = np.full(len(benchkit.VCTRL_POINTS), 110e-6)
    # The table and the held departure beyond it: 152 fC at 1.5 ns, less 15 fC of sources there, plus 110 uA
    # over the whole width at 2 ns.
    expected = 152e-15 - 110e-6 * 1.61e-9 + 110e-6 * 2.11e-9
    assert loopbench.model_charge(parameters, 2.0e-9, 0.85) == pytest.approx(expected, abs=1e-21)
    assert loopbench.model_charge(parameters, 1.0e-9, 0.85) == pytest.approx(102e-15, abs=1e-21)


def test_pump_comparison_known_answer():
    from guarsyn import loopbench
    parameters = pump_parameters()
    charges = [loopbench.model_charge(parameters, error * 1e-12, 0.85) * 1e15 for error in RUN_ERRORS_PS]
    charges[4] *= 1.015
    charges[1] += 0.4
    # A window short of 1 ns is printed but not judged.
    charges[7] *= 1.1
    result = loopbench.pump_comparison(ten_cycle_figures(RUN_ERRORS_PS, charges), (parameters, {}))
    assert result["pump_fit_gap_pct"] == pytest.approx(100 * (1 - 1 / 1.015), abs=1e-6)
    assert result["pump_fit_window_5_fc"] == pytest.approx(100e-6 * 2.085e-9 * 1e15 + 2.0, abs=1e-6)
    assert result["pump_fit_window_8_fc"] == pytest.approx(-95e-6 * 0.417e-9 * 1e15 + 2.0, abs=1e-6)
    assert result["pump_fit_zero_fc"] == pytest.approx(0.4, abs=1e-9)
    assert result["pump_fit_up_ua"] == pytest.approx(100.0)
    assert result["pump_fit_down_ua"] == pytest.approx(95.0)


def test_pump_comparison_takes_the_memory_of_the_window_before():
    from guarsyn import loopbench
    parameters = pump_parameters()
    plain = [loopbench.model_charge(parameters, error * 1e-12, 0.85) for error in RUN_ERRORS_PS]
    remembered, before = [], 0.0
    for charge in plain:
        before = charge - 0.02 * (charge + before)
        remembered.append(before * 1e15)
    parameters["pump_memory_ratio"] = np.array([0.02])
    ten = ten_cycle_figures(RUN_ERRORS_PS, remembered)
    result = loopbench.pump_comparison(ten, (parameters, {}))
    assert result["pump_fit_gap_pct"] < 1e-9
    assert result["pump_fit_window_5_fc"] == pytest.approx(remembered[4], abs=1e-9)
    parameters["pump_memory_ratio"] = np.array([0.0])
    assert loopbench.pump_comparison(ten, (parameters, {}))["pump_fit_gap_pct"] > 1.5


def test_pump_comparison_fails_on_an_up_side_scaled_by_0_9():
    from guarsyn import loopbench
    parameters = pump_parameters()
    charges = [loopbench.model_charge(parameters, error * 1e-12, 0.85) * 1e15 for error in RUN_ERRORS_PS]
    ten = ten_cycle_figures(RUN_ERRORS_PS, charges)
    assert loopbench.pump_comparison(ten, (parameters, {}))["pump_fit_gap_pct"] < 1e-9
    result = loopbench.pump_comparison(ten, (pump_parameters(up_scale=0.9), {}))
    assert result["pump_fit_gap_pct"] > 2.0
    assert result["pump_fit_gap_pct"] == pytest.approx(10 * 208.5 / 210.5, abs=0.05)


def test_pump_comparison_refuses_too_few_windows_beyond_the_overlap():
    from guarsyn import loopbench
    parameters = pump_parameters()
    errors = list(RUN_ERRORS_PS)
    errors[2] = -417.0
    charges = [loopbench.model_charge(parameters, error * 1e-12, 0.85) * 1e15 for error in errors]
    with pytest.raises(benchkit.BenchError, match="0 down windows beyond 1000 ps"):
        loopbench.pump_comparison(ten_cycle_figures(errors, charges), (parameters, {}))


def test_pump_comparison_refuses_a_missing_or_garbled_window():
    from guarsyn import loopbench
    parameters = pump_parameters()
    ten = ten_cycle_figures(RUN_ERRORS_PS, [1.0] * len(RUN_ERRORS_PS))
    del ten["tencycle_window_9_pump_v"]
    with pytest.raises(benchkit.BenchError, match="no tencycle_window_9_pump_v"):
        loopbench.pump_comparison(ten, (parameters, {}))
    ten = ten_cycle_figures(RUN_ERRORS_PS, [1.0] * len(RUN_ERRORS_PS))
    ten["tencycle_window_3_charge_fc"] = float("nan")
    with pytest.raises(benchkit.BenchError, match="window 3"):
        loopbench.pump_comparison(ten, (parameters, {}))
    del parameters["pump_charge_v"]
    with pytest.raises(benchkit.BenchError, match="no fitted pump_charge_v"):
        loopbench.pump_comparison(ten_cycle_figures(RUN_ERRORS_PS, [1.0] * 9), (parameters, {}))


class SurveyCorner:
    """A corner whose oscillator runs print a made-up band table: band b at 2.6 GHz less 15 MHz a code."""

    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.decks = {}

    def includes(self, parents=()):
        return f".include {self.header}\n.include {self.netlist}"

    def simulate(self, name, text):
        self.decks[name] = text
        first = int(text.split("band_first=")[1].split()[0])
        last = int(text.split("band_last=")[1].split()[0])
        points = range(9) if "points=9" in text else [4]
        return "\n".join(f"f_b{band:02d}_p{point}_ghz = {2.6 - 0.015 * band + 0.004 * (point - 4):.6f}"
                         for band in range(first, last + 1) for point in points)


def test_vco_bands_survey_the_middle_then_run_the_bands_near_the_target(tmp_path):
    corner = SurveyCorner(tmp_path)
    tables = benchkit.vco_bands(corner)
    target = (benchkit.NINT + benchkit.FRAC / (1 << 24)) * benchkit.REFERENCE
    nearest = round((2.6e9 - target) / 15e6)
    assert sorted(tables) == list(range(nearest - benchkit.SURVEY_BELOW, nearest + benchkit.SURVEY_ABOVE + 1))
    assert "points=1" in corner.decks["vco_survey"] and "band_first=0 band_last=31" in corner.decks["vco_survey"]
    assert tables[nearest] == pytest.approx((2.6 - 0.015 * nearest + 0.004 * (np.arange(9) - 4)) * 1e9)


def test_vco_frequencies_name_a_missing_point():
    log = "f_b12_p0_ghz = 2.4\nf_b12_p4_ghz = 2.41\n"
    assert benchkit.vco_frequencies(log, [12], [0, 4], "run")[12] == pytest.approx([2.4e9, 2.41e9])
    with pytest.raises(benchkit.BenchError, match="run: no figure f_b12_p8_ghz"):
        benchkit.vco_frequencies(log, [12], [0, 4, 8], "run")


def test_ten_cycle_deck_sets_every_parameter_and_its_own_start_file(tmp_path):
    corner = benchkit.Corner("tt", 1.8, 27, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    points = {name: {} for name in ("op_pump", "op_divider", "op_pfd_buffer")}
    points["op_oscillator"] = {"tankp": 1.3, "tankn": 1.3, "xvco.gatelp": 1.1, "xvco.gateln": 1.1,
                               "xvco.gatehp": 1.8, "xvco.gatehn": 1.8}
    text = tencycle.ten_cycle_deck(corner, "preroll_low", 12, 0.8123, points, 7.5e-11, preroll_only=True)
    assert text.splitlines()[0].startswith("Ten reference cycles")
    assert f".include {tmp_path / 'preroll_low_start.spice'}" in text
    assert ".param band=12 trim=16 gain=6 preset=0.8123" in text
    assert "preroll_only=1" in text and "reference_delay=7.5000e-11" in text
    assert f"fcount_periods={tencycle.FCOUNT_PERIODS}" in text
    assert "loop_start.spice" not in text
    start = (tmp_path / "preroll_low_start.spice").read_text()
    assert "v(tankp)" not in start and "v(xtop.tankp)=1.30000" in start
    assert "xtop.vctrl" not in start


def test_bench_deck_refuses_a_run_file_it_does_not_include(tmp_path):
    corner = benchkit.Corner("tt", 1.8, 27, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(benchkit.BenchError, match="no include of start.spice"):
        benchkit.bench_deck(corner, "vco_middle", run_files={"start.spice": tmp_path / "start.spice"})


def test_every_band_repeats_the_nearest_band_run():
    from guarsyn import loopbench
    tables = {band: np.full(9, 2.4e9 - 15e6 * band) for band in (11, 12, 13, 14)}
    lines = loopbench.every_band(tables)
    assert sorted(lines) == [f"vco_band_{band:02d}" for band in range(32)]
    assert lines["vco_band_12"] is tables[12]
    assert lines["vco_band_00"] is tables[11] and lines["vco_band_31"] is tables[14]
    with pytest.raises(benchkit.BenchError, match="no oscillator band"):
        loopbench.every_band({})
