import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from guarsyn import linearloop, model, spurs
from guarsyn.model import ModelError
from guarsyn.quantizer import ONE

RUNS = model.ROOT / "build" / "modelbench"

# REGISTERS
CTRL, NINT, FRAC_HI, FRAC_LO, STATUS, BAND, GAIN, TRIM = range(8)
ENABLE, TRACK, BAND_OVERRIDE, TRIM_OVERRIDE = 0x01, 0x04, 0x08, 0x20
TRIM_NOMINAL = 16
SETUP_CYCLE = 8                             # first register write, inside the bias wait

# TRANSFER
RATIOS = (23.4, 24.6)
BANDS = (31, 0)                             # lowest and highest frequency
LOCK_POINTS = (0.45, 1.25)                  # ends of the usable vctrl
FREQUENCIES_HZ = np.array([0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.45, 1.6,
                           1.8, 2.0, 2.5, 3.0]) * 1e6
MODULATION_S = 100e-12                      # peak reference phase deviation
SETTLE_CYCLES = 2000
WINDOW_CYCLES = 8192
LOCK_LIMIT = 30000                          # cold start bound, reference cycles
TRANSFER_NOISE = 0.01                       # largest standard error of |H|
LOCK_RECORD = 1000                          # cycles at the end of the cold start that give the lock point
GAIN_OVERRIDE = 0x10

# SPURS
SPUR_WORDS = ((24, 0x000400), (24, 0x004000), (23, 0xFFFC00), (24, 0x7FFC00), (24, 0x800400), (23, 0x666666),
              (24, 0x99999A))
SPUR_RECORD = 1 << 18                       # 381 Hz bins
LONG_RECORD = 1 << 20
SPUR_LIMIT_DBC = -45.0
FLOOR_MARGIN_DB = 10.0
SPUR_SETTLE = 4096
SPUR_HARMONICS = 16
WIDE_BETA = 1.5
LOCK_TOLERANCE_V = 0.02                     # a moved band's lock point against the one asked for

# COLD START
COLD_RATIOS = (23.4, 24.0, 24.6)
COLD_LIMIT = 50000                          # past the sequencer's tracking time-out
COLD_HOLD = 2000                            # cycles that lock must hold before the run ends


class MeasurementError(RuntimeError):
    pass


# PARAMETER FILE

def read_parameters(path):
    """Numbers of a parameter file by name, after the model's own reader has accepted it."""
    path = Path(path)
    try:
        model.check_parameters(path)
    except ModelError as error:
        raise MeasurementError(f"parameter file refused: {error}") from None
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = np.array([float(word) for word in words[1:]])
    return values


def ratio_word(ratio):
    """NINT and 24-bit FRAC nearest to a divide ratio."""
    nint = int(np.floor(ratio))
    frac = int(round((ratio - nint) * ONE))
    if frac == ONE:
        nint, frac = nint + 1, 0
    return nint, frac


def band_substitute(parameters, band, ratio, lock_vctrl):
    """The band's curve moved in frequency so that the loop locks at lock_vctrl; its slope is kept.

    No single band reaches both ends of the ratio, so each case keeps the band's Kvco and takes the
    lock point from the case.
    """
    points = parameters["vctrl_points"]
    if not points[0] <= lock_vctrl <= points[-1]:
        raise MeasurementError(f"lock point {lock_vctrl} V lies outside the fitted points")
    table = parameters[f"vco_band_{band:02d}"]
    target = ratio * parameters["reference_hz"][0]
    return table + (target - np.interp(lock_vctrl, points, table))


# SCENARIO

def setup_writes(nint, frac, control, band=None):
    """Register writes during the bias wait, so the sequencer starts with them."""
    writes = [(NINT, nint), (FRAC_HI, frac >> 16), (FRAC_LO, frac & 0xFFFF), (TRIM, TRIM_NOMINAL)]
    if band is not None:
        writes.append((BAND, band))
    writes.append((CTRL, control))
    return [(SETUP_CYCLE + 2 * index, "write", address, data) for index, (address, data) in enumerate(writes)]


def run_checked(label, parameters, text, folder):
    """One model run around the real logic; a stop on an assertion names the case and the state."""
    try:
        result = model.run(parameters, text, folder, logic="rtl", check=False)
    except (ModelError, OSError) as error:
        raise MeasurementError(f"{label}: {error}") from None
    if result.summary["result"] != "complete":
        last = result.trace[-1] if result.trace.size else None
        where = "" if last is None else (f" at cycle {last['cycle']} (state {(last['state'] >> 5) & 15}, "
                                         f"band {last['band']}, gain {last['gain']}, vctrl {last['vctrl']:.3f} V)")
        raise MeasurementError(f"{label}: the model stopped on an assertion{where}. {result.stderr.strip()[:500]}")
    return result


def lock_cycle(trace, label, hold=0):
    """First cycle from which the locked pin stays high to the end of the trace."""
    if trace.size == 0:
        raise MeasurementError(f"{label}: empty trace")
    locked = (trace["flags"] & model.FLAG_LOCKED) != 0
    if not locked[-1]:
        state = (trace["state"][-1] >> 5) & 15 if trace["state"][-1] >= 0 else -1
        raise MeasurementError(f"{label}: not locked at cycle {trace['cycle'][-1]} (state {state})")
    unlocked = np.flatnonzero(~locked)
    first = 0 if unlocked.size == 0 else unlocked[-1] + 1
    if trace["cycle"][-1] - trace["cycle"][first] < hold:
        raise MeasurementError(f"{label}: locked at cycle {trace['cycle'][first]}, under {hold} cycles before the end")
    return int(trace["cycle"][first])


def window(trace, start, count, label):
    """count consecutive records from cycle start, each with its divider edge."""
    index = np.searchsorted(trace["cycle"], start)
    part = trace[index:index + count]
    if part.size < count or np.any(np.diff(part["cycle"]) != 1):
        raise MeasurementError(f"{label}: the trace holds no {count} consecutive cycles from cycle {start}")
    if np.any(np.isnan(part["div_time"])):
        missing = part["cycle"][np.isnan(part["div_time"])][0]
        raise MeasurementError(f"{label}: no divider edge near the reference edge of cycle {missing}")

    # An edge more than half a period from its reference edge shows up in two records.
    repeated = np.flatnonzero(np.diff(part["div_time"]) < 0.5 * np.diff(part["ref_time"]))
    if repeated.size:
        raise MeasurementError(f"{label}: the divider edge of cycle {part['cycle'][repeated[0]]} is recorded twice, "
                               f"the phase error left half a reference period")
    return part


# OUTPUT PHASE

def output_phase(part, ratio, reference_hz):
    """Oscillator phase deviation at each divider edge, in seconds (late is positive).

    The quantizer's own error is taken out: edge k+1 follows edge k by the modulus recorded at k.
    """
    counted = np.concatenate(([0], np.cumsum(part["modulus"][:-1], dtype=np.int64)))
    if np.any(part["modulus"] < 16) or np.any(part["modulus"] > 31):
        raise MeasurementError("a recorded modulus lies outside 16 to 31")
    deviation = part["div_time"] - part["div_time"][0] - counted / (ratio * reference_hz)
    return deviation - deviation.mean()


def lock_in(values, cycles, frequency, reference_hz):
    """Phasor of the tone at frequency in a sequence taken once a reference cycle, and its standard error.

    A least-squares fit of offset, slope, sine and cosine, so the record need not hold whole periods.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 16 or not np.all(np.isfinite(values)):
        raise MeasurementError("lock-in needs a finite sequence of at least 16 samples")
    angle = 2 * np.pi * frequency * np.asarray(cycles, dtype=float) / reference_hz
    ramp = np.linspace(-1, 1, values.size)
    design = np.column_stack([np.ones_like(ramp), ramp, np.sin(angle), np.cos(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < 4:
        raise MeasurementError(f"lock-in at {frequency} Hz: the record is too short to separate the tone")
    residual = values - design @ coefficients
    variance = residual @ residual / (values.size - 4)
    covariance = variance * np.linalg.inv(design.T @ design)
    error = np.sqrt(max(covariance[2, 2], covariance[3, 3]))
    return complex(coefficients[2], coefficients[3]), error


# CLOSED-LOOP FIGURES

def closed_loop_figures(frequencies, magnitudes):
    """-3 dB frequency and peaking (dB) of a closed-loop magnitude sampled on a rising grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if frequencies.shape != magnitudes.shape or frequencies.size < 3:
        raise MeasurementError("need at least three frequencies, each with a magnitude")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    if not np.all(np.isfinite(magnitudes)) or np.any(magnitudes <= 0):
        raise MeasurementError("magnitudes must be positive and finite")
    gain_db = 20 * np.log10(magnitudes)
    logf = np.log10(frequencies)

    # PEAK
    top = int(np.argmax(gain_db))
    if top == gain_db.size - 1:
        raise MeasurementError("the magnitude still rises at the highest frequency")
    peaking = gain_db[top]
    if top > 0:
        a, b, c = np.polyfit(logf[top - 1:top + 2], gain_db[top - 1:top + 2], 2)
        if a < 0:
            vertex = -b / (2 * a)
            if logf[top - 1] < vertex < logf[top + 1]:
                peaking = max(peaking, c - b * b / (4 * a))

    # -3 DB CROSSING ABOVE THE PEAK
    if gain_db[0] < -3:
        raise MeasurementError(f"the loop passes only {gain_db[0]:.1f} dB at {frequencies[0]:.3g} Hz")
    below = np.flatnonzero(gain_db[top:] < -3)
    if below.size == 0:
        raise MeasurementError(f"the magnitude stays above -3 dB up to {frequencies[-1]:.3g} Hz")
    high = top + below[0]
    low = high - 1
    share = (gain_db[low] + 3) / (gain_db[low] - gain_db[high])
    bandwidth = 10 ** (logf[low] + share * (logf[high] - logf[low]))
    return bandwidth, peaking


def transfer_cases():
    return [(ratio, band, vctrl) for ratio in RATIOS for band in BANDS for vctrl in LOCK_POINTS]


def case_label(ratio, band, vctrl):
    return f"N {ratio}, band {band}, lock at {vctrl} V"


def case_folder(ratio, band, vctrl):
    return f"n{ratio}_band{band}_v{vctrl}"


def transfer_scenario(nint, frac, band, substitute, stop, frequency=None, gain=None):
    # Tracking is off, so the commanded word runs from the release and the trim stays at its reset
    # code. The runs then stay short.
    control = ENABLE | BAND_OVERRIDE | (0 if gain is None else GAIN_OVERRIDE)
    actions = setup_writes(nint, frac, control, band)
    if gain is not None:
        actions.append((actions[-1][0] + 2, "write", GAIN, gain))
    modulation = None if frequency is None else (float(frequency), MODULATION_S)
    return model.scenario_text(stop, watch=STATUS, overrides={f"vco_band_{band:02d}": substitute},
                               modulation=modulation, actions=actions)


def transfer_window(frequency, reference_hz):
    """At least WINDOW_CYCLES and four periods of the modulation, rounded up to whole periods."""
    periods = max(4, np.ceil(WINDOW_CYCLES * frequency / reference_hz))
    return int(np.ceil(periods * reference_hz / frequency))


def measure_case(parameters, values, ratio, band, vctrl, folder, jobs=1):
    """Closed-loop transfer of one case, reference phase to oscillator phase, at every grid frequency."""
    label = case_label(ratio, band, vctrl)
    reference_hz = values["reference_hz"][0]
    nint, frac = ratio_word(ratio)
    exact = nint + frac / ONE
    substitute = band_substitute(values, band, exact, vctrl)

    # COLD START WITHOUT MODULATION
    text = transfer_scenario(nint, frac, band, substitute, LOCK_LIMIT)
    start = run_checked(label, parameters, text, folder / "start")
    locked_at = lock_cycle(start.trace, label, hold=LOCK_RECORD)
    last = start.trace[-1]
    gain = int(last["gain"])
    if int(last["band"]) != band:
        raise MeasurementError(f"{label}: the band override did not hold (band {last['band']})")
    settled = window(start.trace, int(start.trace["cycle"][-LOCK_RECORD]), LOCK_RECORD, label)
    settled_vctrl = float(np.mean(settled["vctrl"]))
    if abs(settled_vctrl - vctrl) > 0.02:
        raise MeasurementError(f"{label}: locked at {settled_vctrl:.3f} V instead of {vctrl} V")
    trim = int(last["trim"])
    share = up_share(settled)

    # ONE MODULATED RUN A FREQUENCY
    # The modulation runs from the start and moves the calibration's counts, which picked a
    # neighbouring code in some runs near a code boundary. Every run therefore holds the code that
    # the unmodulated cold start chose.
    def point(frequency):
        count = transfer_window(frequency, reference_hz)
        stop = locked_at + SETTLE_CYCLES + count + 1000
        name = f"{label}, {frequency / 1e6:.2f} MHz"
        run = run_checked(name, parameters, transfer_scenario(nint, frac, band, substitute, stop, frequency, gain),
                          folder / f"f{frequency / 1e6:.2f}")
        begin = lock_cycle(run.trace, name) + SETTLE_CYCLES
        part = window(run.trace, begin, count, name)
        if np.any(part["gain"] != gain) or np.any(part["band"] != band):
            raise MeasurementError(f"{name}: the record left gain code {gain} or band {band}")
        cycles = part["cycle"]
        stimulus, _ = lock_in(part["ref_time"] - cycles / reference_hz, cycles, frequency, reference_hz)
        response, error = lock_in(output_phase(part, exact, reference_hz), cycles, frequency, reference_hz)
        if abs(stimulus) < 0.5 * MODULATION_S:
            raise MeasurementError(f"{name}: the reference carries {abs(stimulus) * 1e12:.1f} ps of modulation")
        if error / abs(stimulus) > TRANSFER_NOISE:
            raise MeasurementError(f"{name}: standard error {error / abs(stimulus):.3f} of the magnitude")
        return response / stimulus, float(run.summary["cpu_s"])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(point, FREQUENCIES_HZ))
    transfer = np.array([value for value, _ in points])
    bandwidth, peaking = closed_loop_figures(FREQUENCIES_HZ, np.abs(transfer))
    cpu = float(start.summary["cpu_s"]) + sum(seconds for _, seconds in points)
    linear = linear_figures(values, substitute, gain, trim, settled_vctrl, exact, share,
                            settled["div_time"] - settled["ref_time"])
    return {"case": label, "gain": gain, "trim": trim, "vctrl": settled_vctrl, "up_share": share,
            "locked_cycle": locked_at, "bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking, "transfer": transfer,
            **linear, "cpu_s": cpu}


# LINEAR LOOP AT THE LOCK POINT

def up_share(part):
    """Share of the cycles on which the reference edge leads, so the up side sets the pump's gain."""
    lead = part["div_time"] - part["ref_time"]
    if lead.size == 0 or not np.all(np.isfinite(lead)):
        raise MeasurementError("no phase errors to place the lock point on the pump's two sides")
    return float(np.mean(lead > 0))


def linear_figures(values, band_table, gain, trim, vctrl, ratio, share, errors=None):
    """Bandwidth and peaking of the exact sampled linear loop at the model's lock point.

    They are read on the bench's own grid with the same routine as the model's transfer, so the gap
    holds only what the model adds to the linear loop. With the settled cycles' phase errors given,
    the pump's gain includes the charge curve's bend at those errors.
    """
    try:
        point = linearloop.lock_point(values, band_table, gain, trim, vctrl, ratio, up_share=share, errors=errors)
        transfer = linearloop.closed_loop(linearloop.sampled_open_loop(point, FREQUENCIES_HZ))
    except linearloop.LinearLoopError as error:
        raise MeasurementError(f"linear loop: {error}") from None
    bandwidth, peaking = closed_loop_figures(FREQUENCIES_HZ, np.abs(transfer))
    return {"linear_bandwidth_mhz": bandwidth / 1e6, "linear_peaking_db": peaking,
            "linear_current_ua": point.current_a * 1e6, "linear_slope_mhz_per_v": point.slope_hz_per_v / 1e6}


def bandwidth_and_peaking(parameters, folder=None, jobs=1):
    """Bandwidth and peaking of every case: both ends of the ratio, the band code and the usable vctrl."""
    values = read_parameters(parameters)
    folder = Path(folder or RUNS / "transfer")
    return [measure_case(parameters, values, ratio, band, vctrl, folder / case_folder(ratio, band, vctrl), jobs)
            for ratio, band, vctrl in transfer_cases()]



# SPURS

def spur_levels(phase_periods, fraction, harmonics=SPUR_HARMONICS):
    """Level at each fractional spur offset of a phase record in output periods, taken once a reference cycle.

    Rows of (harmonic, offset as a share of the reference, level in dBc, dB over the local floor, floor
    under the lobe in dBc). The level is the lobe's whole power, line and floor together, so it never
    reads below what the record can show.
    """
    values = np.asarray(phase_periods, dtype=float)
    if values.ndim != 1 or values.size < 1024 or not np.all(np.isfinite(values)):
        raise MeasurementError("a spur record needs at least 1024 finite samples")
    ramp = np.arange(values.size) - (values.size - 1) / 2
    values = values - ramp * (ramp @ values) / (ramp @ ramp)
    power = spurs.periodogram(values)
    count = 2 * (power.size - 1)
    rows = []
    for harmonic, offset in enumerate(spurs.spur_offsets(fraction, 1.0, harmonics), start=1):
        bin_index = int(round(offset * count))
        if bin_index < spurs.LOBE + 1 or bin_index > power.size - spurs.LOBE - 2:
            continue
        line, floor = spurs.line_power(power, bin_index)
        level = spurs.spur_dbc(np.sqrt(2 * (line + floor)))
        over = 10 * np.log10(line / floor) if line > 0 else -np.inf
        rows.append((harmonic, float(offset), float(level), float(over), float(spurs.spur_dbc(np.sqrt(2 * floor)))))
    if not rows:
        raise MeasurementError("no spur offset falls inside the measurable band of this record")
    return rows


def worst(rows, key):
    """The row with the highest value of key; rows must not be empty."""
    rows = list(rows)
    if not rows:
        raise MeasurementError("nothing to choose a worst from")
    return max(rows, key=key)


def spur_scenario(nint, frac, track, beta=None, record=SPUR_RECORD, band=None, substitute=None):
    control = ENABLE | TRIM_OVERRIDE | (TRACK if track else 0) | (0 if band is None else BAND_OVERRIDE)
    actions = setup_writes(nint, frac, control, band)
    if beta is not None:
        actions.insert(0, (1, "beta", beta))
    overrides = None if band is None else {f"vco_band_{band:02d}": substitute}
    return model.scenario_text(LOCK_LIMIT + record, watch=STATUS, overrides=overrides, actions=actions)


def measure_word(parameters, values, nint, frac, folder, track=True, beta=None, record=SPUR_RECORD, band=None,
                 lock_vctrl=None):
    """Fractional spurs of one word with the pump as fitted and the trim held at its nominal code, where
    the band search lands, or in the given band moved so that the loop locks at lock_vctrl."""
    if (band is None) != (lock_vctrl is None):
        raise MeasurementError("a moved band needs its lock point, and a lock point its band")
    label = f"NINT {nint}, FRAC 0x{frac:06X}" + ("" if beta is None else f", beta {beta}") + \
        f", tracking {'on' if track else 'off'}" + ("" if band is None else f", band {band} moved to {lock_vctrl} V")
    reference_hz = values["reference_hz"][0]
    ratio = nint + frac / ONE
    substitute = None if band is None else band_substitute(values, band, ratio, lock_vctrl)
    result = run_checked(label, parameters, spur_scenario(nint, frac, track, beta, record, band, substitute), folder)
    trace = result.trace
    begin = lock_cycle(trace, label) + SPUR_SETTLE
    if begin + record > trace["cycle"][-1] + 1:
        raise MeasurementError(f"{label}: locked only at cycle {begin - SPUR_SETTLE}, too late for the record")
    part = window(trace, begin, record, label)
    vctrl = float(np.mean(part["vctrl"]))
    if band is not None:
        if np.any(part["band"] != band):
            raise MeasurementError(f"{label}: the band override did not hold (band {part['band'][-1]})")
        if abs(vctrl - lock_vctrl) > LOCK_TOLERANCE_V:
            raise MeasurementError(f"{label}: locked at {vctrl:.3f} V instead of {lock_vctrl} V")
    phase = output_phase(part, ratio, reference_hz) * ratio * reference_hz
    rows = spur_levels(phase, frac / ONE)
    harmonic, offset, level, over, _ = worst(rows, key=lambda row: row[2])

    # The trace of a long record is large, and only its figures are kept.
    (Path(folder) / "trace.bin").unlink(missing_ok=True)
    return {"case": label, "nint": nint, "frac": frac, "harmonic": harmonic, "offset_hz": offset * reference_hz,
            "spur_dbc": level, "over_floor_db": over, "floor_dbc": max(row[4] for row in rows),
            "band": int(part["band"][-1]), "gain": int(part["gain"][-1]), "trim": int(part["trim"][-1]), "rows": rows,
            "vctrl": vctrl, "lock_vctrl": lock_vctrl, "cpu_s": float(result.summary["cpu_s"])}


def spur_dbc(parameters, folder=None, jobs=1, words=SPUR_WORDS, ends=LOCK_POINTS):
    """Worst fractional spur, tracking on, pump untrimmed, over the word sweep where the band search
    lands and over the sweep's worst word locked at each end of the usable vctrl, in the band where it
    landed moved as the bandwidth cases move theirs. Returns (worst, every case)."""
    values = read_parameters(parameters)
    folder = Path(folder or RUNS / "spurs")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda word: measure_word(parameters, values, *word,
                                                          folder / f"{word[0]}_{word[1]:06x}"), words))
        landed = worst(results, key=lambda result: result["spur_dbc"])

        # After lock the temperature moves vctrl over the whole usable range.
        nint, frac, band = landed["nint"], landed["frac"], landed["band"]
        results += list(pool.map(lambda vctrl: measure_word(parameters, values, nint, frac,
                                                            folder / f"{nint}_{frac:06x}_v{vctrl}", band=band,
                                                            lock_vctrl=vctrl), ends))
    for result in results:
        if result["floor_dbc"] > SPUR_LIMIT_DBC - FLOOR_MARGIN_DB:
            raise MeasurementError(f"{result['case']}: the floor under a spur offset reaches "
                                   f"{result['floor_dbc']:.1f} dBc, too close to {SPUR_LIMIT_DBC} dBc to read a spur")
    return worst(results, key=lambda result: result["spur_dbc"]), results


def word_cases(parameters, frac, nint=24, folder=None, jobs=1):
    """One word at the fitted mismatch with tracking on, then at beta 1.5 with tracking on and off."""
    values = read_parameters(parameters)
    folder = Path(folder or RUNS / "word")
    settings = [(True, None), (True, WIDE_BETA), (False, WIDE_BETA)]

    def one(setting):
        track, beta = setting
        name = f"{nint}_{frac:06x}_{'track' if track else 'fixed'}" + ("" if beta is None else f"_beta{beta}")
        return measure_word(parameters, values, nint, frac, folder / name, track, beta, LONG_RECORD)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, settings))


# COLD START

def cold_start_us(parameters, folder=None, jobs=1, ratios=COLD_RATIOS):
    """Reset release to the locked pin with band search and calibration, at the default settings."""
    values = read_parameters(parameters)
    reference_hz = values["reference_hz"][0]
    folder = Path(folder or RUNS / "cold")
    reset = 2

    def one(ratio):
        nint, frac = ratio_word(ratio)
        label = f"cold start at N {ratio}"
        text = model.scenario_text(COLD_LIMIT, reset=reset, watch=STATUS,
                                   actions=setup_writes(nint, frac, ENABLE | TRACK))
        result = run_checked(label, parameters, text, folder / f"n{ratio}")
        locked_at = lock_cycle(result.trace, label, hold=COLD_HOLD)
        return {"case": label, "cold_start_us": (locked_at - reset) / reference_hz * 1e6,
                "band": int(result.trace["band"][-1]), "cpu_s": float(result.summary["cpu_s"])}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, ratios))
    return worst(results, key=lambda result: result["cold_start_us"]), results


# COMMAND LINE

def transfer_lines(cases):
    lines = []
    for case in cases:
        gap = 100 * (case["bandwidth_mhz"] / case["linear_bandwidth_mhz"] - 1)
        lines += [f"# {case['case']}, gain code {case['gain']}, trim {case['trim']}, locked at {case['vctrl']:.3f} V, "
                  f"reference first on {100 * case['up_share']:.0f} % of the cycles, linear loop at "
                  f"{case['linear_current_ua']:.1f} uA and {case['linear_slope_mhz_per_v']:.2f} MHz/V",
                  f"bandwidth_mhz = {case['bandwidth_mhz']:.3f}", f"peaking_db = {case['peaking_db']:.2f}",
                  f"linear_bandwidth_mhz = {case['linear_bandwidth_mhz']:.3f}",
                  f"linear_peaking_db = {case['linear_peaking_db']:.2f}", f"bandwidth_gap_pct = {gap:.1f}",
                  f"peaking_gap_db = {case['peaking_db'] - case['linear_peaking_db']:.2f}"]
    return lines


def spur_line(result):
    first = result["rows"][0]
    return (f"# {result['case']}: band {result['band']}, gain {result['gain']}, locked at {result['vctrl']:.3f} V, "
            f"highest lobe at harmonic "
            f"{result['harmonic']} ({result['offset_hz'] / 1e3:.2f} kHz) {result['spur_dbc']:.1f} dBc, "
            f"{result['over_floor_db']:.1f} dB over the local floor, harmonic {first[0]} {first[2]:.1f} dBc and "
            f"{first[3]:.1f} dB over the floor")


def figure_lines(parameters, folder, jobs=1, figures=("bandwidth", "spurs", "cold-start")):
    """Every case of the chosen figures as name = value lines, each under a comment line naming its case,
    and the model's CPU time for each figure."""
    folder = Path(folder)
    lines, cpu = [], {}
    if "bandwidth" in figures:
        cases = bandwidth_and_peaking(parameters, folder / "transfer", jobs)
        lines += transfer_lines(cases)
        cpu["transfer"] = sum(case["cpu_s"] for case in cases)
    if "spurs" in figures:
        worst_word, results = spur_dbc(parameters, folder / "spurs", jobs)
        lines += [spur_line(result) for result in results]
        landed = worst((result for result in results if result["lock_vctrl"] is None),
                       key=lambda result: result["spur_dbc"])
        lines += [f"# worst: {worst_word['case']}", f"spur_dbc = {worst_word['spur_dbc']:.1f}",
                  f"spur_nint = {worst_word['nint']}", f"spur_frac = {worst_word['frac']}",
                  f"spur_harmonic = {worst_word['harmonic']}", f"spur_vctrl_v = {worst_word['vctrl']:.3f}",
                  f"spur_landed_dbc = {landed['spur_dbc']:.1f}"]
        cpu["spurs"] = sum(result["cpu_s"] for result in results)
    if "cold-start" in figures:
        worst_start, results = cold_start_us(parameters, folder / "cold", jobs)
        lines += [f"# {result['case']}: {result['cold_start_us']:.2f} us, band {result['band']}" for result in results]
        lines.append(f"cold_start_us = {worst_start['cold_start_us']:.2f}")
        cpu["cold_start"] = sum(result["cpu_s"] for result in results)
    return lines, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guarsyn.modelbench")
    parser.add_argument("figure", choices=["bandwidth", "spurs", "cold-start", "all"])
    parser.add_argument("--parameters", default=str(model.TYPICAL_CASE))
    parser.add_argument("--frac", type=lambda text: int(text, 0), help="one word: fitted pump, then beta 1.5")
    parser.add_argument("--nint", type=int, default=24)
    parser.add_argument("--folder", default=str(RUNS))
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    if arguments.frac is not None and not 0 < arguments.frac < ONE:
        parser.error("--frac must be a nonzero 24-bit word")
    folder = Path(arguments.folder)
    try:
        if arguments.figure == "spurs" and arguments.frac is not None:
            for result in word_cases(arguments.parameters, arguments.frac, arguments.nint, folder / "word",
                                     arguments.jobs):
                print(spur_line(result))
                print(f"spur_dbc = {result['spur_dbc']:.1f}")
        else:
            chosen = ("bandwidth", "spurs", "cold-start") if arguments.figure == "all" else (arguments.figure,)
            lines, _ = figure_lines(arguments.parameters, folder, arguments.jobs, chosen)
            print("\n".join(lines))
    except MeasurementError as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
