import numpy as np
import pytest

from guarsyn import agreement
from guarsyn.agreement import AgreementError
from guarsyn.quantizer import Quantizer

PERIOD = 1e-8
RATIO = 24 + 0x000400 / (1 << 24)


def loop_phase(times, step_time, step, bandwidth=1e6, damping=0.7):
    """Output phase of a second-order loop after a reference step (known answer)."""
    natural = 2 * np.pi * bandwidth / 2
    elapsed = np.clip(times - step_time, 0, None)
    decay = np.exp(-damping * natural * elapsed)
    ringing = np.sqrt(1 - damping ** 2) * natural
    follow = 1 - decay * (np.cos(ringing * elapsed) - (damping * natural / ringing) * np.sin(ringing * elapsed))
    return step * follow * (times >= step_time)


def synthetic_run(step_time=3e-6, step=200e-12, cycles=800, bandwidth=1e6):
    """Divider edges of a loop whose oscillator phase is the loop's response plus the quantizer's error."""
    steps, _, _ = Quantizer(0x000400).run(cycles)
    moduli = 24 + steps
    oscillator = PERIOD / RATIO
    cycle_count = np.concatenate([[0], np.cumsum(moduli)])
    ideal = cycle_count * oscillator
    edges = ideal + loop_phase(ideal, step_time, step, bandwidth)
    return edges, moduli


def test_output_phase_cancels_the_quantizer():
    edges, moduli = synthetic_run()
    times, error = agreement.output_phase(edges, moduli, RATIO, PERIOD)
    expected = loop_phase(times, 3e-6, 200e-12)
    assert np.max(np.abs(error - expected)) < 1e-13


def test_alignment_finds_a_shifted_record():
    edges, moduli = synthetic_run()
    for shift in (-1, 1, 2):
        moved = np.roll(moduli, shift)
        times, error = agreement.aligned_output_phase(edges, moved, RATIO, PERIOD, quiet_until=2.9e-6)
        expected = loop_phase(times, 3e-6, 200e-12)
        assert np.max(np.abs(error - expected)) < 1e-13


def test_step_error_of_equal_and_unequal_loops():
    first = agreement.step_response(*agreement.output_phase(*synthetic_run(), RATIO, PERIOD), 3e-6)
    same = agreement.step_response(*agreement.output_phase(*synthetic_run(), RATIO, PERIOD), 3e-6)
    assert agreement.step_error_pct(first, same) < 1e-6

    # A loop of half the bandwidth lags by a large share of the step, in both orders.
    slow = agreement.step_response(*agreement.output_phase(*synthetic_run(bandwidth=0.5e6), RATIO, PERIOD), 3e-6)
    forward = agreement.step_error_pct(first, slow)
    backward = agreement.step_error_pct(slow, first)
    assert forward == pytest.approx(backward)
    assert 20 < forward < 80


def test_step_response_settles_at_the_step():
    response_time, response = agreement.step_response(*agreement.output_phase(*synthetic_run(), RATIO, PERIOD),
                                                      3e-6)
    assert response[-1] == pytest.approx(200e-12, rel=0.02)
    assert 0 <= response[0] < 0.1 * 200e-12


def test_bad_inputs_fail():
    edges, moduli = synthetic_run()
    with pytest.raises(AgreementError, match="moduli"):
        agreement.output_phase(edges, moduli[:-5], RATIO, PERIOD)
    with pytest.raises(AgreementError, match="do not rise"):
        agreement.output_phase(edges[::-1], moduli, RATIO, PERIOD)
    times, error = agreement.output_phase(edges, moduli, RATIO, PERIOD)
    with pytest.raises(AgreementError, match="does not cover"):
        agreement.step_response(times, error, 7.97e-6)
    short = (times[:50] - times[0], error[:50])
    with pytest.raises(AgreementError, match="ends before"):
        agreement.step_error_pct(short, short)
