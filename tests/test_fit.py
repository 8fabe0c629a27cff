from pathlib import Path

import numpy as np
import pytest

from guarsyn import benchkit, fit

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
    del parameters["pump_up_gain_7"]
    with pytest.raises(benchkit.BenchError, match="pump_up_gain_7 was not measured"):
        fit.write_parameters(tmp_path / "model.txt", parameters)
    parameters = complete_parameters()
    parameters["pump_trim_ratio"] = np.ones(31)
    with pytest.raises(benchkit.BenchError, match="pump_trim_ratio has 31 numbers, expected 32"):
        fit.write_parameters(tmp_path / "model.txt", parameters)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines + ["vdd 1.8"], "line 68: vdd repeated"),
    (lambda lines: lines + ["vco_band_32 1 2 3 4 5 6 7 8 9"], "line 68: unknown name vco_band_32"),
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
    with pytest.raises(benchkit.BenchError, match=message):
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
    pump, side = fit.pump_figures((CASES / "fit_pump.log").read_text(), 8)
    # Gain code g gives about (0.7 + 0.1 g) x 100 uA.
    assert pump["pump_up_gain_0"][4] == pytest.approx(70e-6, rel=0.03)
    assert pump["pump_down_gain_7"][4] == pytest.approx(140e-6, rel=0.03)
    assert pump["pump_trim_ratio"][16] == 1
    assert pump["pump_trim_ratio"][0] < 0.9 < 1.1 < pump["pump_trim_ratio"][31]
    assert side["ib_cp_a"] == pytest.approx(10e-6, rel=0.05)


def test_missing_figure_in_the_pump_log_fails_with_its_name():
    with pytest.raises(benchkit.BenchError, match="fit_pump: no figure leak_a in the log"):
        fit.pump_figures((CASES / "fit_pump_missing.log").read_text(), 8)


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
    text = (CASES / "fit_pump.log").read_text().replace("ib_cp_a = 9.99863E-06", "ib_cp_a = 0")
    with pytest.raises(benchkit.BenchError, match="bias current ib_cp_a is 0 A"):
        fit.pump_figures(text, 8)


class LogCorner(benchkit.Corner):
    """A corner whose simulations return a prepared log."""

    def simulate(self, name, text):
        self.cpu[name] = 0.0
        return self.log


def oscillator_log(bands, period, swing=1.2):
    lines = []
    for band, end in zip(bands, fit.band_schedule(bands)):
        for point in range(len(benchkit.VCTRL_POINTS)):
            first = end - fit.BAND_WINDOW + 0.1e-9
            lines += [f"first_b{band:02d}_p{point}_s = {first:.6e}", f"last_b{band:02d}_p{point}_s = "
                      f"{first + 10 * period:.6e}", f"span_b{band:02d}_p{point}_s = {10 * period:.6e}",
                      f"swing_b{band:02d}_p{point}_v = {swing}"]
    return "\n".join(lines + ["tank_common_v = 0.67"])


def test_oscillator_tables_read_the_span_and_refuse_a_stopped_tank(tmp_path):
    time_axis = np.arange(0, 40e-9, 1e-12)
    tank = np.sin(2 * np.pi * time_axis / 0.4e-9)
    first = np.sin(2 * np.pi * (time_axis - 0.25e-9) / 0.8e-9)
    half = 1.8 * (np.mod(time_axis - 0.5e-9, 4e-9) < 2e-9)
    div = 1.8 * (np.mod(time_axis - 0.9e-9, 10e-9) < 5e-9)
    np.savetxt(tmp_path / "fit_divider_delay.txt",
               np.column_stack([time_axis, tank, time_axis, first, time_axis, half, time_axis, div]))
    corner = LogCorner("tt", 1.8, 27, Path("h"), Path("n"), tmp_path)
    corner.log = oscillator_log([12, 13], 1 / 2.4e9)
    tables, extra = fit.oscillator_tables(corner, [13, 12])
    assert sorted(tables) == [12, 13]
    assert tables[13] == pytest.approx(np.full(9, 2.4e9), rel=1e-6)
    assert extra["common"] == 0.67 and extra["swing"] == 1.2
    corner.log = oscillator_log([12, 13], 1 / 2.4e9, swing=0.1)
    with pytest.raises(benchkit.BenchError, match="band 12 at 0.45 V does not oscillate"):
        fit.oscillator_tables(corner, [12, 13])
    corner.log = oscillator_log([12, 13], 1 / 2.4e9).replace("span_b13_p8_s", "span_b13_p8")
    with pytest.raises(benchkit.BenchError, match="no figure span_b13_p8_s"):
        fit.oscillator_tables(corner, [12, 13])
