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


def test_pump_comparison_reads_the_fitted_tables_at_the_ten_cycle_voltage():
    from guarsyn import loopbench
    code = benchkit.GAIN_CODE
    points = benchkit.VCTRL_POINTS
    parameters = {f"pump_up_gain_{code}": np.linspace(83e-6, 75e-6, len(points)),
                  f"pump_down_gain_{code}": np.full(len(points), 77e-6)}
    ten = {"tencycle_pump_out_v": 0.65, "tencycle_pump_up_ua": 80.0, "tencycle_pump_down_ua": 78.54}
    result = loopbench.pump_comparison(ten, (parameters, {}))
    assert result["pump_fit_up_ua"] == pytest.approx(81.0)
    assert result["pump_fit_down_ua"] == pytest.approx(77.0)
    assert result["pump_fit_gap_pct"] == pytest.approx(1.96, abs=0.01)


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
    assert ".param band=12 trim=16 gain=2 preset=0.8123" in text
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
