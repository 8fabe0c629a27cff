import numpy as np

FLOOR_HALF_WIDTH = 256                  # bins each side for the local noise floor
LOBE = 4                                # bins each side of a line (Blackman-Harris main lobe)
DETECT_DB = 10.0                        # a line this far over the local floor is a spur


def _checked(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 16:
        raise ValueError(f"{name} must be a sequence of at least 16 samples")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def fold(frequency, reference):
    """Fold a frequency into 0..reference/2, the spectrum a sampled loop can show."""
    if reference <= 0:
        raise ValueError("reference frequency must be positive")
    frequency = np.asarray(frequency, dtype=float)
    wrapped = np.mod(frequency, reference)
    mirror = np.mod(np.floor(2 * frequency / reference), 2)
    return wrapped - mirror * np.mod(2 * frequency, reference)


def spur_offsets(mean_output, reference, harmonics):
    """Offsets of the fractional spurs, k * mean_output * reference folded, for k = 1..harmonics."""
    k = np.arange(1, harmonics + 1)
    return np.abs(fold(k * mean_output * reference, reference))


def periodogram(values):
    """One-sided periodogram with a Blackman-Harris window, normalised so that a sine of
    amplitude A gives a line of total power A^2 / 2 summed over its lobe."""
    values = _checked(values, "signal")
    values = values - values.mean()
    count = values.size
    index = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * index / count)
              + 0.14128 * np.cos(4 * np.pi * index / count)
              - 0.01168 * np.cos(6 * np.pi * index / count))
    spectrum = np.fft.rfft(values * window)
    power = 2 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    return power


def line_power(power, bin_index):
    """Power of a line at a bin: its lobe, less the floor that lies under it."""
    low = max(bin_index - LOBE, 1)
    high = min(bin_index + LOBE + 1, power.size)
    lobe = power[low:high].sum()
    floor = local_floor(power, bin_index)
    return max(lobe - floor * (high - low), 0.0), floor * (high - low)


def local_floor(power, bin_index):
    """Mean noise power per bin near a bin, from the median of the bins around it."""
    low = max(bin_index - FLOOR_HALF_WIDTH, 1)
    high = min(bin_index + FLOOR_HALF_WIDTH + 1, power.size)
    near = np.r_[power[low:max(bin_index - 3 * LOBE, low)], power[min(bin_index + 3 * LOBE + 1, high):high]]
    if near.size < 8:
        raise ValueError("too few bins around a line to estimate the noise floor")
    return np.median(near) / np.log(2)


def spur_scan(values, mean_output, harmonics=8):
    """Measure the line at each fractional spur offset of a sequence taken once a reference cycle.

    Returns a list of (harmonic, offset as a fraction of the reference, line power,
    ratio of line to local floor in dB), in harmonic order.
    """
    power = periodogram(values)
    count = 2 * (power.size - 1)
    rows = []
    for harmonic, offset in enumerate(spur_offsets(mean_output, 1.0, harmonics), start=1):
        bin_index = int(round(offset * count))
        if bin_index < LOBE + 1 or bin_index > power.size - LOBE - 2:
            continue
        line, floor = line_power(power, bin_index)
        ratio = 10 * np.log10(line / floor) if line > 0 else -np.inf
        rows.append((harmonic, offset, line, ratio))
    if not rows:
        raise ValueError("no spur offset falls inside the measurable band of this record")
    return rows


def worst_spur(rows):
    """The row with the highest line-to-floor ratio."""
    if not rows:
        raise ValueError("no spur rows to choose from")
    return max(rows, key=lambda row: row[3])


def shows_spurs(values, mean_output, harmonics=8):
    return worst_spur(spur_scan(values, mean_output, harmonics))[3] > DETECT_DB


def ensemble_means(values, phase, bins=16):
    """Mean of a sequence in each bin of the accumulator phase (0..1)."""
    values = _checked(values, "signal")
    phase = _checked(phase, "phase")
    if values.size != phase.size:
        raise ValueError("signal and phase differ in length")
    if np.any((phase < 0) | (phase >= 1)):
        raise ValueError("phase must lie in 0..1")
    index = np.minimum((phase * bins).astype(int), bins - 1)
    counts = np.bincount(index, minlength=bins)
    if np.any(counts == 0):
        raise ValueError("a phase bin holds no sample; the record is too short for this many bins")
    return np.bincount(index, weights=values, minlength=bins) / counts


def ensemble_spread(values, phase, bins=16):
    """Peak-to-peak over phase bins of the ensemble mean."""
    return float(np.ptp(ensemble_means(values, phase, bins)))


def pump_term(accumulated, breakpoint, beta):
    """The charge pump's piecewise-linear map of the accumulated error."""
    accumulated = _checked(accumulated, "accumulated error")
    if not np.isfinite(beta) or beta <= 0:
        raise ValueError("mismatch ratio must be positive")
    return accumulated + (beta - 1) * np.maximum(accumulated - breakpoint, 0)


def spur_dbc(amplitude_periods):
    """Level of a line of phase modulation given in output periods, against the carrier."""
    return 20 * np.log10(np.pi * np.asarray(amplitude_periods, dtype=float))
