from pathlib import Path

import numpy as np
import pytest

from guarsyn import budget, linearloop, modelbench
from guarsyn.budget import BudgetError

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-9
FITTED_TT = CASES / "model_fitted_tt.params"


# INTEGRATION

def test_white_density_integrates_to_its_rms():
    grid = np.geomspace(1e3, 1e8, 2000)
    density = np.full_like(grid, 1e-32)                    # s^2/Hz
    expected = np.sqrt(1e-32 * (budget.BAND[1] - budget.BAND[0]))
    assert budget.integrate(grid, density) == pytest.approx(expected, rel=1e-3)
    assert budget.integrate(grid, 4 * density) == pytest.approx(2 * expected, rel=1e-3)


def test_integration_refuses_a_short_grid_and_bad_values():
    with pytest.raises(BudgetError):
        budget.integrate(np.geomspace(1e5, 1e8, 10), np.ones(10))
    with pytest.raises(BudgetError):
        budget.integrate(np.geomspace(1e3, 1e8, 10), -np.ones(10))
    with pytest.raises(BudgetError):
        budget.integrate(np.geomspace(1e3, 1e8, 10), np.full(10, np.nan))


def test_sequence_density_of_white_noise_holds_its_variance():
    rng = np.random.default_rng(7)
    values = rng.normal(0.0, 2e-12, 1 << 16)
    frequencies, density = budget.sequence_density(values, 1 / PERIOD)
    assert np.mean(density[100:]) == pytest.approx(2 * (2e-12) ** 2 * PERIOD, rel=0.03)
    share = (budget.BAND[1] - budget.BAND[0]) / budget.BAND[1]
    jitter = budget.sequence_jitter(values, 1 / PERIOD, lambda f: np.ones_like(f))
    assert jitter == pytest.approx(2e-12 * np.sqrt(share), rel=0.03)
    twice = budget.sequence_jitter(values, 1 / PERIOD, lambda f: 2 * np.ones_like(f))
    assert twice == pytest.approx(2 * jitter, rel=1e-9)


def test_tone_inside_the_band_counts_and_one_outside_does_not():
    cycles = np.arange(1 << 16)
    inside = 3e-12 * np.sin(2 * np.pi * 1e6 * cycles * PERIOD)
    outside = 3e-12 * np.sin(2 * np.pi * 2e3 * cycles * PERIOD)
    unit = lambda f: np.ones_like(f)
    assert budget.sequence_jitter(inside, 1 / PERIOD, unit) == pytest.approx(3e-12 / np.sqrt(2), rel=0.02)
    assert budget.sequence_jitter(outside, 1 / PERIOD, unit) < 0.05e-12


def test_short_or_garbled_sequence_fails():
    with pytest.raises(BudgetError):
        budget.sequence_density(np.zeros(100), 1 / PERIOD)
    values = np.zeros(4096)
    values[7] = np.inf
    with pytest.raises(BudgetError):
        budget.sequence_density(values, 1 / PERIOD)


# SWITCHED PUMP NOISE

def flat(level):
    return lambda f: np.full(np.shape(f), level, dtype=float)


def slow(level, corner=1e6):
    return lambda f: np.where(np.asarray(f) < corner, level, 0.0)


def test_white_noise_folds_with_the_on_time_share():
    errors = np.full(4096, 150e-12)                          # up side leads every cycle
    overlap = 270e-12
    density = budget.switched_density(flat(1e-22), flat(0.0), flat(1e-22), PERIOD, overlap, errors, [1e5])
    assert density[0] == pytest.approx(1e-22 * (overlap + 150e-12) / PERIOD, rel=0.01)


def test_slow_noise_passes_with_the_square_of_the_share():
    errors = np.full(4096, -100e-12)                         # down side leads every cycle
    overlap = 300e-12
    density = budget.switched_density(flat(0.0), slow(1e-22), slow(1e-22), PERIOD, overlap, errors, [1e5])
    assert density[0] == pytest.approx(1e-22 * ((overlap + 100e-12) / PERIOD) ** 2, rel=1e-6)
    swapped = budget.switched_density(slow(1e-22), flat(0.0), slow(1e-22), PERIOD, overlap, errors, [1e5])
    assert swapped[0] == pytest.approx(1e-22 * (overlap / PERIOD) ** 2, rel=1e-6)


def test_noise_common_to_both_sides_cancels_inside_the_overlap():
    rng = np.random.default_rng(3)
    errors = rng.choice([-200e-12, 200e-12], 4096)
    overlap = 270e-12
    common_white = budget.switched_density(flat(1e-22), flat(1e-22), flat(0.0), PERIOD, overlap, errors, [1e5])
    assert common_white[0] == pytest.approx(1e-22 * np.mean(np.abs(errors)) / PERIOD, rel=0.02)
    on_up, on_down = budget.on_times(errors, overlap)
    common_slow = budget.switched_density(slow(1e-22), slow(1e-22), slow(0.0), PERIOD, overlap, errors, [1e5])
    assert common_slow[0] == pytest.approx(1e-22 * ((on_up - on_down) / PERIOD) ** 2, rel=1e-6, abs=1e-30)


def test_on_times_take_each_side_its_part_of_the_error():
    on_up, on_down = budget.on_times([100e-12, -300e-12], 250e-12)
    assert on_up == pytest.approx(300e-12)
    assert on_down == pytest.approx(400e-12)


def two_lines(up, down):
    return lambda errors: up * np.maximum(errors, 0) - down * np.maximum(-np.asarray(errors), 0)


def test_lock_offset_gives_zero_mean_charge():
    output_hz = 2.4e9
    matched = two_lines(1e-4, 1e-4)
    assert budget.lock_offset(np.full(100, 0.3), matched, output_hz) == pytest.approx(-0.3 / output_hz)
    offset = budget.lock_offset(np.array([0.5, -0.5] * 50), two_lines(2e-4, 1e-4), output_hz)
    assert offset == pytest.approx(-0.5 / output_hz / 3, rel=1e-6)
    flipped = budget.lock_offset(np.array([0.5, -0.5] * 50), two_lines(1e-4, 2e-4), output_hz)
    assert flipped == pytest.approx(0.5 / output_hz / 3, rel=1e-6)


def test_charge_curve_follows_the_table_and_the_code():
    values = modelbench.read_parameters(FITTED_TT)
    curve = budget.charge_curve(values, 6, 16, 0.85)
    axis = values["pump_charge_error_s"]
    taps = values["pump_charge_v"]
    table = values["pump_charge_c"].reshape(taps.size, axis.size)
    middle = np.array([np.interp(0.85, taps, table[:, index]) for index in range(axis.size)])
    assert curve(axis) == pytest.approx(middle, rel=1e-6, abs=1e-18)
    doubled = budget.charge_curve(values, 15, 16, 0.85)
    assert doubled(np.array([1e-9]))[0] > 1.5 * curve(np.array([1e-9]))[0]
    beyond = curve(np.array([2e-9, 1.5e-9]))
    up = values["pump_trim_ratio"][16] * linearloop.pump_current(values, "up", 6, 0.85)
    assert beyond[0] - beyond[1] == pytest.approx(up * 0.5e-9, rel=1e-6)


# OSCILLATOR

def synthetic_kicks(response, phases, period=400e-12, charge=10e-15, spacing=12, step=0.5e-12):
    """Twin and kicked tank voltages, and the kick pulses, of kicks that move the phase by response * charge."""
    kicks = len(phases)
    starts = 20 * period + np.arange(kicks) * spacing * period + np.asarray(phases) * period
    time = np.arange(0, starts[-1] + (spacing + 2) * period, step)
    delay = np.zeros_like(time)
    for start, value in zip(starts, response):
        delay += np.where(time > start + 2e-12, -value * charge * period / (2 * np.pi), 0.0)
    twin = np.sin(2 * np.pi * time / period)
    kicked = np.sin(2 * np.pi * (time - delay) / period)
    pulse = np.zeros_like(time)
    for start in starts:
        pulse[(time >= start) & (time < start + 4e-12)] = 1.0
    table = np.column_stack([time, kicked, time, twin, time, twin, time, -twin, time, pulse])
    return table, starts


def test_kick_response_recovers_the_sensitivity_and_its_sign():
    phases = np.linspace(0.02, 0.96, 12)
    response = 3e11 * np.cos(2 * np.pi * phases) + 5e10
    table, starts = synthetic_kicks(response, phases)
    found_starts, found_phases, found, period = budget.kick_response(table, 10e-15)
    assert period == pytest.approx(400e-12, rel=1e-6)
    assert found_phases == pytest.approx(phases, abs=2e-3)
    assert found == pytest.approx(response, rel=0.01, abs=2e9)


def test_kicks_not_applied_fail():
    table, _ = synthetic_kicks(np.zeros(12), np.linspace(0.02, 0.96, 12))
    table[:, 9] = 0.0
    with pytest.raises(BudgetError):
        budget.kick_response(table, 10e-15)


def test_white_phase_noise_of_a_cosine_sensitivity():
    phases = np.arange(48) / 48
    amplitude = 2e11
    sensitivity = amplitude * np.cos(2 * np.pi * phases)
    zero = np.zeros((1, 48))
    source = np.full((1, 48), 1e-22)
    frequencies = np.array([1e6])
    one_side, rate, _ = budget.oscillator_phase_noise(phases, sensitivity, (source, zero, zero),
                                                      (zero, zero, zero), frequencies)
    assert rate == pytest.approx(amplitude ** 2 * 1e-22 / 2, rel=1e-3)
    assert one_side[0] == pytest.approx(rate / (2 * np.pi * 1e6) ** 2, rel=1e-9)

    # A source across the tank drives the two sides in opposite directions, so it counts four times.
    across, across_rate, _ = budget.oscillator_phase_noise(phases, sensitivity, (source, source, -source),
                                                           (zero, zero, zero), frequencies)
    assert across_rate == pytest.approx(4 * rate, rel=1e-3)


def test_flicker_rises_with_the_mean_sensitivity():
    phases = np.arange(24) / 24
    zero = np.zeros((1, 24))
    flicker = np.full((1, 24), 4e-16)
    _, _, rate = budget.oscillator_phase_noise(phases, np.full(24, 1e11), (zero, zero, zero),
                                               (flicker, zero, zero), np.array([1e5]))
    assert rate == pytest.approx((1e11 * 2e-8) ** 2, rel=1e-6)
    _, _, odd = budget.oscillator_phase_noise(phases, 1e11 * np.cos(2 * np.pi * phases), (zero, zero, zero),
                                              (flicker, zero, zero), np.array([1e5]))
    assert odd < 1e-6 * rate


# RAW FILES

def test_device_densities_of_a_known_file():
    frequencies, devices, flicker = budget.device_densities(CASES / "budget_noise_two_devices.raw")
    assert frequencies == pytest.approx([1e3, 1e6])
    assert devices["m.xcp.xmup.msky130_fd_pr__pfet_01v8"] == pytest.approx([25e-22, 9e-22])
    assert flicker["m.xcp.xmup.msky130_fd_pr__pfet_01v8"] == pytest.approx([16e-22, 0.0])
    assert budget.group_of("m.xcp.xmup.msky130_fd_pr__pfet_01v8") == "pump"
    assert budget.group_of("r.xbias.xrb.rbody") == "bias"
    assert budget.group_of("m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt") == "oscillator"


def test_missing_or_garbled_noise_file_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.device_densities(tmp_path / "absent.raw")
    text = (CASES / "budget_noise_two_devices.raw").read_text().splitlines()
    short = tmp_path / "short.raw"
    short.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(BudgetError):
        budget.device_densities(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("\n".join(text).replace("3.000000000000000e-11", "3.0e-1x", 1) + "\n")
    with pytest.raises(BudgetError):
        budget.device_densities(garbled)
    unbalanced = tmp_path / "unbalanced.raw"
    unbalanced.write_text("\n".join(text).replace("5.141984052872976e-11", "9.0e-11") + "\n")
    with pytest.raises(BudgetError):
        budget.device_densities(unbalanced)


# LOOP

def test_transfers_at_the_ends_of_the_band():
    values = modelbench.read_parameters(FITTED_TT)
    band = 12
    table = values[f"vco_band_{band:02d}"]
    point = linearloop.lock_point(values, table, 6, 16, 0.85, 24.0)
    response, oscillator, current = budget.transfers(point, np.array([1e3, 50e6]))
    assert abs(response[0]) == pytest.approx(1.0, abs=0.01)
    assert abs(oscillator[0]) < 0.01
    assert abs(current[0]) * point.current_a / point.period == pytest.approx(1.0, abs=0.05)
    assert abs(response[1]) < 0.05
    assert abs(oscillator[1]) == pytest.approx(1.0, abs=0.05)


def test_quantization_line_of_the_quantizer_through_the_loop():
    values = modelbench.read_parameters(FITTED_TT)
    point = linearloop.lock_point(values, values["vco_band_12"], 6, 16, 0.85, 24.0)
    _, accumulated, _ = budget.Quantizer(0x004000).run(1 << 15)
    t = accumulated[1000:]
    assert np.mean(np.abs(t - np.mean(t))) == pytest.approx(0.74, abs=0.02)
    output_hz = 2.4e9
    jitter = budget.sequence_jitter(t / output_hz, 100e6, lambda f: budget.transfers(point, f)[0])
    assert 0.4e-12 < jitter < 0.9e-12
    doubled = budget.sequence_jitter(2 * t / output_hz, 100e6, lambda f: budget.transfers(point, f)[0])
    assert doubled == pytest.approx(2 * jitter, rel=1e-9)


def test_kicks_that_never_reach_the_tank_fail():
    phases = np.linspace(0.02, 0.96, 12)
    table, _ = synthetic_kicks(np.zeros(12), phases)
    with pytest.raises(BudgetError, match="did not reach the tank"):
        budget.kick_response(table, 10e-15)


# MODEL BENCH

def model_bench(monkeypatch, tmp_path, run_budget):
    """main_model under sign-off's environment, with the fit, the model runs and the budget replaced."""
    from guarsyn import fit
    for key, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                       "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                       "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(key, value)
    typical = fit.read_parameters(CASES / "model_typical.params")
    monkeypatch.setattr(fit, "measure", lambda corner: (dict(typical), {"vco_direct_bands": "13 14"}))
    monkeypatch.setattr(fit.modelbench, "figure_lines", lambda *arguments: (["spur_dbc = -50.0"], {}))
    monkeypatch.setattr(budget, "budget", run_budget)
    return fit.main_model()


def test_model_bench_prints_the_budget_last(monkeypatch, tmp_path, capsys):
    seen = []

    def run_budget(corner, parameters):
        seen.append(Path(parameters).name)
        return [budget.ESTIMATE, "jitter_ps = 1.234"], {}, {}

    assert model_bench(monkeypatch, tmp_path, run_budget) == 0
    out = capsys.readouterr().out
    assert seen == ["model_parameters.txt"]
    assert out.endswith("spur_dbc = -50.0\n" + budget.ESTIMATE + "\njitter_ps = 1.234\n")


def test_model_bench_fails_when_the_budget_fails(monkeypatch, tmp_path, capsys):
    def run_budget(corner, parameters):
        raise BudgetError("noise_pump: wrote no noise_pump_up.raw")

    assert model_bench(monkeypatch, tmp_path, run_budget) == 1
    captured = capsys.readouterr()
    assert "jitter budget: noise_pump: wrote no noise_pump_up.raw" in captured.err
    assert "jitter_ps" not in captured.out


def test_pushing_of_two_known_periods():
    time = np.arange(0, 40e-9, 0.5e-12)
    slow, fast = np.sin(2 * np.pi * 2.4e9 * time), np.sin(2 * np.pi * 2.401e9 * time)
    table = np.column_stack([time, fast, time, slow, time, slow, time, -slow, time, 0 * time])
    assert budget.pushing_of(table, 0.5e-6) == pytest.approx(1e6 / 0.5e-6, rel=1e-3)
    swapped = np.column_stack([time, slow, time, fast, time, slow, time, -slow, time, 0 * time])
    assert budget.pushing_of(swapped, 0.5e-6) == pytest.approx(-1e6 / 0.5e-6, rel=1e-3)
    with pytest.raises(BudgetError):
        budget.pushing_of(table[:100], 0.5e-6)
