import argparse
import re
import sys
from pathlib import Path

import numpy as np

from guarsyn import benchkit, linearloop, model, modelbench
from guarsyn.benchkit import BenchError, Corner
from guarsyn.quantizer import ONE, Quantizer

BAND = (10e3, 50e6)                         # integration limits
GRID = np.geomspace(BAND[0], BAND[1], 400)
NINT = 24
FRAC = 0x004000
CYCLES = 1 << 16
SETTLE = 4096                               # model cycles after lock before the record
REFERENCE_DBC = -150.0                      # assumed floor of the reference, dBc/Hz
NOISE_POINTS = 5                            # .noise points a decade
NOISE_STOP = 10e9
FOLD_HARMONICS = 100
FOLD_CYCLES = 8192
KICKS = 24
KICK_SPACING = 12
KICK_CHARGE = 10e-15
FLICKER_HZ = 10e3
MOVED_MIN = 1e-15                           # least crossing shift of the largest kick
PUSH_STEP = 0.5e-6                          # bias current step of the pushing run
STEP_MAX = 2e-12                            # 200 steps a cycle

ESTIMATE = ("# jitter figures are estimates from simulated sensitivities and device noise (.noise at the lock "
            "point, the oscillator's impulse sensitivity from charge kicks and its pushing, the quantizer's own "
            "sequence), not a noise simulation of the loop")


class BudgetError(RuntimeError):
    pass


# RAW FILES

def read_raw(path):
    """Names and a points-by-variables array of an ASCII raw file of one real plot."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"{path.name}: {error.strerror}") from None
    header = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("No. Variables", "No. Points", "Flags"):
            header[key] = value.strip()
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        first = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise BudgetError(f"{path.name}: not an ASCII raw file") from None
    if header.get("Flags") != "real":
        raise BudgetError(f"{path.name}: not a real plot")
    names = [line.split()[1] for line in lines[first:first + count]]
    try:
        numbers = np.array([float(line.split()[-1]) for line in lines[values:] if line.strip()])
    except ValueError:
        raise BudgetError(f"{path.name}: a value is not a number") from None
    if numbers.size != count * points or len(names) != count:
        raise BudgetError(f"{path.name}: {numbers.size} values for {points} points of {count} variables")
    data = numbers.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise BudgetError(f"{path.name}: a value is not finite")
    return names, data


def device_densities(path):
    """Frequency and, for each noisy device, its output density and its flicker part (unit^2/Hz).

    A device's total is the vector that its components extend (.id, .1overf, _thermal, _1overf).
    """
    names, data = read_raw(path)
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise BudgetError(f"{Path(path).name}: no noise spectrum")
    column = {name: index for index, name in enumerate(names)}
    noisy = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in noisy if any(other.startswith((name + ".", name + "_")) for other in noisy)]
    if not totals:
        raise BudgetError(f"{Path(path).name}: no device contributions")
    devices, flicker = {}, {}
    for name in totals:
        device = re.sub(r"^onoise[._]", "", name)
        devices[device] = data[:, column[name]] ** 2
        parts = [column[other] for other in (name + ".1overf", name + "_1overf") if other in column]
        flicker[device] = sum(data[:, index] ** 2 for index in parts) if parts else np.zeros(len(data))
    total = data[:, column["onoise_spectrum"]] ** 2
    if np.any(np.abs(sum(devices.values()) / total - 1) > 0.02):
        raise BudgetError(f"{Path(path).name}: the devices do not add up to the total")
    return data[:, 0], devices, flicker


def group_of(device):
    """Block of a device by the first instance in its path: the pump, the bias block with its
    receivers, or the oscillator and its loads."""
    instance = device.split(".")[1] if "." in device else ""
    if instance == "xcp":
        return "pump"
    return "bias" if instance == "xbias" or instance.startswith("xmrx") else "oscillator"


def log_interpolate(frequencies, grid, density):
    """Density on frequencies from a log-spaced grid, held at its ends."""
    return np.exp(np.interp(np.log(frequencies), np.log(grid), np.log(np.maximum(density, 1e-60))))


# LOCK POINT

def charge_curve(values, gain, trim, vctrl):
    """Net charge per cycle against phase error as the model's pump gives it: the fitted table at
    vctrl, its departure from the table codes' straight lines scaled to the codes in force and held
    beyond the table's ends."""
    axis = np.asarray(values["pump_charge_error_s"], dtype=float)
    taps = np.asarray(values["pump_charge_v"], dtype=float)
    table = np.asarray(values["pump_charge_c"], dtype=float).reshape(taps.size, axis.size)
    held = float(np.clip(vctrl, taps[0], taps[-1]))
    curve = np.array([np.interp(held, taps, table[:, index]) for index in range(axis.size)])
    table_gain, table_trim = linearloop.table_codes(values)
    ratio = values["pump_trim_ratio"]

    def straight(errors, code, trim_code, volts):
        up = ratio[trim_code] * linearloop.pump_current(values, "up", code, volts)
        down = linearloop.pump_current(values, "down", code, volts)
        return np.where(errors > 0, up, down) * errors

    departure = curve - straight(axis, table_gain, table_trim, held)
    scale = linearloop.code_scale(values, gain, trim, vctrl)

    def charge(errors):
        errors = np.asarray(errors, dtype=float)
        return straight(errors, gain, trim, vctrl) + scale * np.interp(errors, axis, departure)

    return charge


def lock_offset(t, charge, output_hz):
    """Timing offset that gives zero mean charge over the quantizer's t sequence (s)."""
    error = np.asarray(t, dtype=float) / output_hz
    low, high = -np.max(error) - 0.2e-9, -np.min(error) + 0.2e-9
    if not np.mean(charge(error + low)) < 0 < np.mean(charge(error + high)):
        raise BudgetError("no lock offset gives zero mean charge")
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if np.mean(charge(error + middle)) < 0 else (low, middle)
    return 0.5 * (low + high)


def on_times(errors, overlap):
    """Each side's mean on-time a cycle: the overlap plus its part of abs(e)."""
    errors = np.asarray(errors, dtype=float)
    return overlap + np.mean(np.maximum(errors, 0)), overlap + np.mean(np.maximum(-errors, 0))


# LOOP

def transfers(point, frequencies):
    """Reference to output (H), oscillator to output (1/(1+G)) and current to output timing (s/A)."""
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * point.period)
    gain = linearloop.sampled_open_loop_at(point, z)
    current = point.period * gain / (point.current_a * linearloop.memory_factor(point, z)) / (1 + gain)
    return gain / (1 + gain), 1 / (1 + gain), current


# INTEGRATION

def integrate(frequencies, density, band=BAND):
    """rms of a one-sided density (unit^2/Hz) over the band, trapezoids on the given grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise BudgetError("a density needs a rising grid of at least two frequencies")
    if frequencies[0] > band[0] * (1 + 1e-9) or frequencies[-1] < band[1] * (1 - 1e-9):
        raise BudgetError(f"the grid {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz does not cover the band")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BudgetError("a density is negative or not finite")
    inside = (frequencies >= band[0] * (1 - 1e-9)) & (frequencies <= band[1] * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(density[inside], frequencies[inside])))


def sequence_density(values, rate):
    """One-sided density of a sequence taken at rate (unit^2/Hz), Hann window, mean removed."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1024 or not np.all(np.isfinite(values)):
        raise BudgetError("a sequence needs at least 1024 finite samples")
    window = np.hanning(values.size)
    spectrum = np.fft.rfft((values - values.mean()) * window)
    density = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    return np.fft.rfftfreq(values.size, 1 / rate), density


def sequence_jitter(values, rate, response):
    """rms over the band of a sequence's density times |response(f)|^2."""
    frequencies, density = sequence_density(values, rate)
    inside = (frequencies >= BAND[0]) & (frequencies <= BAND[1])
    shaped = density[inside] * np.abs(response(frequencies[inside])) ** 2
    return float(np.sqrt(np.sum(shaped) * (frequencies[1] - frequencies[0])))


# SWITCHED PUMP NOISE

def window_power(frequencies, widths):
    """Mean over the cycles of |W(f)|^2 for rectangular windows of the given widths (s^2)."""
    f = np.asarray(frequencies, dtype=float)[:, None]
    widths = np.asarray(widths, dtype=float)[None, :]
    return np.mean((np.sin(np.pi * f * widths) / (np.pi * f)) ** 2, axis=1)


def folded(density, period, widths, harmonics=FOLD_HARMONICS):
    """Equivalent low-frequency current density (A^2/Hz) from the harmonics of the reference that a
    switched window of the given widths folds down, the density held beyond the last harmonic."""
    widths = np.asarray(widths, dtype=float)
    harmonic = np.arange(1, harmonics + 1) / period
    power = window_power(harmonic, widths)
    values = density(harmonic)
    tail = np.mean(period * widths - widths ** 2) / 2 - power.sum()
    return 2 / period ** 2 * (np.sum(values * power) + values[-1] * max(tail, 0.0))


def switched_density(up, down, both, period, overlap, errors, frequencies):
    """In-band current density of a pump group, each of up, down and both a density function of
    frequency for that switch state.

    Slow against the reference, a source passes with the square of its side's mean on-time share,
    and a source common to the two sides with the difference of the two (its correlation from the
    three states). Fast noise folds in with each window's share.
    """
    errors = np.asarray(errors, dtype=float)
    on_up, on_down = on_times(errors, overlap)
    f = np.asarray(frequencies, dtype=float)
    common = (up(f) + down(f) - both(f)) / 2
    slow = (up(f) * on_up ** 2 + down(f) * on_down ** 2 - 2 * common * on_up * on_down) / period ** 2
    sample = errors[:FOLD_CYCLES]
    fast = (folded(both, period, np.full(1, overlap)) + folded(up, period, np.maximum(sample, 0))
            + folded(down, period, np.maximum(-sample, 0)))
    return slow + fast


# OSCILLATOR

def kick_response(data, kick_charge, spacing=KICK_SPACING):
    """Kick times, each kick's phase in the cycle (0 to 1), the phase shift it leaves per charge (rad/C)
    and the period, in kick order.

    data holds wrdata pairs of the kicked and unkicked tank voltage and the kick pulse. The shift is
    the change of the kicked tank's zero crossings against the twin's over the cycles that follow.
    """
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 10:
        raise BudgetError("the impulse-sensitivity run wrote no five-vector table")
    time = data[:, 0]
    kicked = benchkit.crossings(time, data[:, 1], 0.0)
    twin = benchkit.crossings(time, data[:, 3], 0.0)
    pulse = data[:, 9]
    starts = benchkit.crossings(time, pulse, 0.5 * pulse.max()) if pulse.max() > 0 else np.array([])
    if starts.size < 8 or twin.size < 10 or kicked.size != twin.size:
        raise BudgetError(f"the impulse-sensitivity run shows {starts.size} kicks and {kicked.size} against "
                          f"{twin.size} crossings")
    period = float(np.median(np.diff(twin)))
    shift = kicked - twin
    phases, moved = [], []
    for start in starts:
        before = np.searchsorted(twin, start) - 1
        after = before + spacing - 1
        if before < 1 or after >= twin.size:
            raise BudgetError(f"the kick at {start:.4g} s has no settled crossings around it")
        phases.append(((start - twin[before]) / period) % 1.0)
        moved.append(shift[after] - shift[before])
    moved = np.array(moved)
    if np.max(np.abs(moved)) < MOVED_MIN:
        raise BudgetError(f"the kicks moved the tank's crossings by {np.max(np.abs(moved)) * 1e15:.3g} fs at most, "
                          f"so they did not reach the tank")
    return starts, np.array(phases), -2 * np.pi * moved / period / kick_charge, period


def pushing_of(data, step, cycles=40):
    """Frequency step per bias current step (Hz/A) from the last cycles of the two oscillators."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 10:
        raise BudgetError("the pushing run wrote no five-vector table")
    periods = []
    for column in (1, 3):
        edges = benchkit.crossings(data[:, 0], data[:, column], 0.0)
        if edges.size < cycles + 1:
            raise BudgetError(f"the pushing run shows {edges.size} crossings, fewer than {cycles + 1}")
        periods.append((edges[-1] - edges[-1 - cycles]) / cycles)
    return (1 / periods[0] - 1 / periods[1]) / step


def cycle_mean(phases, values):
    """Mean over one cycle of samples at sorted phases, trapezoids with the wrap."""
    x = np.concatenate((phases, [phases[0] + 1.0]))
    y = np.concatenate((values, [values[0]]))
    return float(np.trapezoid(y, x))


def oscillator_phase_noise(phases, response, white, flicker, frequencies):
    """Free-running phase noise S_phi (rad^2/Hz, one-sided) from the impulse sensitivity of tankp.

    white is (S_p, S_n, C_pn) at the carrier and flicker the same at 1 Hz (A^2/Hz), each an array over
    the bias points for every device. tankn's sensitivity is tankp's half a cycle on.
    """
    other = np.interp((phases + 0.5) % 1.0, phases, response, period=1.0)
    white_p, white_n, white_pn = white
    weight = response ** 2 * white_p + other ** 2 * white_n + 2 * response * other * white_pn
    white_rate = cycle_mean(phases, weight.sum(axis=0) if weight.ndim > 1 else weight)
    flick_p, flick_n, flick_pn = flicker
    sign = np.sign(np.sum(flick_pn, axis=-1, keepdims=True))
    effective = response * np.sqrt(flick_p) + sign * other * np.sqrt(flick_n)
    flicker_rate = sum(cycle_mean(phases, row) ** 2 for row in np.atleast_2d(effective))
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    return (white_rate + flicker_rate / np.asarray(frequencies, dtype=float)) / omega ** 2, white_rate, flicker_rate


# RUNS

def model_record(parameters, folder, nint=NINT, frac=FRAC, cycles=CYCLES):
    """Settled record of the noiseless model around the real logic at a fractional word, trim held
    and tracking off, so that only the quantizer moves the loop."""
    label = f"quantizer alone at NINT {nint}, FRAC 0x{frac:06X}"
    actions = modelbench.setup_writes(nint, frac, modelbench.ENABLE | modelbench.TRIM_OVERRIDE)
    text = model.scenario_text(modelbench.LOCK_LIMIT + SETTLE + cycles, watch=modelbench.STATUS, actions=actions)
    try:
        result = modelbench.run_checked(label, parameters, text, folder)
        begin = modelbench.lock_cycle(result.trace, label) + SETTLE
        part = modelbench.window(result.trace, begin, cycles, label)
    except modelbench.MeasurementError as error:
        raise BudgetError(str(error)) from None
    for field in ("band", "gain", "trim"):
        if np.any(part[field] != part[field][-1]):
            raise BudgetError(f"{label}: the {field} code moved during the record")
    (Path(folder) / "trace.bin").unlink(missing_ok=True)
    return part, float(result.summary["cpu_s"])


def points_file(path, voltages):
    """Include of the oscillator noise deck: the held tank voltages of each bias point."""
    lines = ["* Held tank voltages of the oscillator noise run, written by guarsyn/budget.py",
             f".param points={len(voltages)}"]
    lines += [f".param vp_{index}={p:.6f} vn_{index}={n:.6f}" for index, (p, n) in enumerate(voltages)]
    lines.append(".csparam points={points}")
    for index in range(len(voltages)):
        lines += [f".csparam vp_{index}={{vp_{index}}}", f".csparam vn_{index}={{vn_{index}}}"]
    Path(path).write_text("\n".join(lines) + "\n")


def state_densities(folder, run, states):
    """Per group and state: the frequencies, the group's density and its flicker part."""
    groups = {}
    for state in states:
        frequencies, devices, flicker = device_densities(Path(folder) / f"{run}_{state}.raw")
        for group in sorted({group_of(device) for device in devices}):
            total = sum(value for device, value in devices.items() if group_of(device) == group)
            slow = sum(value for device, value in flicker.items() if group_of(device) == group)
            groups.setdefault(group, {})[state] = (frequencies, total, slow)
    return groups


def budget(corner, parameters, folder=None):
    """Every line of the budget at the corner on a fitted parameter file: (printed lines, figures, curves)."""
    try:
        return lines_of(corner, parameters, Path(folder or corner.folder))
    except (BenchError, modelbench.MeasurementError, linearloop.LinearLoopError, model.ModelError) as error:
        raise BudgetError(str(error)) from None


def lines_of(corner, parameters, folder):
    values = modelbench.read_parameters(parameters)
    reference_hz = float(values["reference_hz"][0])
    period = 1 / reference_hz
    cpu = {}
    lines = [ESTIMATE]

    # MODEL WITH THE QUANTIZER ALONE
    part, cpu["budget_model"] = model_record(parameters, folder / "budget_model")
    ratio = NINT + FRAC / ONE
    output_hz = ratio * reference_hz
    band, gain, trim = int(part["band"][-1]), int(part["gain"][-1]), int(part["trim"][-1])
    vctrl = float(np.mean(part["vctrl"]))
    lead = part["div_time"] - part["ref_time"]
    point = linearloop.lock_point(values, values[f"vco_band_{band:02d}"], gain, trim, vctrl, ratio,
                                  up_share=float(np.mean(lead > 0)), errors=lead[:4096])
    model_output = modelbench.output_phase(part, ratio, reference_hz)

    def reference_response(f):
        return transfers(point, f)[0]

    # QUANTIZER'S OWN SEQUENCE
    _, accumulated, _ = Quantizer(FRAC).run(CYCLES + SETTLE)
    t = accumulated[SETTLE:]
    overlap = float(values["pfd_reset_delay_s"][0])
    curve = charge_curve(values, gain, trim, vctrl)
    errors = t / output_hz + lock_offset(t, curve, output_hz)
    on_up, on_down = on_times(errors, overlap)
    charge = curve(errors)
    slope, intercept = np.polyfit(errors, charge, 1)
    figures = {
        "budget_band": band, "budget_gain": gain, "budget_vctrl_v": vctrl,
        "budget_current_ua": point.current_a * 1e6, "budget_kvco_mhz_per_v": point.slope_hz_per_v / 1e6,
        "pump_abs_error_periods": float(np.mean(np.abs(errors))) * output_hz,
        "pump_on_time_up_ps": on_up * 1e12, "pump_on_time_down_ps": on_down * 1e12,
        "jitter_quantization_ps": sequence_jitter(t / output_hz, reference_hz, reference_response) * 1e12,
        "jitter_folded_ps": sequence_jitter((charge - intercept - slope * errors) / slope, reference_hz,
                                            reference_response) * 1e12,
        "quantization_model_ps": sequence_jitter(model_output, reference_hz, lambda f: np.ones_like(f)) * 1e12,
    }
    figures["quantization_budget_ps"] = float(np.hypot(figures["jitter_quantization_ps"], figures["jitter_folded_ps"]))
    gap = figures["quantization_budget_ps"] / figures["quantization_model_ps"] - 1
    figures["quantization_gap_pct"] = abs(gap) * 100
    response, oscillator_response, current_response = transfers(point, GRID)
    curves = {}
    for name, sequence in (("quantization", t / output_hz), ("folded", (charge - intercept - slope * errors) / slope)):
        curves[name] = binned(*sequence_density(sequence, reference_hz), GRID) * np.abs(response) ** 2

    # PUMP AND BIAS, SWITCHED
    deck = benchkit.bench_deck(corner, "noise_pump", gain=gain, trim=trim, vlock=f"{vctrl:.4f}",
                               f_stop=f"{NOISE_STOP:.3g}", points=NOISE_POINTS)
    simulate(corner, "budget_noise_pump", deck, cpu,
             [f"noise_pump_{state}.raw" for state in ("up", "down", "both", "vco")])
    groups = state_densities(corner.folder, "noise_pump", ("up", "down", "both"))
    for block, states in groups.items():
        group = "pump" if block == "pump" else "pump_bias"
        if set(states) != {"up", "down", "both"}:
            raise BudgetError(f"noise_pump: the {block} group is missing from a state")
        functions = {state: (lambda f, grid=grid, total=total: log_interpolate(f, grid, total))
                     for state, (grid, total, _) in states.items()}
        density = switched_density(functions["up"], functions["down"], functions["both"], period, overlap,
                                   errors, GRID)
        curves[group] = density * np.abs(current_response) ** 2

        # The same group with its white part held flat at its 1 MHz level, for comparison only.
        def held(f, grid, total, slow):
            white = log_interpolate(1e6, grid, total) - log_interpolate(1e6, grid, slow)
            return log_interpolate(f, grid, slow) + max(white, 0.0)

        flat = {state: (lambda f, values=states[state]: held(f, *values)) for state in states}
        density = switched_density(flat["up"], flat["down"], flat["both"], period, overlap, errors, GRID)
        figures[f"{group}_flat_white_ps"] = integrate(GRID, density * np.abs(current_response) ** 2) * 1e12
        for state in ("up", "down"):
            grid, total, slow = states[state]
            at = 100e3
            figures[f"{group}_{state}_flicker_pa_100khz"] = float(np.sqrt(log_interpolate(at, grid, slow))) * 1e12
            figures[f"{group}_{state}_white_pa_100khz"] = float(
                np.sqrt(max(log_interpolate(at, grid, total) - log_interpolate(at, grid, slow), 0.0))) * 1e12

    # FILTER RESISTORS
    deck = benchkit.bench_deck(corner, "noise_filter", vlock=f"{vctrl:.4f}", points=NOISE_POINTS)
    simulate(corner, "budget_noise_filter", deck, cpu, ["noise_filter.raw"])
    grid, devices, _ = device_densities(corner.folder / "noise_filter.raw")
    voltage = log_interpolate(GRID, grid, sum(devices.values()))
    free = (point.slope_hz_per_v / output_hz) ** 2 * voltage / (2 * np.pi * GRID) ** 2
    curves["filter"] = free * np.abs(oscillator_response) ** 2

    # OSCILLATOR
    deck = benchkit.bench_deck(corner, "vco_isf", band=band, gain=gain, trim=trim, vlock=f"{vctrl:.4f}",
                               period=f"{1 / output_hz:.6g}", kicks=KICKS, spacing=KICK_SPACING,
                               kick_c=f"{KICK_CHARGE:.3g}", t_max=f"{STEP_MAX:.3g}")
    simulate(corner, "budget_vco_isf", deck, cpu, ["vco_isf.dat"])
    try:
        table = np.loadtxt(corner.folder / "vco_isf.dat")
    except (OSError, ValueError) as error:
        raise BudgetError(f"vco_isf: {error}") from None
    starts, phases, sensitivity, cycle = kick_response(table, KICK_CHARGE)
    voltages = [(float(np.interp(start, table[:, 0], table[:, 5])), float(np.interp(start, table[:, 0], table[:, 7])))
                for start in starts]
    points_path = corner.folder / "noise_vco_points.spice"
    points_file(points_path, voltages)
    deck = benchkit.bench_deck(corner, "noise_vco", run_files={"noise_vco_points.spice": points_path}, band=band,
                               gain=gain, trim=trim, vlock=f"{vctrl:.4f}", f_flicker=f"{FLICKER_HZ:.3g}",
                               f_carrier=f"{1 / cycle:.6g}")
    simulate(corner, "budget_noise_vco", deck, cpu,
             [f"noise_vco_{output}_{index}.raw" for output in "pnd" for index in range(len(starts))])
    names, white, flicker = oscillator_sources(corner.folder, len(starts))
    order = np.argsort(phases)
    rates = {}
    for group in ("oscillator", "bias"):
        chosen = np.array([group_of(name) == group for name in names])
        if not chosen.any():
            raise BudgetError(f"noise_vco: no device of the {group} group")
        phase_noise, white_rate, flicker_rate = oscillator_phase_noise(
            phases[order], sensitivity[order], tuple(part[chosen][:, order] for part in white),
            tuple(part[chosen][:, order] for part in flicker), GRID)
        rates[group] = (white_rate, flicker_rate)
        curve = phase_noise / (2 * np.pi / cycle) ** 2 * np.abs(oscillator_response) ** 2
        if group == "oscillator":
            curves["vco"] = curve
        else:
            figures["vco_bias_isf_ps"] = integrate(GRID, curve) * 1e12
    white_rate, flicker_rate = rates["oscillator"]
    figures["vco_free_phase_noise_1mhz_dbc"] = float(10 * np.log10(
        0.5 * (white_rate + flicker_rate / 1e6) / (2 * np.pi * 1e6) ** 2))
    rms = np.sqrt(cycle_mean(phases[order], sensitivity[order] ** 2))
    figures["vco_sensitivity_rms_rad_per_fc"] = float(rms) * 1e-15
    figures["vco_flicker_corner_hz"] = flicker_rate / white_rate

    # BIAS INTO THE OSCILLATOR
    # The bias current's noise is slow against the carrier and reaches the phase through the
    # oscillator's pushing. The kicks' phase shift, read 11 cycles on, misses the slow part of that
    # response, so the line takes the frequency step of a bias current step instead, with that
    # current's own .noise. The kick route is printed beside it as vco_bias_isf_ps.
    deck = benchkit.bench_deck(corner, "vco_isf", band=band, gain=gain, trim=trim, vlock=f"{vctrl:.4f}",
                               period=f"{1 / output_hz:.6g}", kicks=4, spacing=KICK_SPACING, kick_c="0",
                               t_max=f"{STEP_MAX:.3g}", ib_step=f"{PUSH_STEP:.3g}")
    simulate(corner, "budget_vco_push", deck, cpu, ["vco_isf.dat"])
    try:
        table = np.loadtxt(corner.folder / "vco_isf.dat")
    except (OSError, ValueError) as error:
        raise BudgetError(f"vco_isf pushing run: {error}") from None
    pushing = pushing_of(table, PUSH_STEP)
    grid, devices, _ = device_densities(corner.folder / "noise_pump_vco.raw")
    current = log_interpolate(GRID, grid, sum(devices.values()))
    free = pushing ** 2 * current / (2 * np.pi * GRID) ** 2 / output_hz ** 2
    figures["vco_pushing_mhz_per_ua"] = pushing * 1e-12
    figures["vco_bias_current_pa_100khz"] = float(np.sqrt(log_interpolate(100e3, grid, sum(devices.values())))) * 1e12
    curves["vco_bias"] = free * np.abs(oscillator_response) ** 2

    # REFERENCE
    curves["reference"] = 2 * 10 ** (REFERENCE_DBC / 10) / (2 * np.pi * reference_hz) ** 2 * np.abs(response) ** 2

    # TOTAL
    for name, curve in curves.items():
        figures.setdefault(f"jitter_{name}_ps", integrate(GRID, curve) * 1e12)
    names = [name for name in figures if name.startswith("jitter_") and name.endswith("_ps")]
    figures["jitter_ps"] = float(np.sqrt(sum(figures[name] ** 2 for name in names)))
    figures.update({f"cpu_{name}_s": seconds for name, seconds in cpu.items()})
    lines += [f"# lock point of the model at NINT {NINT}, FRAC 0x{FRAC:06X}: band {band}, gain {gain}, trim {trim}, "
              f"{vctrl:.3f} V, linear loop at {point.current_a * 1e6:.1f} uA and "
              f"{point.slope_hz_per_v / 1e6:.2f} MHz/V",
              f"# reference floor assumed at {REFERENCE_DBC:.0f} dBc/Hz; the quantization gap compares the "
              f"quantization and folded lines with the model run with the quantizer alone",
              "# not in the total: the edge noise of the PFD and of the divider and retime, whose sensitivity is not "
              "simulated"]
    lines += [f"{name} = {value:.4g}" for name, value in figures.items()]
    return lines, figures, {"frequency": GRID, **curves}


def simulate(corner, name, deck, cpu, outputs):
    """One deck in the corner's folder; the files it writes are removed first and must be there after."""
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    try:
        corner.simulate(name, deck)
    except BenchError as error:
        raise BudgetError(str(error)) from None
    cpu[name] = corner.cpu[name]
    missing = [output for output in outputs if not (corner.folder / output).exists()]
    if missing:
        raise BudgetError(f"{name}: wrote no {missing[0]}")


def oscillator_sources(folder, points):
    """Per device and bias point: (S_p, S_n, C_pn) at the carrier and at 1 Hz of flicker (A^2/Hz)."""
    white, flicker = {}, {}
    for output in ("p", "n", "d"):
        for index in range(points):
            frequencies, devices, slow = device_densities(Path(folder) / f"noise_vco_{output}_{index}.raw")
            if frequencies.size != 2:
                raise BudgetError(f"noise_vco_{output}_{index}: expected the flicker and carrier frequencies")
            for device in devices:
                white.setdefault(device, np.zeros((3, points)))[("p", "n", "d").index(output), index] = \
                    devices[device][1]
                flicker.setdefault(device, np.zeros((3, points)))[("p", "n", "d").index(output), index] = \
                    slow[device][0] * frequencies[0]
    names = sorted(white)
    white = np.array([white[name] for name in names])           # device, output, point
    flicker = np.array([flicker[name] for name in names])

    def split(array):
        p, n, d = array[:, 0], array[:, 1], array[:, 2]
        return p, n, (p + n - d) / 2

    return names, split(white), split(flicker)


# PLOT

def binned(frequencies, density, grid):
    """Mean of a fine density over the cells around each grid point (log midpoints)."""
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (density[1:] + density[:-1]) * np.diff(frequencies))))
    edges = np.sqrt(grid[1:] * grid[:-1])
    edges = np.concatenate(([grid[0] ** 2 / edges[0]], edges, [grid[-1] ** 2 / edges[-1]]))
    area = np.interp(edges, frequencies, cumulative)
    return np.diff(area) / np.diff(edges)


def plot(curves, output_hz, path, corner_name):
    """Output phase noise (dBc/Hz) by source over the band."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies = curves["frequency"]
    scale = (2 * np.pi * output_hz) ** 2 / 2
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    total = np.zeros_like(frequencies)
    for name, curve in curves.items():
        if name == "frequency":
            continue
        total = total + curve
        axes.semilogx(frequencies, 10 * np.log10(np.maximum(curve * scale, 1e-30)), label=name)
    axes.semilogx(frequencies, 10 * np.log10(total * scale), "k", linewidth=2, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Output phase noise by source at {corner_name} (estimate)")
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -170))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="guarsyn.budget")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parameters", help="fitted parameter file (default build/fit/CORNER/model_parameters.txt)")
    parser.add_argument("--folder", help="run folder (default build/budget/CORNER)")
    parser.add_argument("--plot", help="PNG of phase noise by source")
    arguments = parser.parse_args(argv)
    parameters = Path(arguments.parameters or benchkit.ROOT / "build/fit" / arguments.corner / "model_parameters.txt")
    if not parameters.exists():
        print(f"budget: no fitted parameter file {parameters}; make it with build/venv/bin/python -m "
              f"guarsyn.loopbench model --corner {arguments.corner} --folder build/fit/{arguments.corner}, "
              f"or give --parameters FILE", file=sys.stderr)
        return 1
    try:
        folder = arguments.folder or benchkit.ROOT / "build/budget" / arguments.corner
        corner = Corner.standalone(arguments.corner, folder)
        lines, figures, curves = budget(corner, parameters.resolve())
        if arguments.plot:
            plot(curves, (NINT + FRAC / ONE) * float(modelbench.read_parameters(parameters)["reference_hz"][0]),
                 arguments.plot, arguments.corner)
    except (BudgetError, BenchError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"# parameters {parameters}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
