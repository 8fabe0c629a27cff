import numpy as np
import pytest

from guarsyn import model
from guarsyn.model import ModelError

CASE = model.TYPICAL_CASE
PERIOD = 1e-8
ROOT = model.ROOT
RUNS = model.BUILD / "tests"


@pytest.fixture(scope="session")
def standin():
    model.build("standin")
    return "standin"


def table(band):
    for line in CASE.read_text().splitlines():
        if line.startswith(f"vco_band_{band:02d} "):
            return np.array([float(word) for word in line.split()[1:]])
    raise AssertionError(f"band {band} not in the case")


POINTS = np.linspace(0.45, 1.25, 9)


def run(name, scenario, *plusargs, logic="standin"):
    return model.run(CASE, scenario, RUNS / name, logic=logic, plusargs=plusargs)


def in_periods(trace, period):
    """Intervals between the recorded divider edges after the first two, in units of period."""
    # The stand-in's quantizer leaves reset with its old word for the first division cycle.
    times = trace["div_time"][~np.isnan(trace["div_time"])][2:]
    assert times.size > 20
    return np.diff(times) / period


def assert_whole(ratios, tolerance=1e-6):
    assert np.max(np.abs(ratios - np.round(ratios))) < tolerance
    assert np.min(np.round(ratios)) == 1


# PARAMETER FILE

@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("filter_c2_f")], "missing parameter 'filter_c2_f'"),
    (lambda lines: lines + ["filter_r1_ohm 30e3"], "repeated"),
    (lambda lines: lines + ["filter_r2_ohm 30e3"], "unknown parameter 'filter_r2_ohm'"),
    (lambda lines: [line if not line.startswith("vctrl_points") else "vctrl_points 0.45 0.55" for line in lines],
     "takes 9 numbers, found 2"),
    (lambda lines: [line if not line.startswith("vdd") else "vdd 1.8V" for line in lines], "'1.8V' is not a number"),
])
def test_parameter_reader_refuses(standin, tmp_path, edit, message):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "bad.params"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(ModelError, match=message):
        model.check_parameters(path, standin)


def test_parameter_reader_accepts_case(standin):
    model.check_parameters(CASE, standin)


def test_missing_parameter_file_fails(standin, tmp_path):
    with pytest.raises(ModelError, match="cannot be read"):
        model.check_parameters(tmp_path / "none.params", standin)


def test_garbled_scenario_fails(standin, tmp_path):
    with pytest.raises(ModelError, match="unknown statement 'stopp'"):
        model.run(CASE, "stopp 10\n", tmp_path, logic=standin)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "trace.bin"
    path.write_bytes(model.TRACE_MAGIC + b" x\n" + b"\0" * 71)
    with pytest.raises(ModelError, match="truncated"):
        model.read_trace(path)
    path.write_bytes(b"something else\n")
    with pytest.raises(ModelError, match="not a model trace"):
        model.read_trace(path)
    with pytest.raises(ModelError, match="no trace"):
        model.read_trace(tmp_path / "none.bin")


# FILTER

def test_filter_current_step(standin):
    # bias on, pump off: the leak is a 10 uA step into the pump node at time 0
    current, start = 10e-6, 0.5
    r1, c1, c2, r3, c3 = 30e3, 50e-12, 1.5e-12, 10e3, 1.0e-12
    scenario = model.scenario_text(300, reset=1, start_vctrl=start, overrides={"pump_leak_a": current})
    trace = run("filter_step", scenario, "+control=1", "+band=14").trace
    times, vctrl = trace["ref_time"], trace["vctrl"]

    # late: every node ramps at I / Ctotal with the offsets of the two resistor currents
    total = c1 + c2 + c3
    late = times > 1.5e-6
    expected = start + current * times / total + current * (r1 * c1 ** 2 + r3 * c3 ** 2) / total ** 2 \
        - current * r3 * c3 / total
    assert np.max(np.abs(vctrl[late] - expected[late])) < 1e-6

    # early: fine fourth-order Runge-Kutta on the same network
    conductance = np.array([[1 / r1, -1 / r1, 0], [-1 / r1, 1 / r1 + 1 / r3, -1 / r3], [0, -1 / r3, 1 / r3]])
    caps = np.array([c1, c2, c3])
    inflow = np.array([0, current, 0])

    def slope(x):
        return (inflow - conductance @ x) / caps

    x, t, step = np.full(3, start), 0.0, 1e-12
    for target, measured in zip(times[:3], vctrl[:3]):
        while t < target - 1e-18:
            h = min(step, target - t)
            k1 = slope(x)
            k2 = slope(x + h / 2 * k1)
            k3 = slope(x + h / 2 * k2)
            k4 = slope(x + h * k3)
            x, t = x + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4), t + h
        assert abs(measured - x[2]) < 1e-6


# OSCILLATOR AND DIVIDER

def held(name, vset, overrides=None, control=1, nint=24, band=14, stop=200):
    # vctrl held by the preset at vset_lo, pump off, no leak, quantizer off
    values = {"pump_leak_a": 0.0, "vset_lo_v": vset}
    values.update(overrides or {})
    scenario = model.scenario_text(stop, reset=1, start_vctrl=vset, overrides=values)
    return run(name, scenario, f"+control={control}", f"+band={band}", "+preset=1", f"+nint={nint}").trace


@pytest.mark.parametrize("vset", [0.55, 0.60, 1.40])
def test_oscillator_interpolation(standin, vset):
    frequencies = table(14)
    if vset > POINTS[-1]:
        slope = (frequencies[-1] - frequencies[-2]) / 0.1
        expected = frequencies[-1] + slope * (vset - POINTS[-1])
    else:
        expected = np.interp(vset, POINTS, frequencies)
    assert_whole(in_periods(held(f"interpolation_{vset}", vset), 24 / expected), 1e-7)


@pytest.mark.parametrize("nint", [19, 24, 29])
def test_divider_counts_commanded_modulus(standin, nint):
    frequency = table(14)[1]
    assert_whole(in_periods(held(f"modulus_{nint}", 0.55, nint=nint), nint / frequency))


@pytest.mark.parametrize("nint", [19, 24])
def test_half_pulses(standin, nint):
    # fcount_en from time 0; floor(N/2) pulses a division cycle, 12 bits
    frequency = table(14)[1]
    trace = held(f"half_{nint}", 0.55, control=0x11, nint=nint, stop=101)
    counted = int(trace["count"][trace["cycle"] == 100][0])
    elapsed = trace["ref_time"][trace["cycle"] == 100][0]
    expected = (nint // 2) * frequency * elapsed / nint
    assert abs(counted - expected) < nint // 2 + 1


def test_divider_drops_counts_above_top(standin):
    frequency = table(14)[1]
    trace = held("top", 0.55, overrides={"divider_top_hz": 2.0e9}, stop=300)
    assert_whole(in_periods(trace, 2 * 24 / frequency))


# CLOSED LOOP

def test_fixed_codes_lock_from_phase_error(standin):
    scenario = model.scenario_text(3000, reset=1, start_vctrl=0.765, align=True, phase_error=100e-12)
    trace = run("fixed_lock", scenario, "+band=14").trace
    assert trace["flags"][-1] & model.FLAG_LOCKED
    last = trace[-1000:]
    assert np.all(last["flags"] & model.FLAG_LOCKED)
    error = last["div_time"] - last["ref_time"]
    assert np.all(np.abs(error) < 1.5e-9)
    assert abs(np.mean(error)) < 0.2e-9


def test_fixed_codes_phase_error_sign(standin):
    # reference 1 ns early: the divider edge is late, up pulses raise vctrl
    scenario = model.scenario_text(6, reset=1, start_vctrl=0.765, align=True, phase_error=-1e-9)
    trace = run("sign", scenario, "+band=14", "+control=3").trace
    assert np.all(np.diff(trace["vctrl"]) > 0.01)


@pytest.mark.xfail(strict=True, reason="cold start with the real logic drives the pump node below 0 V after the "
                                       "preset release (listed miss, see doc/failures/model-cold-start-release.md)")
def test_cold_start_real_logic():
    model.build("rtl")
    scenario = model.scenario_text(8000, reset=2, watch=model.STATUS_ADDRESS, status=model.STATUS_ADDRESS)
    result = run("cold_start", scenario, logic="rtl")
    assert int(result.summary["status"]) & 1
