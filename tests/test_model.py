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
    (lambda lines: [line if not line.startswith("vdd") else "vdd 1.2" for line in lines],
     "vctrl_points must lie between 0 and vdd"),
    (lambda lines: [line if not line.startswith("pfd_arbiter_delay_s") else "pfd_arbiter_delay_s 0" for line in lines],
     "'pfd_arbiter_delay_s' must be positive"),
    (lambda lines: [line if not line.startswith("pump_charge_v") else "pump_charge_v 0.85 0.55 1.15" for line in lines],
     "pump_charge_v must rise"),
    (lambda lines: [line if not line.startswith("pump_charge_c") else " ".join(line.split()[:40]) for line in lines],
     "'pump_charge_c' takes 57 numbers, found 39"),
    (lambda lines: [line if not line.startswith("pump_charge_gain") else "pump_charge_gain 16" for line in lines],
     "'pump_charge_gain' must be a code from 0 to 15"),
    (lambda lines: [line if not line.startswith("pump_charge_trim") else "pump_charge_trim 2.5" for line in lines],
     "'pump_charge_trim' must be a code from 0 to 31"),
    (lambda lines: [line for line in lines if not line.startswith("pump_charge_gain")], "missing parameter 'pump_charge_gain'"),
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


# PFD

@pytest.mark.parametrize("delay, expected", [(1e-9, 0), (-1e-9, 1), (30e-12, 0), (-30e-12, 1)])
def test_arbiter_reads_first_edge(standin, delay, expected):
    # pump off: phase_error delays the reference, so a positive delay puts the divider edge first
    scenario = model.scenario_text(40, reset=1, start_vctrl=0.765, align=True, phase_error=delay)
    trace = run(f"arbiter_{delay}", scenario, "+band=14", "+control=1").trace
    early = (trace["flags"][5:] & model.FLAG_EARLY) > 0
    assert np.all(early == bool(expected))


@pytest.mark.parametrize("delay, changed", [(0.77e-9, 20), (5.5e-9, 21)])
def test_arbiter_decides_after_its_delay(standin, delay, changed):
    # pump off, the divider 1 ns first and then from cycle 20 the reference 1 ns first. Records are
    # taken at the reference's falling edge, 4 ns after the divider edge of the step's first pair.
    scenario = model.scenario_text(30, reset=1, start_vctrl=0.765, align=True, phase_error=1e-9,
                                   overrides={"pfd_arbiter_delay_s": delay}, actions=[(20, "phase_step", -2e-9)])
    trace = run(f"arbiter_delay_{delay}", scenario, "+band=14", "+control=1").trace
    early = (trace["flags"] & model.FLAG_EARLY) > 0
    assert not np.any(early[5:changed - 1])
    assert np.all(early[changed - 1:])


def test_logic_clock_delay_keeps_the_divider(standin):
    # Fixed codes: a logic edge 1 ns late still reaches the P latch in time, so the divider edges hold.
    # The reference leads, so that the reset is released before the first divider edge in both runs.
    traces = []
    for delay in (None, 1e-9):
        scenario = model.scenario_text(400, reset=1, start_vctrl=0.765, align=True, phase_error=-1.5e-9,
                                       clock_delay=delay)
        traces.append(run(f"clock_delay_{delay}", scenario, "+band=14").trace)
    assert np.allclose(traces[0]["div_time"], traces[1]["div_time"], rtol=0, atol=1e-15, equal_nan=True)
    assert np.array_equal(traces[0]["modulus"], traces[1]["modulus"])


@pytest.mark.parametrize("delay, message", [(-1e-12, "must not be negative"), (2.5e-9, "below a quarter")])
def test_logic_clock_delay_refused(standin, tmp_path, delay, message):
    with pytest.raises(ModelError, match=message):
        model.run(CASE, model.scenario_text(20, clock_delay=delay), tmp_path, logic=standin)


def test_pump_node_held_inside_supply(standin):
    # divider 8.5 ns ahead of the reference with the pump on, so long down pulses drive the pump node towards 0 V
    scenario = model.scenario_text(60, reset=1, start_vctrl=0.85, align=True, phase_error=8.5e-9)
    result = run("rail", scenario, "+band=14", "+control=3")
    assert result.summary["result"] == "complete"
    assert 0.0 < np.min(result.trace["vctrl"]) < 0.3


# REFERENCE

def test_reference_modulation_exact(standin):
    hz, peak = 2e6, 0.3e-9
    scenario = model.scenario_text(200, reset=1, start_vctrl=0.765, align=True, modulation=(hz, peak))
    trace = run("reference_modulation", scenario, "+band=14", "+control=1").trace
    nominal = trace["cycle"] * PERIOD
    assert np.max(np.abs(trace["ref_time"] - nominal - peak * np.sin(2 * np.pi * hz * nominal))) < 1e-15


# CLOSED LOOP

def locked_run(name, stop, *actions, modulation=None, control=11, leak=None, charge=None):
    # quantizer off, so the divider runs 24 and the lock offset is the pump's alone
    overrides = {"pump_leak_a": leak} if leak is not None else {}
    if charge is not None:
        overrides["pump_charge_c"] = charge
    scenario = model.scenario_text(stop, reset=1, start_vctrl=0.765, align=True, modulation=modulation,
                                   overrides=overrides, actions=actions)
    trace = run(name, scenario, "+band=14", f"+control={control}").trace
    assert trace["flags"][-1] & model.FLAG_LOCKED
    return trace


def between(trace, first, last):
    return trace[(trace["cycle"] >= first) & (trace["cycle"] < last)]


def error_in(trace, first, last):
    chosen = between(trace, first, last)
    return chosen["div_time"] - chosen["ref_time"]


def divider_phase(trace, first, last):
    chosen = between(trace, first, last)
    return chosen["div_time"] - chosen["cycle"] * PERIOD


def test_phase_step_settles(standin):
    step = 200e-12
    trace = locked_run("phase_step", 3000, (1500, "phase_step", step))
    before = error_in(trace, 1000, 1500)
    assert abs(np.mean(error_in(trace, 2500, 3000)) - np.mean(before)) < 2e-12
    assert abs(error_in(trace, 1500, 1501)[0] - before[-1] + step) < 5e-12

    # the divider edges follow the reference by the step
    moved = np.mean(divider_phase(trace, 2500, 3000)) - np.mean(divider_phase(trace, 1000, 1500))
    assert abs(moved - step) < 2e-12


def test_modulation_tracked_at_low_frequency(standin):
    # 20 kHz, fifty times below the loop bandwidth, over four modulation periods after lock
    hz, peak = 20e3, 1e-9
    trace = locked_run("modulation", 22000, modulation=(hz, peak))
    chosen = trace["cycle"] >= 2000
    times = trace["cycle"][chosen] * PERIOD
    phase = trace["div_time"][chosen] - times
    basis = np.column_stack([np.sin(2 * np.pi * hz * times), np.cos(2 * np.pi * hz * times), np.ones(times.size)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, phase, rcond=None)
    assert abs(in_phase / peak - 1) < 0.02
    assert abs(quadrature / peak) < 0.05


def pump_table(side, gain):
    for line in CASE.read_text().splitlines():
        if line.startswith(f"pump_{side}_gain_{gain} "):
            return np.array([float(word) for word in line.split()[1:]])
    raise AssertionError(f"pump_{side}_gain_{gain} not in the case")


def test_beta_moves_lock_offset(standin):
    # With no net charge a cycle the divider leads by (beta Iup / Idn - 1) times the reset delay.
    beta, reset_delay = 1.5, case_line("pfd_reset_delay_s")[0]
    trace = locked_run("beta", 4000, (2000, "beta", beta), leak=0.0)
    ratio = pump_table("up", 7) / pump_table("down", 7)
    for first, scale in ((1500, 1.0), (3500, beta)):
        chosen = between(trace, first, first + 500)
        mismatch = scale * np.interp(np.mean(chosen["vctrl"]), POINTS, ratio)
        offset = np.mean(chosen["div_time"] - chosen["ref_time"])
        assert abs(offset + (mismatch - 1) * reset_delay) < 1e-12


def case_line(name):
    for line in CASE.read_text().splitlines():
        if line.startswith(f"{name} "):
            return np.array([float(word) for word in line.split()[1:]])
    raise AssertionError(f"{name} not in the case")


def test_charge_table_moves_lock_offset(standin):
    # The case's table is current times width at gain code 6 (100 uA) and the stand-in runs at code 7
    # (110 uA). An extra 3 fC at every point is scaled to the code in force by the mean of the two
    # sides' current ratios, and must be cancelled by a longer down pulse of that charge over the down
    # current of code 7.
    extra = 3e-15
    plain = locked_run("charge_plain", 2000, leak=0.0)
    moved = locked_run("charge_moved", 2000, leak=0.0, charge=case_line("pump_charge_c") + extra)
    offsets = [np.mean(error_in(trace, 1500, 2000)) for trace in (plain, moved)]
    vctrl = np.mean(between(moved, 1500, 2000)["vctrl"])
    down = np.interp(vctrl, POINTS, pump_table("down", 7))
    scale = 0.5 * (np.interp(vctrl, POINTS, pump_table("up", 7)) / np.interp(vctrl, POINTS, pump_table("up", 6))
                   + down / np.interp(vctrl, POINTS, pump_table("down", 6)))
    assert scale == pytest.approx(1.1, abs=0.002)
    assert offsets[1] < 0
    assert abs(offsets[1] - offsets[0] + scale * extra / down) < 1e-12


def test_oscillator_offset_from_cycle(standin):
    ppm, frequency = 500.0, table(14)[1]
    values = {"pump_leak_a": 0.0, "vset_lo_v": 0.55}
    scenario = model.scenario_text(300, reset=1, start_vctrl=0.55, overrides=values,
                                   actions=[(150, "vco_offset_ppm", ppm)])
    trace = run("offset", scenario, "+control=1", "+band=14", "+preset=1").trace
    times = trace["div_time"][~np.isnan(trace["div_time"])]
    cycles = trace["cycle"][~np.isnan(trace["div_time"])]
    periods = np.diff(times)[2:]
    early, late = periods[cycles[3:] < 145], periods[cycles[3:] > 155]
    assert np.max(np.abs(early * frequency / 24 - 1)) < 1e-9
    assert np.max(np.abs(late * frequency * (1 + 1e-6 * ppm) / 24 - 1)) < 1e-9


# REAL LOGIC

FRAC_STEPS = 1 << 24


def ratio_writes(first, ratio):
    nint = int(ratio)
    frac = int(round((ratio - nint) * FRAC_STEPS))
    return [(first, "write", 1, nint), (first + 1, "write", 2, frac >> 16), (first + 2, "write", 3, frac & 0xFFFF)]


@pytest.fixture(scope="session")
def rtl():
    model.build("rtl")
    return "rtl"


@pytest.mark.parametrize("ratio", [23.4, 24.0, 23.99, 24.6])
def test_cold_start_real_logic(rtl, ratio):
    scenario = model.scenario_text(16000, reset=2, watch=model.STATUS_ADDRESS, status=model.STATUS_ADDRESS,
                                   actions=ratio_writes(8, ratio))
    result = run(f"cold_start_{ratio}", scenario, logic=rtl)
    trace = result.trace
    locked = (trace["flags"] & model.FLAG_LOCKED) > 0
    assert int(result.summary["status"]) & 1
    first = np.argmax(locked)
    assert locked[first] and np.all(locked[first:])
    assert trace["cycle"][first] < 12000

    # mean divider period over the last 2000 cycles within 1 ppm of the commanded ratio
    frac = round((ratio - int(ratio)) * FRAC_STEPS)
    target = 100e6 * (int(ratio) + frac / FRAC_STEPS)
    last = trace[-2000:]
    frequency = np.sum(last["modulus"][:-1]) / (last["div_time"][-1] - last["div_time"][0])
    assert abs(frequency / target - 1) < 1e-6


def test_register_write_and_read_cycles(rtl):
    # NINT is held in its buffer until the FRAC_LO write at cycle 30 commits it
    actions = [(20, "write", 1, 23), (25, "read", 1), (29, "write", 2, 0x66), (30, "write", 3, 0x6666),
               (31, "read", 1), (32, "read", 3), (33, "write", 0, 0b1101), (34, "read", 0), (35, "read", 2)]
    scenario = model.scenario_text(40, reset=2, actions=actions)
    summary = run("registers", scenario, logic=rtl).summary
    assert summary["read_25_1"] == 24
    assert summary["read_31_1"] == 23
    assert summary["read_32_3"] == 0x6666
    assert summary["read_34_0"] == 0b1101
    assert summary["read_35_2"] == 0x66


def test_register_write_taken_at_its_cycle(rtl):
    # the port shows the written register during a write cycle
    actions = [(20, "write", 1, 22), (30, "write", 3, 0x1234)]
    scenario = model.scenario_text(40, reset=2, watch=1, actions=actions)
    trace = run("commit_edge", scenario, logic=rtl).trace
    state = {int(cycle): int(value) for cycle, value in zip(trace["cycle"], trace["state"])}
    assert (state[29], state[30], state[31]) == (24, 0x1234, 22)


@pytest.mark.parametrize("actions, message", [
    ([(4, "write", 1, 23)], "lost in the logic's reset"),
    ([(10, "write", 1, 23), (10, "read", 4)], "two register accesses at cycle 10"),
])
def test_register_port_refuses(standin, tmp_path, actions, message):
    with pytest.raises(ModelError, match=message):
        model.run(CASE, model.scenario_text(20, reset=2, actions=actions), tmp_path, logic=standin)


def test_locked_with_preset_fires(standin):
    # the stand-in can claim lock with the preset engaged, which the model must refuse
    scenario = model.scenario_text(2000, reset=1, start_vctrl=0.765, align=True, overrides={"vset_mid_v": 0.765})
    result = model.run(CASE, scenario, RUNS / "locked_preset", logic=standin, plusargs=("+band=14", "+control=9",
                                                                                         "+preset=2"), check=False)
    assert result.summary["result"] == "assertion"
    assert "locked with bias_en 1, cp_en 0, preset 2" in result.stdout
