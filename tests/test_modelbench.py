import subprocess

import numpy as np
import pytest

from guarsyn import model
from guarsyn import modelbench as bench
from guarsyn.modelbench import MeasurementError

CASE = model.TYPICAL_CASE
REFERENCE = 100e6
RUNS = bench.RUNS / "tests"


@pytest.fixture(scope="session")
def standin():
    model.build("standin")
    return "standin"


@pytest.fixture(scope="session")
def rtl():
    model.build("rtl")
    return "rtl"


def second_order(frequency, natural, damping):
    """Closed loop of a second-order type-II loop."""
    s = 2j * np.pi * np.asarray(frequency) / (2 * np.pi * natural)
    return (2 * damping * s + 1) / (s * s + 2 * damping * s + 1)


def second_order_bandwidth(natural, damping):
    spread = 1 + 2 * damping ** 2
    return natural * np.sqrt(spread + np.sqrt(spread ** 2 + 1))


def records(count, start=100):
    trace = np.zeros(count, dtype=model.TRACE_DTYPE)
    trace["cycle"] = np.arange(start, start + count)
    return trace


# CLOSED-LOOP FIGURES

@pytest.mark.parametrize("bandwidth, damping", [(1.0e6, 1.0), (0.7e6, 0.707), (1.3e6, 0.5)])
def test_second_order_loop(bandwidth, damping):
    natural = bandwidth / second_order_bandwidth(1.0, damping)
    dense = np.geomspace(1e4, 1e7, 200_000)
    peaking = 20 * np.log10(np.abs(second_order(dense, natural, damping)).max())
    magnitudes = np.abs(second_order(bench.FREQUENCIES_HZ, natural, damping))
    measured, measured_peaking = bench.closed_loop_figures(bench.FREQUENCIES_HZ, magnitudes)
    assert measured == pytest.approx(bandwidth, rel=0.02)
    assert measured_peaking == pytest.approx(peaking, abs=0.1)


def test_figures_follow_the_loop():
    # twice the natural frequency doubles the bandwidth and keeps the peaking
    low = bench.closed_loop_figures(bench.FREQUENCIES_HZ, np.abs(second_order(bench.FREQUENCIES_HZ, 0.3e6, 0.8)))
    high = bench.closed_loop_figures(bench.FREQUENCIES_HZ, np.abs(second_order(bench.FREQUENCIES_HZ, 0.6e6, 0.8)))
    assert high[0] / low[0] == pytest.approx(2.0, rel=0.03)
    assert high[1] == pytest.approx(low[1], abs=0.1)


@pytest.mark.parametrize("frequencies, magnitudes, message", [
    ([1e5, 2e5, 3e5], [1.0, 0.9, 0.8], "stays above -3 dB"),
    ([1e5, 2e5, 3e5], [1.0, 1.1, 1.2], "still rises"),
    ([1e5, 2e5, 3e5], [0.5, 0.4, 0.3], "passes only"),
    ([1e5, 3e5, 2e5], [1.0, 0.5, 0.2], "rising"),
    ([1e5, 2e5, 3e5], [1.0, np.nan, 0.2], "finite"),
    ([1e5, 2e5], [1.0, 0.2], "three"),
])
def test_figures_refuse(frequencies, magnitudes, message):
    with pytest.raises(MeasurementError, match=message):
        bench.closed_loop_figures(frequencies, magnitudes)


# LOCK-IN

def test_lock_in_known_tone():
    cycles = np.arange(5000, 25000)
    rng = np.random.default_rng(7)
    angle = 2 * np.pi * 0.7e6 * cycles / REFERENCE
    values = 3e-12 + 1e-16 * cycles + 40e-12 * np.sin(angle - 0.6) + rng.normal(0, 20e-12, cycles.size)
    phasor, error = bench.lock_in(values, cycles, 0.7e6, REFERENCE)
    assert abs(phasor) == pytest.approx(40e-12, rel=0.02)
    assert np.angle(phasor) == pytest.approx(-0.6, abs=0.02)
    assert error == pytest.approx(20e-12 * np.sqrt(2 / cycles.size), rel=0.1)


def test_lock_in_refuses_garbled():
    with pytest.raises(MeasurementError):
        bench.lock_in([1.0, np.nan] * 20, np.arange(40), 1e6, REFERENCE)
    with pytest.raises(MeasurementError):
        bench.lock_in([1.0] * 8, np.arange(8), 1e6, REFERENCE)


# OUTPUT PHASE

def test_output_phase_removes_the_count():
    rng = np.random.default_rng(2)
    ratio = 24.25
    trace = records(4000)
    trace["modulus"] = 24 + rng.integers(-4, 6, trace.size)
    counted = np.concatenate(([0], np.cumsum(trace["modulus"][:-1])))
    wobble = 5e-12 * np.sin(2 * np.pi * np.arange(trace.size) / 97)
    trace["div_time"] = 1e-6 + counted / (ratio * REFERENCE) + wobble
    phase = bench.output_phase(trace, ratio, REFERENCE)
    assert np.max(np.abs(phase - (wobble - wobble.mean()))) < 1e-15


def test_output_phase_refuses_bad_modulus():
    trace = records(100)
    trace["modulus"] = 12
    with pytest.raises(MeasurementError, match="outside"):
        bench.output_phase(trace, 24.0, REFERENCE)


def test_window_refuses_missing_edge_and_short_trace():
    trace = records(500)
    trace["ref_time"] = trace["cycle"] / REFERENCE
    trace["div_time"] = trace["ref_time"] + 1e-10
    assert bench.window(trace, 150, 200, "case").size == 200
    trace["div_time"][230] = trace["div_time"][229]
    with pytest.raises(MeasurementError, match="recorded twice"):
        bench.window(trace, 150, 200, "case")
    trace["div_time"][200] = np.nan
    with pytest.raises(MeasurementError, match="no divider edge"):
        bench.window(trace, 150, 200, "case")
    with pytest.raises(MeasurementError, match="consecutive"):
        bench.window(trace, 450, 200, "case")


# LOCK TIME

def test_lock_cycle_counts_from_the_last_rise():
    trace = records(1000, start=1)
    trace["flags"][200:400] = model.FLAG_LOCKED
    trace["flags"][600:] = model.FLAG_LOCKED
    assert bench.lock_cycle(trace, "case") == 601
    with pytest.raises(MeasurementError, match="under"):
        bench.lock_cycle(trace, "case", hold=500)
    trace["flags"][-1] = 0
    with pytest.raises(MeasurementError, match="not locked"):
        bench.lock_cycle(trace, "case")
    with pytest.raises(MeasurementError, match="empty"):
        bench.lock_cycle(records(0), "case")


# SPURS

def tone_in_noise(amplitude, fraction, count=1 << 16, seed=4):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * fraction * n + 0.3) + np.random.default_rng(seed).normal(0, 1e-4, count)


def test_spur_level_of_known_tone():
    fraction, amplitude = 0.0123, 2e-3
    rows = bench.spur_levels(tone_in_noise(amplitude, fraction), fraction, harmonics=3)
    first = rows[0]
    assert first[0] == 1 and first[1] == pytest.approx(fraction)
    assert first[2] == pytest.approx(20 * np.log10(np.pi * amplitude), abs=0.3)
    assert first[3] > 20
    assert rows[1][2] < first[2] - 20
    doubled = bench.spur_levels(tone_in_noise(2 * amplitude, fraction), fraction, harmonics=1)
    assert doubled[0][2] - first[2] == pytest.approx(6.02, abs=0.3)


def test_spur_level_without_tone_is_the_floor():
    rows = bench.spur_levels(tone_in_noise(0.0, 0.0123), 0.0123, harmonics=4)
    for row in rows:
        assert row[3] < 10
        assert row[2] == pytest.approx(row[4], abs=3)


def test_spur_level_at_a_folded_harmonic():
    # second harmonic of 0.5003 folds to 0.0006 of the reference
    fraction = 0.5003
    rows = bench.spur_levels(tone_in_noise(1e-3, 2 * fraction), fraction, harmonics=2)
    harmonic, offset, level, _, _ = bench.worst(rows, key=lambda row: row[2])
    assert harmonic == 2 and offset == pytest.approx(0.0006)
    assert level == pytest.approx(20 * np.log10(np.pi * 1e-3), abs=0.3)


def test_spur_level_refuses_garbled():
    with pytest.raises(MeasurementError):
        bench.spur_levels(np.full(4096, np.nan), 0.1)
    with pytest.raises(MeasurementError):
        bench.spur_levels(np.zeros(100), 0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_highest(order):
    rows = [{"case": "a", "spur_dbc": -61.0}, {"case": "b", "spur_dbc": -48.5}, {"case": "c", "spur_dbc": -70.2}]
    assert bench.worst(rows[::order], key=lambda row: row["spur_dbc"])["case"] == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        bench.worst([], key=lambda row: row)


# SCENARIO PIECES

def test_band_substitute_moves_the_lock_point():
    values = bench.read_parameters(CASE)
    for band, vctrl in [(0, 0.45), (31, 1.25), (31, 0.7)]:
        curve = bench.band_substitute(values, band, 23.4, vctrl)
        assert np.interp(vctrl, values["vctrl_points"], curve) == pytest.approx(2.34e9, rel=1e-12)
        assert np.diff(curve) == pytest.approx(np.diff(values[f"vco_band_{band:02d}"]), rel=1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        bench.band_substitute(values, 0, 24.0, 0.3)


def test_ratio_words():
    assert bench.ratio_word(23.4) == (23, 0x666666)
    assert bench.ratio_word(24.6) == (24, 0x99999A)
    assert bench.ratio_word(24.0) == (24, 0)


def test_transfer_scenario_holds_the_gain_code():
    lines = bench.transfer_scenario(23, 0x666666, 31, np.linspace(2.3e9, 2.4e9, 9), 5000, 1e6, gain=5).splitlines()
    writes = [line.split()[1:] for line in lines if line.startswith("at ")]
    assert ["18", "write", str(bench.CTRL), str(bench.ENABLE | bench.BAND_OVERRIDE | bench.GAIN_OVERRIDE)] in writes
    assert writes[-1] == ["20", "write", str(bench.GAIN), "5"]
    free = bench.transfer_scenario(23, 0x666666, 31, np.linspace(2.3e9, 2.4e9, 9), 5000)
    assert f"write {bench.GAIN} " not in free and f"write {bench.CTRL} {bench.ENABLE | bench.BAND_OVERRIDE}" in free


def test_transfer_window_holds_whole_periods():
    for frequency in bench.FREQUENCIES_HZ:
        count = bench.transfer_window(frequency, REFERENCE)
        periods = count * frequency / REFERENCE
        assert count >= bench.WINDOW_CYCLES and periods >= 4
        assert periods == pytest.approx(round(periods), abs=0.02)


def test_parameter_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        bench.read_parameters(tmp_path / "none.params")
    garbled = tmp_path / "garbled.params"
    garbled.write_text(CASE.read_text().replace("filter_r1_ohm 30e3", "filter_r1_ohm 30k"))
    with pytest.raises(MeasurementError, match="not a number"):
        bench.read_parameters(garbled)


# MODEL WITH FIXED CODES

def linear_loop(frequency, values, band, gain, vctrl, ratio):
    """Continuous-time closed loop of the case's pump, filter and oscillator at one lock point."""
    points = values["vctrl_points"]
    slopes = np.diff(values[f"vco_band_{band:02d}"]) / np.diff(points)
    slope = np.interp(vctrl, 0.5 * (points[1:] + points[:-1]), slopes)
    current = np.interp(vctrl, points, values[f"pump_up_gain_{gain}"])
    r1, c1, c2, r3, c3 = (values[name][0] for name in
                          ("filter_r1_ohm", "filter_c1_f", "filter_c2_f", "filter_r3_ohm", "filter_c3_f"))
    s = 2j * np.pi * np.asarray(frequency)
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    transimpedance = 1 / admittance / (1 + s * r3 * c3)
    open_loop = current * transimpedance * slope / (s * ratio)
    return open_loop / (1 + open_loop)


def test_model_transfer_matches_linear_loop(standin):
    # fixed codes: band 14, gain 7 (110 uA), the loop settles near 0.767 V
    values = bench.read_parameters(CASE)
    nint, frac = 24, 0x000400
    ratio = nint + frac / bench.ONE
    for frequency in (0.3e6, 1.0e6, 2.0e6):
        count = bench.transfer_window(frequency, REFERENCE)
        text = model.scenario_text(3000 + count, reset=1, start_vctrl=0.765, align=True,
                                   modulation=(frequency, bench.MODULATION_S))
        result = model.run(CASE, text, RUNS / f"linear_{frequency / 1e6:.1f}", logic=standin,
                           plusargs=("+band=14", "+gain=7", f"+nint={nint}", f"+frac={frac}"))
        part = bench.window(result.trace, 3000, count, "fixed codes")
        cycles = part["cycle"]
        stimulus, _ = bench.lock_in(part["ref_time"] - cycles / REFERENCE, cycles, frequency, REFERENCE)
        response, _ = bench.lock_in(bench.output_phase(part, ratio, REFERENCE), cycles, frequency, REFERENCE)
        expected = linear_loop(frequency, values, 14, 7, float(part["vctrl"].mean()), ratio)
        assert abs(response / stimulus) == pytest.approx(abs(expected), rel=0.03)
        assert np.angle(response / stimulus) == pytest.approx(np.angle(expected), abs=0.05)


def test_model_spur_level_matches_lock_in(standin):
    # a reference tone at the first spur offset stands in for a spur of known size
    nint, frac = 24, 0x010000
    ratio = nint + frac / bench.ONE
    offset = frac / bench.ONE * REFERENCE
    count = 1 << 16
    text = model.scenario_text(3000 + count, reset=1, start_vctrl=0.765, align=True, modulation=(offset, 20e-12))
    result = model.run(CASE, text, RUNS / "spur_tone", logic=standin,
                       plusargs=("+band=14", "+gain=7", f"+nint={nint}", f"+frac={frac}"))
    part = bench.window(result.trace, 3000, count, "fixed codes")
    phase = bench.output_phase(part, ratio, REFERENCE)
    tone, _ = bench.lock_in(phase, part["cycle"], offset, REFERENCE)
    rows = bench.spur_levels(phase * ratio * REFERENCE, frac / bench.ONE, harmonics=1)
    assert abs(tone) > 10e-12
    assert rows[0][2] == pytest.approx(20 * np.log10(np.pi * abs(tone) * ratio * REFERENCE), abs=0.3)


def test_up_share_counts_the_cycles_led_by_the_reference():
    trace = records(8)
    trace["ref_time"] = trace["cycle"] / REFERENCE
    trace["div_time"] = trace["ref_time"] + np.array([1, -1, 2, -3, 0, 4, -1, 5]) * 1e-10
    assert bench.up_share(trace) == pytest.approx(0.5)
    trace["div_time"][3] = np.nan
    with pytest.raises(MeasurementError, match="phase errors"):
        bench.up_share(trace)


def test_linear_figures_refuse_a_lock_point_off_the_supply():
    values = bench.read_parameters(CASE)
    with pytest.raises(MeasurementError, match="linear loop"):
        bench.linear_figures(values, values["vco_band_14"], 7, 16, 1.95, 24.0, 0.5)


# MODEL AGAINST THE LINEAR LOOP
# The tt fit of a sign-off run, band 31 at either end of the usable vctrl with the gain code that the
# model's calibration chose there. N 23 is the integer word nearest the case's 23.4.

FITTED = model.ROOT / "tests" / "cases" / "model_fitted_tt.params"
END_CASES = [(0.45, 10), (1.25, 9)]


def held_pump(values, lock_vctrl, margin=0.15):
    """Overrides that hold every pump table at its end current for margin beyond the fitted point
    nearest the lock point, as the transistors do. The far end point is dropped to keep nine points,
    and each band's end segment is extended, so the oscillator near the lock point is unchanged."""
    points = values["vctrl_points"]
    if lock_vctrl < points.mean():
        moved = np.concatenate(([points[0] - margin], points[:-1]))
    else:
        moved = np.concatenate((points[1:], [points[-1] + margin]))
    # held flat beyond the moved points too, on an outer grid clear of them and of the supply
    top = min(1.78, float(values["vdd"][0]) - 0.03)
    outer = np.concatenate((np.linspace(0.02, moved[0] - 0.02, 4), np.linspace(moved[-1] + 0.02, top, 4)))
    overrides = {"vctrl_points": moved, "pump_outer_v": outer}
    for name, table in values.items():
        if "_outer_gain_" in name:
            overrides[name] = np.ones(outer.size)
        elif name.startswith("pump_up_gain_") or name.startswith("pump_down_gain_"):
            overrides[name] = np.interp(moved, points, table)
        elif name.startswith("vco_band_"):
            low = (table[1] - table[0]) / (points[1] - points[0])
            high = (table[-1] - table[-2]) / (points[-1] - points[-2])
            overrides[name] = np.where(moved < points[0], table[0] + low * (moved - points[0]),
                                       np.where(moved > points[-1], table[-1] + high * (moved - points[-1]),
                                                np.interp(moved, points, table)))
    return overrides


def fixed_code_case(name, lock_vctrl, gain, fractional, mismatch, held, scale=1.0, band=31, fitted=None,
                    memory=None):
    """The model's transfer with fixed codes beside the linear loop of the same file and lock point."""
    fitted = fitted or FITTED
    values = bench.read_parameters(fitted)
    if memory is not None:
        values["pump_memory_ratio"] = np.array([memory])
    nint, frac = bench.ratio_word(23.4) if fractional else (23, 0)
    ratio = nint + frac / bench.ONE
    if not mismatch:
        values[f"pump_down_gain_{gain}"] = values[f"pump_up_gain_{gain}"] * values["pump_trim_ratio"][16]
    if held:
        values.update(held_pump(values, lock_vctrl))
    values[f"vco_band_{band:02d}"] = bench.band_substitute(values, band, ratio, lock_vctrl)
    overrides = {key: values[key] for key in values if key.startswith(("vco_band_", "pump_", "vctrl_points"))}
    for side in ("up", "down"):
        overrides[f"pump_{side}_gain_{gain}"] = scale * values[f"pump_{side}_gain_{gain}"]
    control = 0b001111 if fractional else 0b001011
    plusargs = (f"+band={band}", f"+gain={gain}", "+trim=16", f"+nint={nint}", f"+frac={frac}", f"+control={control}")
    transfer, vctrl, share, errors = [], [], [], []
    for frequency in bench.FREQUENCIES_HZ:
        count = bench.transfer_window(frequency, REFERENCE)
        text = model.scenario_text(3000 + count, reset=1, start_vctrl=lock_vctrl, align=True, overrides=overrides,
                                   modulation=(float(frequency), bench.MODULATION_S))
        result = model.run(fitted, text, RUNS / name / f"f{frequency / 1e6:.2f}", logic="standin", plusargs=plusargs)
        part = bench.window(result.trace, 3000, count, name)
        cycles = part["cycle"]
        stimulus, _ = bench.lock_in(part["ref_time"] - cycles / REFERENCE, cycles, frequency, REFERENCE)
        response, _ = bench.lock_in(bench.output_phase(part, ratio, REFERENCE), cycles, frequency, REFERENCE)
        transfer.append(response / stimulus)
        vctrl.append(part["vctrl"].mean())
        share.append(bench.up_share(part))
        errors.append(part["div_time"] - part["ref_time"])
    measured = bench.closed_loop_figures(bench.FREQUENCIES_HZ, np.abs(transfer))
    linear = bench.linear_figures(values, values[f"vco_band_{band:02d}"], gain, 16, float(np.mean(vctrl)), ratio,
                                  float(np.mean(share)), np.concatenate(errors))
    return measured, (linear["linear_bandwidth_mhz"] * 1e6, linear["linear_peaking_db"])


@pytest.mark.parametrize("fractional, name", [(False, "linear"), (True, "fitted")])
@pytest.mark.parametrize("lock_vctrl, gain", END_CASES)
def test_held_pump_matches_the_linear_loop(standin, lock_vctrl, gain, fractional, name):
    # the integer word without mismatch, and the fractional word with it, whose pump gain is the up
    # and down currents weighted by the sides the phase errors fall on
    (bandwidth, peaking), (linear, linear_peaking) = fixed_code_case(f"{name}_{lock_vctrl}", lock_vctrl, gain,
                                                                     fractional=fractional, mismatch=fractional,
                                                                     held=True)
    assert bandwidth == pytest.approx(linear, rel=0.03)
    assert peaking == pytest.approx(linear_peaking, abs=0.1)


def test_comparison_sees_a_pump_off_by_ten_percent(standin):
    (bandwidth, _), (linear, _) = fixed_code_case("low_pump", 0.45, 10, fractional=False, mismatch=False, held=True,
                                                  scale=0.9)
    assert bandwidth < 0.97 * linear


@pytest.mark.parametrize("lock_vctrl, gain", END_CASES)
def test_fitted_case_at_the_end_of_the_usable_vctrl(standin, lock_vctrl, gain):
    (bandwidth, peaking), (linear, linear_peaking) = fixed_code_case(f"own_pump_{lock_vctrl}", lock_vctrl, gain,
                                                                     fractional=True, mismatch=True, held=False)
    assert bandwidth == pytest.approx(linear, rel=0.03)
    assert peaking == pytest.approx(linear_peaking, abs=0.1)


def test_pump_memory_is_seen_by_model_and_linear_loop(standin):
    # A memory ten times the fitted one puts the loop gain at (1 - m) / (1 + m) = 0.74 of the
    # memoryless pump's; the model and the linear loop must agree on it, and both must move.
    (bandwidth, peaking), (linear, linear_peaking) = fixed_code_case("memory", 0.45, 10, fractional=False,
                                                                     mismatch=False, held=True, memory=0.15)
    (plain, _), (plain_linear, _) = fixed_code_case("memory_none", 0.45, 10, fractional=False, mismatch=False,
                                                    held=True, memory=0.0)
    assert bandwidth == pytest.approx(linear, rel=0.03)
    assert peaking == pytest.approx(linear_peaking, abs=0.1)
    assert bandwidth < 0.9 * plain and linear < 0.9 * plain_linear


# The ss fit, band 31 locked at 1.25 V with gain code 12 (160 uA), where the sign-off run of 563536c
# printed the model 3.1 % under the linear loop. The up source sags above 1.25 V at that code and the
# pump node swings over the lock point, while the linear loop takes the lock point's current only.
FITTED_SS = model.ROOT / "tests" / "cases" / "model_fitted_ss.params"


def test_up_source_compliance_at_ss_lowers_the_bandwidth(standin):
    values = bench.read_parameters(FITTED_SS)
    up = values["pump_up_gain_12"][-1] * values["pump_up_outer_gain_12"]
    above = values["pump_outer_v"] > values["vctrl_points"][-1]
    assert up[above][0] < values["pump_up_gain_12"][-1]
    (own, _), (linear, _) = fixed_code_case("ss_own_1.25", 1.25, 12, fractional=True, mismatch=True, held=False,
                                            fitted=FITTED_SS)
    (held, _), (held_linear, _) = fixed_code_case("ss_held_1.25", 1.25, 12, fractional=True, mismatch=True,
                                                  held=True, fitted=FITTED_SS)
    assert own < 0.98 * linear
    assert held == pytest.approx(held_linear, rel=0.015)


# MODEL WITH THE REAL LOGIC

def test_failed_calibration_is_reported(rtl, tmp_path):
    # every band 10 % low: the band search ends at band 0 below the target and the sequence fails
    lines = []
    for line in CASE.read_text().splitlines():
        if line.startswith("vco_band_"):
            name, *numbers = line.split()
            line = " ".join([name] + [repr(0.9 * float(number)) for number in numbers])
        lines.append(line)
    path = tmp_path / "low.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=r"not locked at cycle \d+ \(state 8\)"):
        bench.cold_start_us(path, tmp_path / "cold", ratios=(24.0,))


def test_transfer_case_real_logic(rtl):
    values = bench.read_parameters(CASE)
    case = bench.measure_case(CASE, values, 24.6, 0, 1.25, RUNS / "transfer", jobs=2)
    assert 0.7 < case["bandwidth_mhz"] < 1.4
    assert 0 < case["peaking_db"] < 2
    assert case["trim"] == bench.TRIM_NOMINAL and case["vctrl"] == pytest.approx(1.25, abs=0.02)
    assert 0.7 < case["linear_bandwidth_mhz"] < 1.6 and 0 < case["linear_peaking_db"] < 2


# SPURS ACROSS VCTRL

def test_spur_scenario_moves_the_band_only_when_asked():
    curve = np.linspace(2.3e9, 2.5e9, 9)
    moved = bench.spur_scenario(24, 0x004000, True, band=15, substitute=curve).splitlines()
    writes = [line.split()[1:] for line in moved if line.startswith("at ")]
    assert [str(bench.SETUP_CYCLE + 8), "write", str(bench.BAND), "15"] in writes
    assert writes[-1][1:] == ["write", str(bench.CTRL),
                              str(bench.ENABLE | bench.TRIM_OVERRIDE | bench.TRACK | bench.BAND_OVERRIDE)]
    assert [line for line in moved if line.startswith("set ")] == [
        "set vco_band_15 " + " ".join(repr(float(value)) for value in curve)]
    landed = bench.spur_scenario(24, 0x004000, True)
    assert "\nset " not in landed and f"write {bench.BAND} " not in landed
    assert f"write {bench.CTRL} {bench.ENABLE | bench.TRIM_OVERRIDE | bench.TRACK}\n" in landed


def test_moved_word_needs_its_lock_point():
    values = bench.read_parameters(CASE)
    with pytest.raises(MeasurementError, match="a moved band needs its lock point"):
        bench.measure_word(CASE, values, 24, 0x004000, RUNS / "none", band=15)


@pytest.mark.parametrize("levels", [(-60.0, -50.0, -55.0), (-50.0, -60.0, -55.0)])
@pytest.mark.parametrize("ends", [(-48.0, -52.0), (-52.0, -48.0), (-56.0, -57.0)])
def test_spur_sweep_locks_its_worst_word_at_both_ends(monkeypatch, tmp_path, levels, ends):
    words = ((24, 0x000400), (24, 0x004000), (23, 0xFFFC00))
    calls = []

    def measure(parameters, values, nint, frac, folder, band=None, lock_vctrl=None):
        calls.append((nint, frac, band, lock_vctrl))
        index = words.index((nint, frac))
        level = levels[index] if band is None else ends[bench.LOCK_POINTS.index(lock_vctrl)]
        return {"case": f"{frac:06x} {lock_vctrl}", "nint": nint, "frac": frac, "band": 10 + index,
                "spur_dbc": level, "floor_dbc": -80.0, "lock_vctrl": lock_vctrl}

    monkeypatch.setattr(bench, "measure_word", measure)
    worst_case, results = bench.spur_dbc(CASE, tmp_path, jobs=2, words=words)
    landed = int(np.argmax(levels))
    assert sorted(calls[len(words):]) == [(*words[landed], 10 + landed, 0.45), (*words[landed], 10 + landed, 1.25)]
    assert len(results) == len(words) + 2
    assert worst_case["spur_dbc"] == max(max(levels), *ends)
    assert worst_case["lock_vctrl"] == (None if max(levels) > max(ends) else bench.LOCK_POINTS[int(np.argmax(ends))])


def test_spur_sweep_fails_when_an_end_fails(monkeypatch, tmp_path):
    def measure(parameters, values, nint, frac, folder, band=None, lock_vctrl=None):
        if lock_vctrl == 1.25:
            raise MeasurementError("band 12 moved to 1.25 V: locked at 1.100 V instead of 1.25 V")
        return {"case": "word", "nint": nint, "frac": frac, "band": 12, "spur_dbc": -50.0, "floor_dbc": -80.0,
                "lock_vctrl": lock_vctrl}

    monkeypatch.setattr(bench, "measure_word", measure)
    with pytest.raises(MeasurementError, match="locked at 1.100 V instead of 1.25 V"):
        bench.spur_dbc(CASE, tmp_path, words=((24, 0x004000),))


@pytest.mark.parametrize("band, vctrl, message", [(15, 0.60, "locked at 0.600 V instead of 0.45 V"),
                                                   (14, 0.45, "the band override did not hold \\(band 14\\)")])
def test_moved_word_refuses_a_lock_off_its_point_or_band(monkeypatch, tmp_path, band, vctrl, message):
    trace = records(bench.SPUR_SETTLE + 2048, start=0)
    trace["ref_time"] = trace["cycle"] / REFERENCE
    trace["div_time"] = trace["ref_time"]
    trace["modulus"], trace["band"], trace["vctrl"], trace["flags"] = 24, band, vctrl, model.FLAG_LOCKED

    class Done:
        summary = {"result": "complete", "cpu_s": 1.0}

    Done.trace = trace
    monkeypatch.setattr(bench, "run_checked", lambda label, parameters, text, folder: Done)
    values = bench.read_parameters(CASE)
    with pytest.raises(MeasurementError, match=message):
        bench.measure_word(CASE, values, 24, 0x004000, tmp_path, record=1024, band=15, lock_vctrl=0.45)


def test_moved_word_locks_at_the_asked_vctrl(rtl):
    values = bench.read_parameters(CASE)
    result = bench.measure_word(CASE, values, 24, 0x004000, RUNS / "spur_moved", record=1 << 14, band=15,
                                lock_vctrl=0.45)
    assert result["vctrl"] == pytest.approx(0.45, abs=bench.LOCK_TOLERANCE_V)
    assert result["band"] == 15 and result["trim"] == bench.TRIM_NOMINAL and result["lock_vctrl"] == 0.45
    assert "band 15 moved to 0.45 V" in result["case"]


# PRINTED ROWS

def stub_figures(monkeypatch, calls, cold_error=None):
    cases = [{"case": bench.case_label(*case), "gain": index % 8, "trim": 16, "vctrl": case[2], "up_share": 0.5,
              "bandwidth_mhz": 0.8 + 0.01 * index, "peaking_db": 1.0 + 0.1 * index, "linear_bandwidth_mhz": 1.0,
              "linear_peaking_db": 1.5, "linear_current_ua": 100.0, "linear_slope_mhz_per_v": 30.0, "cpu_s": 1.0}
             for index, case in enumerate(bench.transfer_cases())]
    words = [{"case": f"word {index}", "nint": 24, "frac": 0x000400 << index, "band": 12, "gain": 3,
              "harmonic": 2 + index, "offset_hz": 2e4, "spur_dbc": level, "vctrl": vctrl, "lock_vctrl": lock,
              "over_floor_db": 1.0, "rows": [(1, 0.01, -90.0, 2.0, -95.0)], "cpu_s": 2.0}
             for index, (level, vctrl, lock) in enumerate(((-80.0, 0.8, None), (-61.5, 0.451, 0.45),
                                                           (-75.0, 0.85, None)))]
    starts = [{"case": f"cold start at N {ratio}", "cold_start_us": time, "band": 12, "cpu_s": 0.5}
              for ratio, time in ((23.4, 80.5), (24.6, 82.25))]

    def transfer(parameters, folder, jobs):
        calls.append(("transfer", folder, jobs))
        return cases

    def spurs(parameters, folder, jobs):
        calls.append(("spurs", folder, jobs))
        return bench.worst(words, key=lambda word: word["spur_dbc"]), words

    def cold(parameters, folder, jobs):
        calls.append(("cold", folder, jobs))
        if cold_error:
            raise MeasurementError(cold_error)
        return bench.worst(starts, key=lambda start: start["cold_start_us"]), starts

    monkeypatch.setattr(bench, "bandwidth_and_peaking", transfer)
    monkeypatch.setattr(bench, "spur_dbc", spurs)
    monkeypatch.setattr(bench, "cold_start_us", cold)


def test_figure_lines_put_each_value_under_its_case(monkeypatch, tmp_path):
    calls = []
    stub_figures(monkeypatch, calls)
    lines, cpu = bench.figure_lines("fitted.params", tmp_path, jobs=4)
    assert calls == [("transfer", tmp_path / "transfer", 4), ("spurs", tmp_path / "spurs", 4),
                     ("cold", tmp_path / "cold", 4)]
    values = [(lines[index - 1], line) for index, line in enumerate(lines) if not line.startswith("#")]
    transfer_names = ("bandwidth_mhz", "peaking_db", "linear_bandwidth_mhz", "linear_peaking_db", "bandwidth_gap_pct")
    assert all(comment.startswith("# ") or comment.split(" = ")[0] in transfer_names or comment.startswith("spur_")
               for comment, _ in values)
    bandwidths = [line for _, line in values if line.startswith("bandwidth_mhz = ")]
    assert bandwidths == [f"bandwidth_mhz = {0.8 + 0.01 * index:.3f}" for index in range(8)]
    assert lines[0] == ("# N 23.4, band 31, lock at 0.45 V, gain code 0, trim 16, locked at 0.450 V, reference first "
                        "on 50 % of the cycles, linear loop at 100.0 uA and 30.00 MHz/V")
    last = lines.index("bandwidth_mhz = 0.870")
    assert lines[last - 1].startswith("# N 24.6, band 0, lock at 1.25 V, gain code 7, trim 16, locked at 1.250 V")
    assert lines[last + 1:last + 6] == ["peaking_db = 1.70", "linear_bandwidth_mhz = 1.000", "linear_peaking_db = 1.50",
                                        "bandwidth_gap_pct = -13.0", "peaking_gap_db = 0.20"]
    assert lines[lines.index("spur_dbc = -61.5") - 1] == "# worst: word 1"
    assert lines[lines.index("spur_dbc = -61.5") + 1:][:5] == ["spur_nint = 24", "spur_frac = 2048", "spur_harmonic = 3",
                                                               "spur_vctrl_v = 0.451", "spur_landed_dbc = -75.0"]
    assert "# word 1: band 12, gain 3, locked at 0.451 V, highest lobe" in "\n".join(lines)
    assert lines[-1] == "cold_start_us = 82.25"
    assert cpu == {"transfer": 8.0, "spurs": 6.0, "cold_start": 1.0}


def test_figure_lines_fail_with_a_failed_run(monkeypatch, tmp_path):
    stub_figures(monkeypatch, [], cold_error="cold start at N 24.6: not locked at cycle 50000 (state 8)")
    with pytest.raises(MeasurementError, match="not locked at cycle 50000"):
        bench.figure_lines("fitted.params", tmp_path)


# FAULT

def test_pump_gain_fault_applies_and_swaps_both_arrays(tmp_path):
    root = model.ROOT
    path = root / "tests" / "faults" / "pump_gain_bits_swapped.patch"
    assert path.read_text().startswith("Deliberate test bug")
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "chargepump.spice").write_text((root / "blocks" / "chargepump.spice").read_text())
    done = subprocess.run(["patch", "-p1", "-i", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    units = {}
    for line in (tmp_path / "blocks" / "chargepump.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("XMup_gain2", "XMup_gain3", "XMdown_gain2", "XMdown_gain3",
                                  "XMdown_gain2_cascode", "XMdown_gain3_cascode"):
            units[words[0]] = int(next(word for word in words if word.startswith("m="))[2:])
    assert units == {"XMup_gain2": 32, "XMup_gain3": 16, "XMdown_gain2": 16, "XMdown_gain2_cascode": 16,
                     "XMdown_gain3": 8, "XMdown_gain3_cascode": 8}
