from dataclasses import replace

import numpy as np
import pytest

from guarsyn import linearloop as loop
from guarsyn import model
from guarsyn import modelbench as bench

CASE = model.TYPICAL_CASE
FILTER = dict(r1=30e3, c1=50e-12, c2=1.5e-12, r3=10e3, c3=1.0e-12)


def typical_point(**changes):
    values = bench.read_parameters(CASE)
    point = loop.lock_point(values, values["vco_band_14"], 7, 16, 0.767, 24.0)
    return replace(point, **changes)


# FILTER

def test_modes_match_the_nodal_network():
    rates, residues = loop.filter_modes(**FILTER)
    assert rates[0] == 0.0 and all(rate > 0 for rate in rates[1:])
    assert residues[0] == pytest.approx(1 / (FILTER["c1"] + FILTER["c2"] + FILTER["c3"]), rel=1e-9)
    frequencies = np.geomspace(1e4, 1e9, 40)
    s = 2j * np.pi * frequencies
    admittance = s * FILTER["c2"] + 1 / (FILTER["r1"] + 1 / (s * FILTER["c1"])) + 1 / (FILTER["r3"] + 1 / (s * FILTER["c3"]))
    nodal = 1 / admittance / (1 + s * FILTER["r3"] * FILTER["c3"])
    point = replace(typical_point(), rates=rates, residues=residues)
    assert np.allclose(loop.vctrl_impedance(point, frequencies), nodal, rtol=1e-9)


def test_phase_response_matches_time_steps():
    # a unit charge on C2, the network stepped by RK4 in 1 ps steps, vctrl integrated alongside
    r1, c1, c2, r3, c3 = FILTER.values()
    point = replace(typical_point(), **dict(zip(("rates", "residues"), loop.filter_modes(r1, c1, c2, r3, c3))))

    def slope(state):
        top, pump, vctrl, _ = state
        return np.array([(pump - top) / (r1 * c1), -((pump - top) / r1 + (pump - vctrl) / r3) / c2,
                         (pump - vctrl) / (r3 * c3), vctrl])

    step, state, marks = 1e-12, np.array([0.0, 1 / c2, 0.0, 0.0]), {}
    for index in range(1, 40001):
        k1 = slope(state)
        k2 = slope(state + 0.5 * step * k1)
        k3 = slope(state + 0.5 * step * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if index % 10000 == 0:
            marks[index * step] = state[3]
    for time, area in marks.items():
        assert loop.phase_response(point, time) == pytest.approx(area, rel=1e-6)


def test_filter_refuses_bad_elements():
    with pytest.raises(loop.LinearLoopError, match="positive"):
        loop.filter_modes(30e3, 50e-12, 0.0, 10e3, 1e-12)


# SAMPLED LOOP

@pytest.mark.parametrize("lead", [0.0, 0.6e-9, 7e-9])
def test_open_loop_is_the_sum_of_its_samples(lead):
    # outside the unit circle the sum converges, so the closed forms can be checked term by term
    point = typical_point(sample_lead_s=lead)
    for angle in (0.01, 0.3, 2.0):
        z = 1.01 * np.exp(1j * angle)
        n = np.arange(1, 8001)
        direct = np.sum(loop.phase_response(point, n * point.period - lead) * z ** -n.astype(float))
        expected = point.current_a * point.slope_hz_per_v / point.output_hz * direct
        assert loop.sampled_open_loop_at(point, z) == pytest.approx(expected, rel=1e-9)


def test_continuous_limit():
    # the reference 100 times faster: the sampled loop is the continuous one to 0.1 %
    point = typical_point(reference_hz=1e10, sample_lead_s=0.0)
    frequencies = bench.FREQUENCIES_HZ
    sampled = loop.closed_loop(loop.sampled_open_loop(point, frequencies))
    continuous = loop.closed_loop(loop.continuous_open_loop(point, frequencies))
    assert np.allclose(sampled, continuous, rtol=1e-3)


def test_sampling_at_the_real_reference():
    # bandwidth near 1 % of the reference: within 1 % of the continuous loop, and the divider's lead
    # moves it by well under 1 %
    point = typical_point()
    figures = [bench.closed_loop_figures(bench.FREQUENCIES_HZ, np.abs(loop.closed_loop(open_loop)))
               for open_loop in (loop.sampled_open_loop(point, bench.FREQUENCIES_HZ),
                                 loop.sampled_open_loop(replace(point, sample_lead_s=0.0), bench.FREQUENCIES_HZ),
                                 loop.continuous_open_loop(point, bench.FREQUENCIES_HZ))]
    (bandwidth, peaking), (no_lead, _), (continuous, continuous_peaking) = figures
    assert 0.7e6 < bandwidth < 1.4e6
    assert bandwidth == pytest.approx(continuous, rel=0.01)
    assert peaking == pytest.approx(continuous_peaking, abs=0.05)
    assert bandwidth == pytest.approx(no_lead, rel=0.005)


def test_lead_outside_the_period_is_refused():
    with pytest.raises(loop.LinearLoopError, match="lead"):
        loop.sampled_open_loop(typical_point(sample_lead_s=1e-8), [1e6])


# LOCK POINT

def test_local_slope_takes_the_segment():
    points = np.array([0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25])
    table = 2.4e9 + 30e6 * points + 5e6 * (points - 0.85) ** 2
    segment = np.diff(table) / np.diff(points)
    assert loop.local_slope(table, points, 0.60) == pytest.approx(segment[1])
    assert loop.local_slope(table, points, 0.45) == pytest.approx(segment[0])
    assert loop.local_slope(table, points, 0.40) == pytest.approx(segment[0])
    assert loop.local_slope(table, points, 1.25) == pytest.approx(segment[-1])


def test_pump_current_and_its_two_sides():
    values = bench.read_parameters(CASE)
    up = values["pump_up_gain_7"]
    down = values["pump_down_gain_7"]
    assert loop.pump_current(values, "up", 7, 0.60) == pytest.approx(0.5 * (up[1] + up[2]))
    # beyond the fitted points, halfway to the case's outer points at 0.35 and 1.35 V
    assert loop.pump_current(values, "down", 7, 0.40) == pytest.approx(down[0] * 0.9985)
    assert loop.pump_current(values, "up", 7, 0.40) == pytest.approx(up[0] * 1.0001)
    assert loop.pump_current(values, "up", 7, 1.30) == pytest.approx(up[-1] * 0.998)
    trim = values["pump_trim_ratio"][20]
    mixed = loop.incremental_current(values, 7, 20, 0.45, 0.25)
    assert mixed == pytest.approx(0.25 * trim * up[0] + 0.75 * down[0])
    with pytest.raises(loop.LinearLoopError, match="share"):
        loop.incremental_current(values, 7, 16, 0.45, 1.2)
    with pytest.raises(loop.LinearLoopError, match="outside"):
        loop.pump_current(values, "up", 7, 1.9)


def test_curve_slope_is_the_departure_of_the_table():
    # a table of the nominal codes' current times width plus k e gives k inside the table and 0 past it
    values = bench.read_parameters(CASE)
    bend = 20e-6
    axis = values["pump_charge_error_s"]
    overlap = values["pfd_reset_delay_s"][0]
    rows = []
    for tap in values["pump_charge_v"]:
        up = values["pump_trim_ratio"][16] * loop.pump_current(values, "up", 6, tap)
        down = loop.pump_current(values, "down", 6, tap)
        rows.append(up * (overlap + np.maximum(axis, 0)) - down * (overlap + np.maximum(-axis, 0)) + bend * axis)
    values["pump_charge_c"] = np.concatenate(rows)
    assert loop.curve_slope(values, 0.85, [100e-12, -100e-12, 25e-12, -1.2e-9]) == pytest.approx(bend)
    assert loop.curve_slope(values, 0.85, [2e-9, -2e-9]) == 0.0
    assert loop.curve_slope(values, 0.85, [100e-12, 2e-9]) == pytest.approx(bend / 2)
    straight = loop.incremental_current(values, 6, 16, 0.85, 0.5)
    assert loop.incremental_current(values, 6, 16, 0.85, 0.5, [100e-12]) == pytest.approx(straight + bend)
    with pytest.raises(loop.LinearLoopError, match="no phase errors"):
        loop.curve_slope(values, 0.85, [])


def test_departure_scales_with_the_code_in_force():
    # The case's table is measured at gain code 6 and trim 16: there the scale is 1, and at gain code
    # 0 (40 uA) it is the mean of the two sides' ratios, 0.4 on the case's flat-shaped tables.
    values = bench.read_parameters(CASE)
    assert loop.table_codes(values) == (6, 16)
    assert loop.code_scale(values, 6, 16, 0.85) == pytest.approx(1.0, abs=1e-12)
    assert loop.code_scale(values, 0, 16, 0.85) == pytest.approx(0.4, rel=1e-3)
    trim = values["pump_trim_ratio"][20] / values["pump_trim_ratio"][16]
    assert loop.code_scale(values, 6, 20, 0.85) == pytest.approx(0.5 * (trim + 1), rel=1e-9)
    # beyond the charge runs' taps the ratios are taken at the end tap
    assert loop.code_scale(values, 0, 16, 0.30) == loop.code_scale(values, 0, 16, 0.55)
    errors = [100e-12, -100e-12]
    bend = loop.curve_slope(values, 0.85, errors)
    plain = loop.incremental_current(values, 0, 16, 0.85, 0.5)
    assert loop.incremental_current(values, 0, 16, 0.85, 0.5, errors) == pytest.approx(
        plain + bend * loop.code_scale(values, 0, 16, 0.85))


# PUMP MEMORY

def test_memory_factor_is_the_recursion_of_the_charges():
    # q[k] = t[k] - m (t[k] + q[k-1]) driven by a tone: the steady ratio of q to t is M(z).
    m, cycles = 0.2, 4000
    point = typical_point(memory_ratio=m)
    z = np.exp(2j * np.pi * 0.01)
    t = z ** np.arange(cycles)
    q = np.zeros(cycles, dtype=complex)
    for k in range(cycles):
        q[k] = t[k] - m * (t[k] + (q[k - 1] if k else 0))
    assert q[-1] / t[-1] == pytest.approx(loop.memory_factor(point, z), rel=1e-9)
    assert loop.memory_factor(point, 1.0) == pytest.approx((1 - m) / (1 + m))
    plain = typical_point()
    assert plain.memory_ratio == 0.0
    ratio = loop.sampled_open_loop_at(point, z) / loop.sampled_open_loop_at(plain, z)
    assert ratio == pytest.approx(loop.memory_factor(point, z), rel=1e-9)
