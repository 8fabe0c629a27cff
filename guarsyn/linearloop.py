from dataclasses import dataclass

import numpy as np


FILTER_NAMES = ("filter_r1_ohm", "filter_c1_f", "filter_c2_f", "filter_r3_ohm", "filter_c3_f")


class LinearLoopError(ValueError):
    pass


@dataclass(frozen=True)
class LoopPoint:
    current_a: float                        # incremental pump current
    slope_hz_per_v: float                   # oscillator gain at the lock point
    ratio: float                            # N
    reference_hz: float
    rates: tuple                            # filter mode rates a_i (1/s), the first zero
    residues: tuple                         # vctrl per coulomb of each mode, r_i (V/C)
    sample_lead_s: float = 0.0              # D
    memory_ratio: float = 0.0               # m of the pump's one-cycle memory

    @property
    def period(self):
        return 1.0 / self.reference_hz

    @property
    def output_hz(self):
        return self.ratio * self.reference_hz


# FILTER

def filter_modes(r1, c1, c2, r3, c3):
    """Rates and vctrl residues of the released third-order filter for a charge into the pump node.

    Nodes are c1's top, the pump node and vctrl; C dv/dt = -G v + i. The symmetric form
    C^-1/2 G C^-1/2 gives real modes.
    """
    values = np.array([r1, c1, c2, r3, c3], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise LinearLoopError("every filter element must be positive and finite")
    capacitance = np.array([c1, c2, c3])
    conductance = np.array([[1 / r1, -1 / r1, 0.0],
                            [-1 / r1, 1 / r1 + 1 / r3, -1 / r3],
                            [0.0, -1 / r3, 1 / r3]])
    scale = 1 / np.sqrt(capacitance)
    rates, vectors = np.linalg.eigh(conductance * np.outer(scale, scale))

    # Rounding leaves the charge mode, which is exactly zero, near 1e-16 of the fastest.
    rates = np.where(np.abs(rates) < 1e-9 * rates.max(), 0.0, rates)
    residues = vectors[2] * vectors[1] * scale[2] * scale[1]
    order = np.argsort(rates)
    return tuple(rates[order]), tuple(residues[order])


def parameter_modes(values):
    return filter_modes(*(float(values[name][0]) for name in FILTER_NAMES))


def vctrl_impedance(point, frequencies):
    """vctrl over pump current, Z(s) = sum of r_i / (s + a_i)."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return sum(residue / (s + rate) for rate, residue in zip(point.rates, point.residues))


# LOCK POINT

def local_slope(table, points, vctrl):
    """Slope of a band table at vctrl as the model's oscillator sees it: the slope of the segment that
    holds vctrl, the end segments extended beyond the fitted points."""
    table = np.asarray(table, dtype=float)
    points = np.asarray(points, dtype=float)
    segment = int(np.clip(np.searchsorted(points, vctrl, side="right") - 1, 0, points.size - 2))
    return float((table[segment + 1] - table[segment]) / (points[segment + 1] - points[segment]))


def pump_current(values, side, gain, vctrl):
    """Fitted up or down current of a gain code at vctrl, linear between the fitted points.

    Beyond the points each source follows the fit's ratios to its nearer end point, as in the
    model's pump.
    """
    points, table = values["vctrl_points"], values[f"pump_{side}_gain_{gain}"]
    vdd = float(values["vdd"][0])
    if not 0.0 < vctrl < vdd:
        raise LinearLoopError(f"lock point {vctrl:.3f} V lies outside 0 to {vdd} V")
    if points[0] <= vctrl <= points[-1]:
        return float(np.interp(vctrl, points, table))
    end = table[0] if vctrl < points[0] else table[-1]
    return float(end * outer_ratio(values, side, gain, vctrl))


def outer_ratio(values, side, gain, vctrl):
    """A source's current beyond the fitted points over its value at the nearer end point."""
    points, outer = values["vctrl_points"], np.asarray(values["pump_outer_v"], dtype=float)
    ratios = np.asarray(values[f"pump_{side}_outer_gain_{gain}"], dtype=float)
    grid = np.concatenate((outer[outer < points[0]], [points[0], points[-1]], outer[outer > points[-1]]))
    table = np.concatenate((ratios[outer < points[0]], [1.0, 1.0], ratios[outer > points[-1]]))
    return float(np.interp(vctrl, grid, table))


def curve_slope(values, vctrl, errors):
    """Mean slope over the given phase errors of the charge table's departure from the nominal
    codes' current times width (A).

    The model adds that departure to each cycle's current times width, so its pump's incremental
    current is the straight part's plus this. Past the table's phase errors the departure is held,
    and its slope there is zero.
    """
    axis = np.asarray(values["pump_charge_error_s"], dtype=float)
    taps = np.asarray(values["pump_charge_v"], dtype=float)
    charge = np.asarray(values["pump_charge_c"], dtype=float).reshape(taps.size, axis.size)
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise LinearLoopError("no phase errors to take the charge curve's slope at")
    held = float(np.clip(vctrl, taps[0], taps[-1]))
    curve = np.array([np.interp(held, taps, charge[:, point]) for point in range(axis.size)])
    segment = np.clip(np.searchsorted(axis, errors, side="right") - 1, 0, axis.size - 2)
    table_slope = (curve[segment + 1] - curve[segment]) / (axis[segment + 1] - axis[segment])
    # the charge runs' own codes
    gain, trim = table_codes(values)
    up = values["pump_trim_ratio"][trim] * pump_current(values, "up", gain, held)
    down = pump_current(values, "down", gain, held)
    straight = np.where(errors > 0, up, down)
    inside = (errors >= axis[0]) & (errors <= axis[-1])
    return float(np.mean(np.where(inside, table_slope - straight, 0.0)))


def table_codes(values):
    """Gain and trim codes at which the charge table was measured, from the parameter file."""
    return (int(np.atleast_1d(values["pump_charge_gain"])[0]), int(np.atleast_1d(values["pump_charge_trim"])[0]))


def code_scale(values, gain, trim, vctrl):
    """Scale of the charge table's departure at a gain and trim code, as in the model's pump: the mean
    of the two sides' current ratios to the table's codes, taken inside the charge runs' taps."""
    taps = np.asarray(values["pump_charge_v"], dtype=float)
    held = float(np.clip(vctrl, taps[0], taps[-1]))
    table_gain, table_trim = table_codes(values)
    ratio = values["pump_trim_ratio"]
    up = ratio[trim] * pump_current(values, "up", gain, held) / (
        ratio[table_trim] * pump_current(values, "up", table_gain, held))
    down = pump_current(values, "down", gain, held) / pump_current(values, "down", table_gain, held)
    return 0.5 * (up + down)


def incremental_current(values, gain, trim, vctrl, up_share, errors=None):
    """Slope of the mean charge over the phase error (A).

    The PFD's charge is I_up e with the reference first and I_dn e with the divider first, so a loop
    whose phase errors lie on the up side a share s of the cycles has the gain s I_up + (1 - s) I_dn.
    With the cycles' phase errors given, the charge curve's bend at those errors is added.
    """
    if not 0.0 <= up_share <= 1.0:
        raise LinearLoopError(f"up share {up_share} lies outside 0 to 1")
    up = values["pump_trim_ratio"][trim] * pump_current(values, "up", gain, vctrl)
    down = pump_current(values, "down", gain, vctrl)
    bend = 0.0 if errors is None else curve_slope(values, vctrl, errors) * code_scale(values, gain, trim, vctrl)
    return up_share * up + (1.0 - up_share) * down + bend


def lock_point(values, band_table, gain, trim, vctrl, ratio, up_share=0.5, sample_lead_s=None, errors=None):
    """LoopPoint of a parameter file at a locked vctrl, gain and trim code."""
    rates, residues = parameter_modes(values)
    lead = float(values["divider_delay_s"][0]) if sample_lead_s is None else sample_lead_s
    return LoopPoint(current_a=incremental_current(values, gain, trim, vctrl, up_share, errors),
                     slope_hz_per_v=local_slope(band_table, values["vctrl_points"], vctrl), ratio=float(ratio),
                     reference_hz=float(values["reference_hz"][0]), rates=rates, residues=residues,
                     sample_lead_s=lead, memory_ratio=float(np.atleast_1d(values["pump_memory_ratio"])[0]))


# OPEN LOOP
# The pump's incremental charge q[k] = I (t_div[k] - t_ref[k]) arrives at reference edge k, and
# divider edge k + n reports the oscillator phase D (the divider delay) before reference edge k + n.
# With p(t) the integral of vctrl per unit charge,
#
#   p(t) = r0 t + sum over a_i > 0 of r_i (1 - exp(-a_i t)) / a_i
#   G(z) = I Kvco / f0 * sum over n >= 1 of p(n T - D) z^-n
#
# and each term of p has a closed-form z-transform. The pump's one-cycle memory,
# q[k] = t[k] - m (t[k] + q[k-1]), multiplies G by M(z) = (1 - m) / (1 + m z^-1). The closed loop
# from reference phase to divider phase, both taken at the reference edges, is G / (1 + G) at
# z = exp(j 2 pi f T).

def memory_factor(point, z):
    """M(z) of the pump's one-cycle memory."""
    return (1 - point.memory_ratio) / (1 + point.memory_ratio / np.asarray(z, dtype=complex))


def sampled_open_loop_at(point, z):
    """G(z) of the sampled loop at any z outside the unit circle or on it (z != 1)."""
    if not 0.0 <= point.sample_lead_s < point.period:
        raise LinearLoopError("the divider's lead must lie inside one reference period")
    period, lead = point.period, point.sample_lead_s
    inverse = 1 / np.asarray(z, dtype=complex)
    step = inverse / (1 - inverse)                          # sum of z^-n, n >= 1
    ramp = period * inverse / (1 - inverse) ** 2            # sum of n T z^-n
    total = 0.0
    for rate, residue in zip(point.rates, point.residues):
        if rate == 0.0:
            total = total + residue * (ramp - lead * step)
        else:
            decay = np.exp(-rate * period)
            modal = np.exp(rate * lead) * decay * inverse / (1 - decay * inverse)
            total = total + residue * (step - modal) / rate
    return point.current_a * point.slope_hz_per_v / point.output_hz * total * memory_factor(point, z)


def sampled_open_loop(point, frequencies):
    """G(z) at z = exp(j 2 pi f T)."""
    return sampled_open_loop_at(point, np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * point.period))


def phase_response(point, times):
    """p(t), the integral of vctrl per unit charge into the pump node, for t >= 0."""
    t = np.asarray(times, dtype=float)
    total = 0.0
    for rate, residue in zip(point.rates, point.residues):
        total = total + (residue * t if rate == 0.0 else residue * -np.expm1(-rate * t) / rate)
    return total


def continuous_open_loop(point, frequencies):
    """Continuous-time approximation I Z(s) Kvco / (N s)."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return (point.current_a * vctrl_impedance(point, frequencies) * point.slope_hz_per_v / (point.ratio * s)
            * memory_factor(point, 1.0))


def closed_loop(open_loop):
    return open_loop / (1 + open_loop)
