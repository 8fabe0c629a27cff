import numpy as np
import pytest

from guarsyn import spurs

RECORD = 1 << 18


def phase_ramp(alpha, count=RECORD):
    return np.mod(alpha * np.arange(1, count + 1), 1.0)


def dithered_error(alpha, seed=3, count=RECORD):
    """A spur-free accumulated error on four levels: zero ensemble mean at every phase."""
    rng = np.random.default_rng(seed)
    theta = phase_ramp(alpha, count)
    offset = rng.integers(-1, 2, count)
    level = np.floor(theta + rng.random(count)) + offset
    return level - theta, theta


# FOLDING RULE

def test_fold_known_offsets():
    assert spurs.fold(np.array([10e6, 60e6, 110e6, 150e6, 250e6]), 100e6) == pytest.approx([10e6, 40e6, 10e6, 50e6, 50e6])


def test_spur_offsets_follow_folding():
    offsets = spurs.spur_offsets(0.37, 1.0, 4)
    assert offsets == pytest.approx([0.37, 0.26, 0.11, 0.48])


def test_fold_rejects_bad_reference():
    with pytest.raises(ValueError):
        spurs.fold(1.0, 0.0)


def test_line_found_at_folded_offset():
    count = 1 << 16
    n = np.arange(count)
    noise = np.random.default_rng(5).normal(0, 0.05, count)
    # third harmonic of 0.3 folds to 0.1 of the reference
    signal = noise + 0.004 * np.cos(2 * np.pi * 0.9 * n)
    rows = spurs.spur_scan(signal, 0.3, harmonics=3)
    harmonic, offset, line, ratio = spurs.worst_spur(rows)
    assert harmonic == 3 and offset == pytest.approx(0.1)
    assert ratio > spurs.DETECT_DB


# LINE POWER

def test_line_power_of_known_sine():
    count = 1 << 16
    n = np.arange(count)
    amplitude = 0.02
    signal = amplitude * np.sin(2 * np.pi * 0.1234 * n) + np.random.default_rng(1).normal(0, 0.01, count)
    power = spurs.periodogram(signal)
    line, _ = spurs.line_power(power, int(round(0.1234 * count)))
    assert line == pytest.approx(amplitude ** 2 / 2, rel=0.05)


def test_floor_of_white_noise():
    sigma = 0.1
    power = spurs.periodogram(np.random.default_rng(2).normal(0, sigma, 1 << 16))
    assert spurs.local_floor(power, 5000) == pytest.approx(2 * sigma ** 2 / (1 << 16), rel=0.15)


def test_worst_spur_in_both_orders():
    count = 1 << 16
    n = np.arange(count)
    noise = np.random.default_rng(7).normal(0, 0.05, count)
    for strong, weak in ((1, 2), (2, 1)):
        signal = noise + 0.01 * np.cos(2 * np.pi * 0.1 * strong * n) + 0.002 * np.cos(2 * np.pi * 0.1 * weak * n)
        assert spurs.worst_spur(spurs.spur_scan(signal, 0.1, 2))[0] == strong


def test_spur_dbc():
    assert spurs.spur_dbc(1e-3) == pytest.approx(20 * np.log10(np.pi * 1e-3))


# ENSEMBLE MEANS

def test_ensemble_means_known_answer():
    theta = phase_ramp(0.0101)
    values = 0.3 + 0.2 * np.cos(2 * np.pi * theta) + np.random.default_rng(4).normal(0, 0.05, theta.size)
    means = spurs.ensemble_means(values, theta, bins=16)
    centres = (np.arange(16) + 0.5) / 16
    expected = 0.3 + 0.2 * np.sinc(1 / 16) * np.cos(2 * np.pi * centres)
    assert means == pytest.approx(expected, abs=0.003)
    assert spurs.ensemble_spread(values, theta, 16) == pytest.approx(np.ptp(expected), abs=0.006)


@pytest.mark.parametrize("values, phase", [
    ([], []),
    ([0.1] * 32, [0.5] * 31),
    ([np.nan] + [0.0] * 31, [0.1] * 32),
    ([0.0] * 32, [1.5] * 32),
    ("garbled", [0.1] * 7),
])
def test_ensemble_means_rejects_bad_input(values, phase):
    with pytest.raises(ValueError):
        spurs.ensemble_means(values, phase)


def test_ensemble_means_rejects_empty_bin():
    with pytest.raises(ValueError):
        spurs.ensemble_means(np.zeros(64), np.full(64, 0.01), bins=16)


@pytest.mark.parametrize("bad", [[], [1.0, np.inf] * 20, [[1.0, 2.0]] * 20])
def test_spur_scan_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        spurs.spur_scan(bad, 0.1)


def test_pump_term_rejects_bad_ratio():
    with pytest.raises(ValueError):
        spurs.pump_term(np.zeros(32), 0.0, -1.0)


# SPUR-FREE ERROR THROUGH NONLINEARITIES

ALPHA = 3 / 1024 + 1 / 65536


def test_dithered_error_is_spur_free():
    error, theta = dithered_error(ALPHA)
    assert not spurs.shows_spurs(error, ALPHA)
    assert spurs.ensemble_spread(error, theta, 8) < 0.02


def test_cube_of_spur_free_error_shows_spurs():
    error, _ = dithered_error(ALPHA)
    assert spurs.shows_spurs(error ** 3, ALPHA)


def test_affine_map_of_spur_free_error_shows_none():
    error, _ = dithered_error(ALPHA)
    assert not spurs.shows_spurs(2.0 * error + 0.3, ALPHA)
