import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

from guarsyn import benchkit, budget, modelbench, operating
from guarsyn.quantizer import Quantizer
from guarsyn.benchkit import (DRIVERS, FRAC, NINT, REFERENCE, ROOT, TRIM_CODE, VCTRL_POINTS, BenchError, Corner,
                              codes, crossings, figures, pick_band, read_table)

GAIN_CODES = 16
TRIM_CODES = 32
BANDS = 32
TRIM_RATIO_GAIN = 7
PARAMETER_FILE = "model_parameters.txt"
WORKERS = 2                               # ngspice and model runs at once
END_BANDS = (31, 0)                       # nine points, every cell on from the start and then all released
TAP_SLICES = ((1, 15), (16, 30))          # every other band at its taps, in two runs

STEP_MAX = 5e-12                          # the ten-cycle run's maximum step, which sets the trapezoidal phase error
OSCILLATOR_START = 24e-9                  # first window opens here, once the kick has settled
BAND_SETTLE = 4e-9
BAND_RELEASE = 5e-9                       # more for each doubling of bank units turned off
BAND_WINDOW = 6e-9
SWING_MIN = 0.5
DELAY_POINT = len(VCTRL_POINTS) // 2      # the loaded oscillator whose divider delay and tank common mode are kept
TAP_POINTS = (0, DELAY_POINT, len(VCTRL_POINTS) - 1)  # both ends and the middle of the usable vctrl
SHAPE_SCALE = 2.4e9                       # frequencies are fitted as (SHAPE_SCALE / f)^2
DELAY_FILE = "fit_divider_delay.txt"
DIVIDER_LOW = 2.5e9
DIVIDER_HIGH = 3.5e9
DIVIDER_STEPS = 2
DIVIDER_PEAK = 0.4                        # per side, as in the divider bench
DIVIDER_MODULI = (16, 31)
BIAS_CORE = "@m.x.xbias.xm1.msky130_fd_pr__nfet_01v8[id]"  # the bias's core branch inside a loaded oscillator
BIAS_NETS = {"ib_cp", "ib_vco", "ib_cml", "ib_amp", "vset_lo", "vset_mid", "vset_hi"}
REST_RAMP = 2e-9
REST_TIME = 10e-9                         # the dividers settle at rest within a few nanoseconds of the ramp
VCO_INPUT = "sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48"
TANK_KICK = 0.2                           # each side of the tank is held this far from mid-rail, as a kick
DIVIDER_INPUT = "sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16"
ARBITER_SPAN = 20e-12
ARBITER_STEPS = 7
DECISION_MAX = 1.5e-9                     # the deck reads early as settled from here on
FILTER_HZ = 1e6
PRESET_TEST_A = 1e-6
CHARGE_RELEASE = 5e-9                     # the pump charge run lets the filter go here
CHARGE_FIRST = 10e-9                      # and its first reference edge comes here
CHARGE_STEP_MAX = 10e-12                  # 20 ps missed the pulse runs' down current by 0.65 % at ff
CHARGE_TAPS = {"lo": (0, 1), "mid": (1, 0), "hi": (1, 1)}  # preset codes (preset1, preset0) of the charge runs' start
# Phase errors of the charge runs in the order they run. Each magnitude is followed by its opposite,
# so the filter stays near its tap.
CHARGE_ERRORS = (0.0, 50e-12, -50e-12, 100e-12, -100e-12, 150e-12, -150e-12, 200e-12, -200e-12, 350e-12, -350e-12,
                 600e-12, -600e-12, 900e-12, -900e-12, 1.2e-9, -1.2e-9, 1.5e-9, -1.5e-9)
CHARGE_POINTS = len(CHARGE_ERRORS)
MEMORY_NAME = "fit_pump_memory"
MEMORY_WORD = 0x004000                    # the stretch's word: first line at 97.7 kHz, inside the loop's bandwidth
MEMORY_BREAKPOINT = 0                     # quantizer breakpoint code of an untrimmed pump with beta near 1
MEMORY_START = 1024                       # quantizer cycles from reset before the stretch
MEMORY_SOLVE = 1 << 14                    # cycles whose mean charge sets the lock offset
MEMORY_LEAD = 4                           # stretch cycles run after the quiet start and not judged
MEMORY_CYCLES = 48                        # judged cycles of the stretch
MEMORY_OFFSET_MAX = 500e-12               # the lock offset is sought within this of zero phase error
LINE_POINTS_MIN = 3                       # points beyond the reset overlap on each side of the curve
LINE_SLOPE_MIN = 1e-6                     # a side whose line rises less than this is taken as dead (A)
LINE_GAP_FROM_S = 300e-12                 # the step's lines take the points beyond this, 350 ps to 1.5 ns a side
BEND_SPAN_S = 200e-12                     # the bend is read on the points within this of zero phase error
MEMORY_RATIO_MAX = 0.5
MEMORY_ROUNDS = 10                        # rebuilds of the charge table at most
MEMORY_RATIO_SETTLED = 1e-5
PUMP_SWEEP = np.round(np.arange(0.05, 1.6501, 0.1), 2)  # the pump node's DC sweep, under the lowest corner's vdd
OUTER = (PUMP_SWEEP < VCTRL_POINTS[0] - 1e-6) | (PUMP_SWEEP > VCTRL_POINTS[-1] + 1e-6)
OUTER_POINTS = PUMP_SWEEP[OUTER]


def parameter_counts():
    counts = {"vdd": 1, "temperature": 1, "reference_hz": 1, "vctrl_points": len(VCTRL_POINTS)}
    counts.update({f"vco_band_{band:02d}": len(VCTRL_POINTS) for band in range(BANDS)})
    counts.update({f"pump_up_gain_{gain}": len(VCTRL_POINTS) for gain in range(GAIN_CODES)})
    counts.update({f"pump_down_gain_{gain}": len(VCTRL_POINTS) for gain in range(GAIN_CODES)})
    counts["pump_outer_v"] = len(OUTER_POINTS)
    counts.update({f"pump_{side}_outer_gain_{gain}": len(OUTER_POINTS) for side in ("up", "down")
                   for gain in range(GAIN_CODES)})
    counts.update({"pump_trim_ratio": TRIM_CODES, "pump_leak_a": 1, "pfd_reset_delay_s": 1, "pfd_arbiter_offset_s": 1,
                   "pfd_arbiter_delay_s": 1})
    counts.update({"pump_charge_error_s": CHARGE_POINTS, "pump_charge_v": len(CHARGE_TAPS),
                   "pump_charge_c": CHARGE_POINTS * len(CHARGE_TAPS), "pump_charge_gain": 1, "pump_charge_trim": 1,
                   "pump_memory_ratio": 1})
    counts.update({name: 1 for name in ("filter_r1_ohm", "filter_c1_f", "filter_c2_f", "filter_r3_ohm", "filter_c3_f",
                                         "preset_resistance_ohm", "vset_lo_v", "vset_mid_v", "vset_hi_v",
                                         "divider_delay_s", "divider_top_hz")})
    return counts


# PARAMETER FILE

def write_parameters(path, parameters, comment=None):
    counts = parameter_counts()
    unknown = sorted(set(parameters) - set(counts))
    if unknown:
        raise BenchError(f"unknown model parameter {unknown[0]}")
    lines = [f"# {comment}"] if comment else []
    for name, count in counts.items():
        if name not in parameters:
            raise BenchError(f"model parameter {name} was not measured")
        values = np.atleast_1d(np.asarray(parameters[name], dtype=float))
        if values.size != count:
            raise BenchError(f"model parameter {name} has {values.size} numbers, expected {count}")
        if not np.all(np.isfinite(values)):
            raise BenchError(f"model parameter {name} is not finite")
        lines.append(" ".join([name] + [f"{value:.10g}" for value in values]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    counts = parameter_counts()
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        name, numbers = fields[0], fields[1:]
        where = f"{path.name} line {number}"
        if name not in counts:
            raise BenchError(f"{where}: unknown name {name}")
        if name in parameters:
            raise BenchError(f"{where}: {name} repeated")
        if len(numbers) != counts[name]:
            raise BenchError(f"{where}: {name} has {len(numbers)} numbers, expected {counts[name]}")
        try:
            values = [float(value) for value in numbers]
        except ValueError:
            raise BenchError(f"{where}: {name} has a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{where}: {name} has a value that is not finite")
        parameters[name] = values[0] if counts[name] == 1 else np.array(values)
    missing = [name for name in counts if name not in parameters]
    if missing:
        raise BenchError(f"{path.name}: no line for {missing[0]}")
    return parameters


def band_frequency(parameters, band, vctrl):
    """Fitted frequency of a band at any control voltage; the end segments are extended outside the table."""
    volts = np.asarray(parameters["vctrl_points"], dtype=float)
    table = np.asarray(parameters[f"vco_band_{band:02d}"], dtype=float)
    if vctrl <= volts[0]:
        segment = 0
    elif vctrl >= volts[-1]:
        segment = len(volts) - 2
    else:
        segment = int(np.searchsorted(volts, vctrl, side="right")) - 1
    share = (vctrl - volts[segment]) / (volts[segment + 1] - volts[segment])
    return float(table[segment] + share * (table[segment + 1] - table[segment]))


# LOG READING

def require(values, names, run):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{run}: no figure {missing[0]} in the log")
    return [values[name] for name in names]


# CORNER OUTSIDE SIGNOFF

def fit_corner(name, folder=None):
    """The corner as Corner.standalone builds it, in build/fit/CORNER unless a folder is given."""
    return Corner.standalone(name, folder or ROOT / "build/fit" / name)


def level(corner, bit):
    return corner.vdd if bit else 0


def pump_sources(corner, trim, gain):
    return "\n".join(f"V{pin} {pin} 0 {level(corner, bit)}"
                     for pin, bit in codes("trim_up", trim, 5) + codes("gain", gain, benchkit.GAIN_BITS))


def pump_pins():
    return benchkit.PUMP_CODES


def alter_code(corner, prefix, value, bits):
    return "\n".join(f"alter v{pin} dc = {level(corner, bit)}" for pin, bit in codes(prefix, value, bits))


RECEIVER = "sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16"


def varactor_load(corner, name, vctrl):
    """The oscillator block with its tail off and its tank held at mid-rail: the varactors' load on vctrl."""
    return "\n".join([
        f"Vtank_{name} tank_{name} 0 {corner.vdd / 2}",
        f"Xvaractor_{name} vdd 0 {vctrl} 0 0 0 0 0 tank_{name} tank_{name} vdd vco",
    ])


# BIAS AND PUMP AT DC

def pump_deck(corner):
    if PUMP_SWEEP[-1] > corner.vdd - 0.05:
        raise BenchError(f"fit_pump: the pump node's sweep to {PUMP_SWEEP[-1]} V passes vdd {corner.vdd} V less 50 mV")
    return benchkit.bench_deck(corner, "pump_currents", trim=TRIM_CODE, gain=benchkit.GAIN_CODE,
                               trim_gain=TRIM_RATIO_GAIN % GAIN_CODES)


# BIAS AS THE FILTER'S NEIGHBOUR

# The bias block with receivers on its oscillator and divider outputs, as in the bias bench.
BIAS_WITH_RECEIVERS = f"""Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias
XMrx_vco ib_vco ib_vco vdd vdd {RECEIVER} m=5
XMrx_cml ib_cml ib_cml vdd vdd {RECEIVER} m=2"""


# PUMP INTO THE FILTER, DRIVEN BY THE PHASE DETECTOR

def charge_errors_text(errors, period=1 / REFERENCE):
    """The pump charge bench's include of phase errors (benches/pump_charge_errors.spice), one a cycle."""
    errors = [float(error) for error in errors]
    if not errors:
        raise BenchError("pump charge run: no phase errors")
    wrong = [error for error in errors if not abs(error) < period / 4]
    if wrong:
        raise BenchError(f"pump charge run: phase error {wrong[0]:.4g} s is not inside a quarter of the "
                         f"reference period")
    lines = ["* Phase errors of one pump charge run, written by guarsyn/fit.py", f".param cycles={len(errors)}"]
    lines += [f".param error_{cycle}={error:.6g}" for cycle, error in enumerate(errors, start=1)]
    lines.append(".csparam cycles={cycles}")
    lines += [f".csparam error_{cycle}={{error_{cycle}}}" for cycle in range(1, len(errors) + 1)]
    return "\n".join(lines) + "\n"


def pump_charge_deck(corner, tap, errors=CHARGE_ERRORS, gain=None, name=None, hold=False):
    """The bias, phase detector, pump and loop filter, one phase error a reference cycle, the filter
    released from a preset tap, at the nominal gain code unless another is given. The errors go to a
    file in the corner's folder named after the run; hold puts 1 uF on the filter's input, so that
    the pump node stays at the tap."""
    preset1, preset0 = CHARGE_TAPS[tap]
    path = Path(corner.folder) / f"{name or f'fit_pump_charge_{tap}'}_errors.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(charge_errors_text(errors))
    return benchkit.bench_deck(corner, "pump_charge", run_files={"pump_charge_errors.spice": path}, trim=TRIM_CODE,
                               gain=benchkit.GAIN_CODE if gain is None else gain,
                               preset1=preset1, preset0=preset0, period=f"{1 / REFERENCE:.6g}",
                               t_release=f"{CHARGE_RELEASE:.4g}", t_first=f"{CHARGE_FIRST:.4g}",
                               t_max=f"{CHARGE_STEP_MAX:.4g}", c_hold="1u" if hold else "0")


def cycle_figures(log, run, errors):
    """Phase error, net charge and mean pump node of each cycle of a pump charge run, in run order."""
    values = figures(log)
    (count,) = require(values, ["cycles"], run)
    if count != len(errors):
        raise BenchError(f"{run}: {count:.0f} cycles in the log, expected {len(errors)}")
    cycles = range(1, len(errors) + 1)
    printed = np.array(require(values, [f"cycle_{cycle}_error_s" for cycle in cycles], run))
    charges = np.array(require(values, [f"cycle_{cycle}_charge_c" for cycle in cycles], run))
    volts = np.array(require(values, [f"cycle_{cycle}_out_v" for cycle in cycles], run))
    wrong = np.flatnonzero(np.abs(printed - np.asarray(errors)) > 1e-15)
    if wrong.size:
        raise BenchError(f"{run}: cycle {wrong[0] + 1} ran at {printed[wrong[0]]:.4g} s, not the phase error given")
    return printed, charges, volts


def charge_figures(log, run, errors=CHARGE_ERRORS, ratio=0.0):
    """Net charge per cycle against the phase error, sorted by the error, and the filter's mean voltage.
    With a memory ratio given, each charge is first rebuilt from the run's order (rebuild_charges)."""
    printed, charges, volts = cycle_figures(log, run, errors)
    if len(set(errors)) != len(errors):
        raise BenchError(f"{run}: a phase error repeats")
    if ratio:
        charges = rebuild_charges(charges, ratio)
    order = np.argsort(printed)
    return {"error": printed[order], "charge": charges[order], "out_v": float(np.mean(volts))}


def rebuild_charges(charges, ratio):
    """The table's charges from a run's charges in run order, under the model pump's memory law
    Q[k] = T[k] - m (T[k] + Q[k-1]), so T[k] = (Q[k] + m Q[k-1]) / (1 - m). The table then holds what
    the pump gives after a cycle of the opposite charge and equal size, as the model reads it."""
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < 2 or not np.all(np.isfinite(charges)):
        raise BenchError("charge table rebuild: the run's charges are missing or not finite")
    if not abs(ratio) < MEMORY_RATIO_MAX:
        raise BenchError(f"charge table rebuild: memory ratio {ratio:.4g} is not within {MEMORY_RATIO_MAX} of zero")

    # The deck's uncounted first edge also runs at zero phase error, so the first cycle stands in for it.
    before = np.concatenate((charges[:1], charges[:-1]))
    return (charges + ratio * before) / (1 - ratio)


def two_lines(errors, charges, overlap):
    """Straight lines through the charge curve beyond the reset overlap on each side, as (slope,
    intercept) for the up and down sides, and the largest departure of those points from their line."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise BenchError("phase errors and charges do not match")
    lines, residual = {}, 0.0
    for side, chosen in (("up", errors > overlap), ("down", errors < -overlap)):
        if np.count_nonzero(chosen) < LINE_POINTS_MIN:
            raise BenchError(f"fewer than {LINE_POINTS_MIN} phase errors beyond the {overlap * 1e12:.0f} ps "
                             f"reset overlap on the {side} side")
        slope, intercept = np.polyfit(errors[chosen], charges[chosen], 1)
        if not slope > LINE_SLOPE_MIN:
            raise BenchError(f"the {side} side's charge does not grow with the phase error "
                             f"({slope * 1e6:.3g} uA)")
        lines[side] = (float(slope), float(intercept))
        residual = max(residual, float(np.max(np.abs(charges[chosen] - (slope * errors[chosen] + intercept)))))
    return lines, residual


def line_gap(errors, charges):
    """Step between the curve's two outer lines at zero phase error (up line less down line), with the
    lines fitted where the curve no longer bends, beyond LINE_GAP_FROM_S on each side. A step is a
    sign term of the charge, which the quantizer does not cancel."""
    lines, _ = two_lines(errors, charges, LINE_GAP_FROM_S)
    return lines["up"][1] - lines["down"][1]


def bend(errors, charges):
    """Largest departure, with its sign, of the curve's points within BEND_SPAN_S of zero phase error
    from the outer lines of line_gap: the up line for late divider edges, the down line for early
    ones, and the nearer of the two at zero, where the curve crosses the step."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    lines, _ = two_lines(errors, charges, LINE_GAP_FROM_S)
    inside = np.abs(errors) <= BEND_SPAN_S + 1e-15
    if not np.any(inside):
        raise BenchError(f"no phase error within {BEND_SPAN_S * 1e12:.0f} ps of zero to read the bend on")
    up = lines["up"][0] * errors + lines["up"][1]
    down = lines["down"][0] * errors + lines["down"][1]
    nearer = np.where(np.abs(charges - up) < np.abs(charges - down), up, down)
    reference = np.where(errors > 0, up, np.where(errors < 0, down, nearer))
    departure = (charges - reference)[inside]
    return float(departure[np.argmax(np.abs(departure))])


def charge_table(curves):
    """Table parameters from each tap's curve: the phase errors, the taps' filter voltages and the
    charges, tap by tap."""
    runs = [curves[tap] for tap in CHARGE_TAPS]
    volts = [run["out_v"] for run in runs]
    if np.any(np.diff(volts) <= 0):
        raise BenchError("fit_pump_charge: the charge runs' filter voltages do not rise from tap to tap")
    points = runs[0]["error"]
    if any(not np.array_equal(run["error"], points) for run in runs):
        raise BenchError("fit_pump_charge: the taps ran different phase errors")
    return {"pump_charge_error_s": points, "pump_charge_v": np.array(volts),
            "pump_charge_c": np.concatenate([run["charge"] for run in runs]),
            "pump_charge_gain": np.array([float(benchkit.GAIN_CODE)]), "pump_charge_trim": np.array([float(TRIM_CODE)])}


def table_charge(parameters, error, vctrl):
    """Charge of the table at a phase error and control voltage, linear between the points and the
    taps and held beyond the end tap; the phase error must lie inside the table."""
    points = np.asarray(parameters["pump_charge_error_s"], dtype=float)
    volts = np.asarray(parameters["pump_charge_v"], dtype=float)
    if not points[0] <= error <= points[-1]:
        raise BenchError(f"phase error {error:.4g} s lies outside the charge table")
    table = np.asarray(parameters["pump_charge_c"], dtype=float).reshape(len(volts), len(points))
    at_taps = [float(np.interp(error, points, row)) for row in table]
    return float(np.interp(vctrl, volts, at_taps))


def scale_to_charge(pump, curves, overlap):
    """Pump tables scaled on each side by the ratio of the slope of its line through the charge curve
    to its current at DC, both at the nominal gain code, and the table of the curves; curves holds each
    charge run's figures by its preset tap. The ratio is taken at each run's mean filter voltage,
    interpolated over the control voltage and held beyond the end taps. Every code shares the
    switches and their source nodes, whose charge makes the ratio, so one ratio a side serves every
    code (measured at the nominal code only)."""
    table = charge_table(curves)
    runs = [curves[tap] for tap in CHARGE_TAPS]
    volts = table["pump_charge_v"]
    scaled, side = {**pump, **table}, {}
    slopes = {}
    for tap, run in zip(CHARGE_TAPS, runs):
        try:
            lines, residual = two_lines(run["error"], run["charge"], overlap)
        except BenchError as error:
            raise BenchError(f"fit_pump_charge_{tap}: {error}") from None
        slopes[tap] = {name: lines[name][0] for name in lines}
        side[f"pump_curve_up_{tap}_ua"] = lines["up"][0] * 1e6
        side[f"pump_curve_down_{tap}_ua"] = lines["down"][0] * 1e6
        side[f"pump_curve_beta_{tap}"] = lines["up"][0] / lines["down"][0]
        side[f"pump_curve_residual_fc_{tap}"] = residual * 1e15
        side[f"pump_line_gap_fc_{tap}"] = line_gap(run["error"], run["charge"]) * 1e15
        side[f"pump_bend_fc_{tap}"] = bend(run["error"], run["charge"]) * 1e15
        side[f"pump_curve_{tap}_v"] = run["out_v"]
    side["pump_curve_residual_fc"] = max(side[f"pump_curve_residual_fc_{tap}"] for tap in CHARGE_TAPS)
    side["pump_line_gap_fc"] = max((side[f"pump_line_gap_fc_{tap}"] for tap in CHARGE_TAPS), key=abs)
    side["pump_bend_fc"] = max((side[f"pump_bend_fc_{tap}"] for tap in CHARGE_TAPS), key=abs)
    for name in ("up", "down"):
        dc_table = pump[f"pump_{name}_gain_{benchkit.GAIN_CODE}"]
        ratios = [slopes[tap][name] / float(np.interp(run["out_v"], VCTRL_POINTS, dc_table))
                  for tap, run in zip(CHARGE_TAPS, runs)]
        if not all(0.5 < ratio < 1.5 for ratio in ratios):
            raise BenchError(f"fit_pump_charge: {name} current into the filter is {min(ratios):.3f} to "
                             f"{max(ratios):.3f} times its DC current")
        ratio = np.interp(VCTRL_POINTS, volts, ratios)
        for gain in range(2 ** benchkit.GAIN_BITS):
            scaled[f"pump_{name}_gain_{gain}"] = pump[f"pump_{name}_gain_{gain}"] * ratio
        for tap, value in zip(CHARGE_TAPS, ratios):
            side[f"pump_curve_{name}_{tap}_ratio"] = value
    return scaled, side


# FILTER AND PRESET

# PUMP MEMORY
# The charge table runs each phase error after one of the opposite sign. In lock the pump sees the
# quantizer's own sequence, so a stretch of it runs at the middle tap, and each cycle's charge is set
# against the table's at its phase error and pump node. The departure is what the pump keeps of the
# cycles before, together with whatever the deck's single-capacitance correction for the pump's
# output misses (the same run with the pump node held tells the two apart, doc/pump-charge.md).

def quantizer_sequence(count, word=MEMORY_WORD, breakpoint=MEMORY_BREAKPOINT):
    """The bit-true quantizer's accumulated error t, in output periods, for count cycles from reset."""
    _, accumulated, _ = Quantizer(word, breakpoint).run(count)
    return accumulated


def lock_offset(curve, t, period):
    """Phase offset at which the curve's mean charge over the phase errors offset + t period is zero,
    by bisection; the curve is the sorted charge run of one tap."""
    def mean_charge(offset):
        return float(np.mean(np.interp(offset + t * period, curve["error"], curve["charge"])))
    low, high = -MEMORY_OFFSET_MAX, MEMORY_OFFSET_MAX
    if not mean_charge(low) < 0 < mean_charge(high):
        raise BenchError(f"pump memory: the mean charge does not change sign within "
                         f"{MEMORY_OFFSET_MAX * 1e12:.0f} ps of zero phase error")
    return benchkit.bisect_rising(mean_charge, low, high)


def memory_errors(curve, word=MEMORY_WORD):
    """Phase errors of the memory stretch: the lead-in and the judged cycles of the quantizer's sequence
    at the word, from the lock offset that the tap's curve gives over a long record."""
    period = 1 / ((NINT + word / (1 << 24)) * REFERENCE)
    t = quantizer_sequence(MEMORY_START + MEMORY_SOLVE, word)
    offset = lock_offset(curve, t[MEMORY_START:], period)
    stretch = t[MEMORY_START:MEMORY_START + MEMORY_LEAD + MEMORY_CYCLES]
    return tuple(float(value) for value in np.round((offset + stretch * period) * 1e15) * 1e-15)


def memory_stretch(corner, middle_log):
    """The memory stretch at the middle tap, from the curve of that tap's charge run; returns its log."""
    errors = memory_errors(charge_figures(middle_log, "fit_pump_charge_mid"))
    return corner.simulate(MEMORY_NAME, pump_charge_deck(corner, "mid", errors=errors, name=MEMORY_NAME))


def memory_run(corner, middle_job):
    """The memory stretch once the middle tap's charge run, a job of the same pool, has ended."""
    return memory_stretch(corner, middle_job.result())


def memory_ratio(table_charges, charges):
    """The one-cycle memory m of Q[k] = T[k] - m (T[k] + Q[k-1]), by least squares over the judged
    cycles, with T the table's charge and Q the run's, and the rms of what it leaves."""
    table_charges, charges = np.asarray(table_charges, dtype=float), np.asarray(charges, dtype=float)
    load = -(table_charges[MEMORY_LEAD:] + charges[MEMORY_LEAD - 1:-1])
    departure = charges[MEMORY_LEAD:] - table_charges[MEMORY_LEAD:]
    if not np.dot(load, load) > 0:
        raise BenchError("pump memory: the stretch carries no charge to fit the memory to")
    ratio = float(np.dot(load, departure) / np.dot(load, load))
    return ratio, float(np.sqrt(np.mean((departure - ratio * load) ** 2)))


def memory_figures(log, table, errors, run=MEMORY_NAME):
    """Each cycle's departure from the table, their rms over the judged cycles (pump_memory_fc), the
    mean departure of up and down cycles after one of the same and of the opposite sign, and the
    one-cycle memory fitted to them with what it leaves (pump_memory_ratio, pump_memory_residual_fc)."""
    printed, charges, volts = cycle_figures(log, run, errors)
    expected = np.array([table_charge(table, error, volt) for error, volt in zip(printed, volts)])
    departure = charges - expected
    judged = slice(MEMORY_LEAD, None)
    ratio, residual = memory_ratio(expected, charges)
    side = {"pump_memory_fc": float(np.sqrt(np.mean(departure[judged] ** 2))) * 1e15,
            "pump_memory_mean_fc": float(np.mean(departure[judged])) * 1e15,
            "pump_memory_ratio": ratio, "pump_memory_residual_fc": residual * 1e15}
    now, before = printed[MEMORY_LEAD:], printed[MEMORY_LEAD - 1:-1]
    for name, chosen in (("up_after_up", (now > 0) & (before > 0)), ("up_after_down", (now > 0) & (before < 0)),
                         ("down_after_down", (now < 0) & (before < 0)), ("down_after_up", (now < 0) & (before > 0))):
        if not np.any(chosen):
            raise BenchError(f"{run}: no judged cycle is {name.replace('_', ' ')}")
        side[f"pump_memory_{name}_fc"] = float(np.mean(departure[judged][chosen])) * 1e15
    lines = [f"{run} cycle {cycle}{' (lead-in)' if cycle <= MEMORY_LEAD else ''}: phase error "
             f"{error * 1e12:.1f} ps, pump node {volt:.4f} V, charge {charge * 1e15:.3f} fC, table "
             f"{table_value * 1e15:.3f} fC, departure {(charge - table_value) * 1e15:.3f} fC"
             for cycle, (error, volt, charge, table_value) in enumerate(zip(printed, volts, charges, expected), start=1)]
    return side, lines


def filter_deck(corner):
    vdd = corner.vdd
    control = checked(f"ac lin 1 {FILTER_HZ} {FILTER_HZ}", "filter ac")
    for source in ("in", "c1", "vctrl"):
        for node, path in (("in", "in"), ("c1", "xlf.c1_top"), ("vctrl", "vctrl")):
            control += [f"let part = real(v(xgroup_{source}.{path}))", f'echo "z_{node}_{source}_re = $&part"',
                        f"let part = imag(v(xgroup_{source}.{path}))", f'echo "z_{node}_{source}_im = $&part"']
    for sign, name in ((1, "plus"), (-1, "minus")):
        control += [f"alter itest dc = {sign * PRESET_TEST_A}", *checked("op", f"preset {name}"),
                    "let point = v(vctrl_preset)", f'echo "preset_{name}_v = $&point"']
    return f"""Loop filter elements and preset of the model fit
{corner.includes()}

.subckt fit_filter_group vdd
{BIAS_WITH_RECEIVERS}
Xcp vdd 0 vdd 0 vdd 0 vdd in ib_cp ib_amp {pump_pins()} chargepump
{pump_sources(corner, TRIM_CODE, benchkit.GAIN_CODE)}
Xlf vdd 0 in vctrl 0 0 vset_lo vset_mid vset_hi loopfilter
{varactor_load(corner, "load", "vctrl")}
Cw_cp_out in 0 6f
Cw_vctrl vctrl 0 8f
* The pump holds the filter's input in the loop. A resistor to vset_mid stands in for that at DC, and
* its conductance lands only on the input's own admittance, from which no element is taken.
Rhold in vset_mid 10meg
.ends

* SUPPLY
Vdd vdd 0 {vdd}

* FILTER ADMITTANCES
* Each copy of the group takes a current into one of the filter's three nodes.
Xgroup_in vdd fit_filter_group
Xgroup_c1 vdd fit_filter_group
Xgroup_vctrl vdd fit_filter_group
Iinject_in 0 xgroup_in.in DC 0 AC 1
Iinject_c1 0 xgroup_c1.xlf.c1_top DC 0 AC 1
Iinject_vctrl 0 xgroup_vctrl.vctrl DC 0 AC 1

* PRESET AT VSET_MID
Xbias_preset vdd 0 vdd ib_cp_preset ib_vco_preset ib_cml_preset ib_amp_preset vset_lo_preset vset_mid_preset
+ vset_hi_preset bias
XMrx_cp_preset ib_cp_preset ib_cp_preset vdd vdd {RECEIVER}
XMrx_vco_preset ib_vco_preset ib_vco_preset vdd vdd {RECEIVER} m=5
XMrx_cml_preset ib_cml_preset ib_cml_preset vdd vdd {RECEIVER} m=2
XMrx_amp_preset ib_amp_preset ib_amp_preset vdd vdd {RECEIVER}
Xlf_preset vdd 0 in_preset vctrl_preset vdd 0 vset_lo_preset vset_mid_preset vset_hi_preset loopfilter
Itest 0 vctrl_preset DC 0

.control
set num_threads=1
{chr(10).join(checked("op", "operating point"))}
let value = v(vctrl_preset)
echo "preset_zero_v = $&value"
let value = v(vset_mid_preset)
echo "preset_tap_v = $&value"
{chr(10).join(control)}
quit 0
.endc
.end
"""


def checked(analysis, what):
    """An analysis followed by a check that it made a new plot; a failed one leaves the old vectors in place."""
    return ['set last_plot = "$curplot"', analysis, 'strcmp unchanged "$curplot" "$last_plot"', "if $unchanged eq 0",
            f'  echo "fit: {what} did not run"', "  quit 1", "end"]
# OSCILLATOR LOADED AS IN THE WHOLE DECK

def band_schedule(bands):
    """End of each band's measurement window; a change that turns bank units off waits longer."""
    ends = []
    end = OSCILLATOR_START + BAND_WINDOW
    for index, band in enumerate(bands):
        if index:
            released = bands[index - 1] & ~band
            end += BAND_SETTLE + BAND_RELEASE * math.log2(1 + released) + BAND_WINDOW
        ends.append(end)
    return ends


def band_waves(corner, bands, ends):
    lines = []
    for bit in reversed(range(5)):
        points = [(0.0, level(corner, (bands[0] >> bit) & 1))]
        for index in range(1, len(bands)):
            points.append((ends[index - 1], level(corner, (bands[index - 1] >> bit) & 1)))
            points.append((ends[index - 1] + 50e-12, level(corner, (bands[index] >> bit) & 1)))
        text = " ".join(f"{instant:.4e} {value}" for instant, value in points)
        lines.append(f"Vband{bit} band{bit} 0 PWL({text})")
    return "\n".join(lines)


def oscillator_deck(corner, bands, point, held=None):
    ends = band_schedule(bands)
    stop = ends[-1] + 0.2e-9
    modulus = NINT - 16
    initial = {**(held or {}), "x.tankp": corner.vdd / 2 + TANK_KICK, "x.tankn": corner.vdd / 2 - TANK_KICK}
    measures = ["let vd = v(x.tankp) - v(x.tankn)", "let core = -1", f"let core_current = {BIAS_CORE}",
                f"meas tran core AVG core_current FROM={OSCILLATOR_START:.4e} TO={ends[0]:.4e}",
                "let core_ua = core*1e6", f'echo "bias_core_p{point}_ua = $&core_ua"']
    for band, end in zip(bands, ends):
        start = end - BAND_WINDOW
        name = f"b{band:02d}_p{point}"
        measures += ["let first = -1", "let last = -1", "let swing = -1",
                     f"meas tran first WHEN vd=0 RISE=1 FROM={start:.4e}",
                     f"meas tran last WHEN vd=0 RISE=11 FROM={start:.4e}",
                     f"meas tran swing PP vd FROM={start:.4e} TO={end:.4e}",
                     "let span = last - first",
                     f'echo "first_{name}_s = $&first"', f'echo "last_{name}_s = $&last"',
                     f'echo "span_{name}_s = $&span"', f'echo "swing_{name}_v = $&swing"']
    saved = f"x.tankp x.tankn {BIAS_CORE}"
    if point == DELAY_POINT:
        saved += " x.xdiv.fop x.xdiv.fon x.half x.div_clk"
        measures += ["let common = -1", "let tank_mid = (v(x.tankp) + v(x.tankn))/2",
                     f"meas tran common AVG tank_mid FROM={OSCILLATOR_START:.4e} TO={ends[0]:.4e}",
                     'echo "tank_common_v = $&common"',
                     f"wrdata {DELAY_FILE} v(x.tankp,x.tankn) v(x.xdiv.fop,x.xdiv.fon) v(x.half) v(x.div_clk)"]
    return f"""Oscillator with the real divider, buffer and bias at {VCTRL_POINTS[point]:.2f} V
{corner.includes(parents=("divider",))}
.options method=trap
.options rshunt=1e10  $ a DC path for the divider's dynamic nodes, as in the divider benches
{DRIVERS}
.subckt fit_oscillator vdd aux tune band4 band3 band2 band1 band0 p3 p2 p1 p0
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias
XMrx_cp ib_cp ib_cp vdd vdd {RECEIVER}
XMrx_amp ib_amp ib_amp vdd vdd {RECEIVER}
Xlf vdd 0 tune vctrl 0 0 vset_lo vset_mid vset_hi loopfilter
Xvco vdd 0 vctrl band4 band3 band2 band1 band0 tankp tankn ib_vco vco
Xcoil tankp tankn coil
Xdiv vdd 0 tankp tankn ib_cml p3 p2 p1 p0 div_clk half divider
Xbuf vdd 0 tankp tankn clk_out clk_outb outbuf
Xload_out clk_out aux next_stage
Xload_outb clk_outb aux next_stage
Xload_div div_clk div_load aux bench_inverter  $ stands in for the phase detector's input
Cw_tankp tankp 0 20f
Cw_tankn tankn 0 20f
Cw_vctrl vctrl 0 8f
Cw_cp_out tune 0 6f
Cw_div_clk div_clk 0 10f
.ends

* SUPPLIES
Vdd vdd 0 {corner.vdd}
Vaux aux 0 {corner.vdd}

* CODES
{band_waves(corner, bands, ends)}
{chr(10).join(f"Vp{bit} p{bit} 0 {level(corner, (modulus >> bit) & 1)}" for bit in reversed(range(4)))}

* OSCILLATOR
* The filter's input stands for the pump's output, which holds it in the loop.
Vtune tune 0 {VCTRL_POINTS[point]:.2f}
X vdd aux tune band4 band3 band2 band1 band0 p3 p2 p1 p0 fit_oscillator

* START
* The operating point of the whole deck is not found at every corner, and a transient search ends
* with the bias unstarted. The bias and the divider are held at their values from decks of their
* own, and the tank is held off balance so that it starts with a kick.
{operating.ic_lines(initial)}

.control
set num_threads=1
save {saved}
optran 1 1 1 100p 60n 0
tran 1p {stop:.4e} 0 {STEP_MAX:.0e}
{chr(10).join(measures)}
quit 0
.endc
.end
"""


def oscillator_rest_deck(corner, ib_cml):
    """The loaded oscillator's divider powered up on a tank held at its kick."""
    vdd = corner.vdd
    ramp = f"0 0 {REST_RAMP:.1e}"
    modulus = NINT - 16
    levels = "\n".join(f"Vp{bit} p{bit} 0 PWL({ramp} {level(corner, (modulus >> bit) & 1)})"
                       for bit in reversed(range(4)))
    return f"""Divider of the loaded oscillator powered up at rest
{corner.includes(parents=("divider",))}
.options method=trap
{DRIVERS}
Vdd vdd 0 PWL({ramp} {vdd})
Vaux aux 0 PWL({ramp} {vdd})
{levels}

* The sources on the tank and on the divider's input stand in for the oscillator and the bias only
* while these start values are found.
Vtankp tankp 0 PWL({ramp} {vdd / 2 + TANK_KICK})
Vtankn tankn 0 PWL({ramp} {vdd / 2 - TANK_KICK})
Vib ib_cml 0 PWL({ramp} {ib_cml:.5f})
Xdiv vdd 0 tankp tankn ib_cml p3 p2 p1 p0 div_clk half divider
Xload_div div_clk div_load aux bench_inverter
Cw_div_clk div_clk 0 10f

{rest_control("divider at rest", "fit_oscillator_rest.raw")}"""


def oscillator_held_nodes(bias, rest):
    """.ic values of the loaded oscillator decks, whose blocks sit in the subcircuit instance x."""
    held = bias_held_nodes(bias, "x.")
    held.update({f"x.{node}": volts for node, volts in rest.items()
                 if node.startswith("xdiv.") or node in ("div_clk", "half")})
    for net in sorted(BIAS_NETS) + ["div_clk", "half"]:
        if f"x.{net}" not in held:
            raise BenchError(f"fit_oscillator: no start value for {net}")
    if not any(name.startswith("x.xdiv.") for name in held):
        raise BenchError("fit_oscillator: no start value inside the divider")
    return held


def oscillator_start(corner):
    bias = bias_start(corner, "fit_oscillator_bias", VCO_INPUT)
    corner.simulate("fit_oscillator_rest", oscillator_rest_deck(corner, bias["ib_cml"]))
    return oscillator_held_nodes(bias, read_last_point(corner.folder / "fit_oscillator_rest.raw"))


def oscillator_name(point):
    return f"fit_oscillator_p{point}"


def oscillator_tables(corner, bands, logs, points=TAP_POINTS):
    """Tables of the loaded oscillator at the given points, from one log a control voltage, with the
    divider's delay and the tank's swing and common mode."""
    bands = sorted(set(bands))
    if len(logs) != len(points):
        raise BenchError(f"fit_oscillator: {len(logs)} logs for {len(points)} control voltages")
    if DELAY_POINT not in points:
        raise BenchError("fit_oscillator: the middle control voltage, which gives the divider delay, is not run")
    ends = band_schedule(bands)
    tables = {band: [] for band in bands}
    swing = []
    for point, log in zip(points, logs):
        name = oscillator_name(point)
        values = figures(log)
        for band, end in zip(bands, ends):
            key = f"b{band:02d}_p{point}"
            # The span is printed on its own, since the echo keeps only six digits of each crossing time.
            first, last, span, peak = require(values, [f"first_{key}_s", f"last_{key}_s", f"span_{key}_s",
                                                       f"swing_{key}_v"], name)
            if first <= 0 or last <= first or span <= 0 or peak < SWING_MIN:
                raise BenchError(f"{name}: band {band} at {VCTRL_POINTS[point]:.2f} V does not oscillate "
                                 f"(swing {peak:.3f} V)")
            if last > end:
                raise BenchError(f"{name}: band {band} at {VCTRL_POINTS[point]:.2f} V is too slow for the window")
            tables[band].append(10 / span)
            swing.append(peak)
        (core,) = require(values, [f"bias_core_p{point}_ua"], name)
        if core < operating.BIAS_CORE_MIN_UA:
            raise BenchError(f"{name}: the bias carries {core:.3g} uA in its core, so it has not started")
        if point == DELAY_POINT:
            (common,) = require(values, ["tank_common_v"], name)
    if not 0 < common < corner.vdd:
        raise BenchError(f"{oscillator_name(DELAY_POINT)}: tank common mode {common:.3f} V not measured")
    delay = divider_delay(corner, corner.folder / DELAY_FILE, OSCILLATOR_START)
    tables = {band: np.array(table) for band, table in tables.items()}
    return tables, {"delay": delay, "swing": float(np.mean(swing)), "common": common}


def divider_delay(corner, path, after):
    """Mean delay from the tank edge that clocks the first cell to div_clk, traced back through half."""
    time_axis, wave = read_table(path, ["tank", "first", "half", "div"])
    tank = crossings(time_axis, wave["tank"], 0.0, rising=False)
    first = crossings(time_axis, wave["first"], 0.0)
    half = crossings(time_axis, wave["half"], corner.vdd / 2)
    delays = []
    for edge in crossings(time_axis, wave["div"], corner.vdd / 2):
        if edge < after:
            continue
        half_edge = half[half < edge]
        if not half_edge.size:
            continue
        first_edge = first[first < half_edge[-1]]
        if not first_edge.size:
            continue
        tank_edge = tank[tank < first_edge[-1]]
        if tank_edge.size:
            delays.append(edge - tank_edge[-1])
    if not delays:
        raise BenchError(f"{path.name}: no div_clk edge traced back to the tank")
    return float(np.mean(delays))


def end_deck(corner):
    """The oscillator bench at the ten-cycle run's step, nine points of the two end bands."""
    first, last = END_BANDS
    return benchkit.bench_deck(corner, "vco", band_first=first, band_last=last, band_step=last - first,
                               t_max=f"{STEP_MAX * 1e12:.0f}p")


def tap_deck(corner, first, last):
    """The oscillator bench at the ten-cycle run's step, bands first to last at the taps only."""
    return benchkit.bench_deck(corner, "vco_taps", band_first=first, band_last=last, t_max=f"{STEP_MAX * 1e12:.0f}p")


END_NAME = "fit_vco_ends"


def tap_name(first, last):
    return f"fit_vco_taps_b{first:02d}_b{last:02d}"


def light_tables(end_log, tap_logs, slices=TAP_SLICES):
    """Nine-point tables of every band on the oscillator bench, and the largest residual (ppm) of the
    shape fit at the taps: the end bands as run, the others from their taps."""
    covered = sorted(list(END_BANDS) + [band for first, last in slices for band in range(first, last + 1)])
    if covered != list(range(BANDS)):
        raise BenchError(f"the end bands {END_BANDS} and the tap slices {list(slices)} do not cover bands 0 to "
                         f"{BANDS - 1} once each")
    if len(tap_logs) != len(slices):
        raise BenchError(f"{len(tap_logs)} tap logs for {len(slices)} slices")
    ends = benchkit.vco_frequencies(end_log, END_BANDS, range(len(VCTRL_POINTS)), END_NAME)
    taps = {}
    for (first, last), log in zip(slices, tap_logs):
        taps.update(benchkit.vco_frequencies(log, range(first, last + 1), TAP_POINTS, tap_name(first, last)))
    shaped, residual = shape_tables(ends, taps)
    return {**ends, **shaped}, residual


def shape_tables(references, taps):
    """Nine-point tables of the bands run at the taps only, from the curve of the reference bands.

    The bank adds a fixed capacitance to the tank, so 1/f^2 moves over vctrl by about the same amount
    in every band. Each band takes the references' rise of 1/f^2 from the middle point, interpolated
    between them by 1/f^2 at the middle, and fits an offset and a scale of it to its own three taps.
    Returns the tables and the largest residual at the taps in ppm."""
    middle = TAP_POINTS.index(DELAY_POINT)
    keys, shapes = [], []
    for band in sorted(references):
        inverse = (SHAPE_SCALE / np.asarray(references[band], dtype=float)) ** 2
        keys.append(inverse[DELAY_POINT])
        shapes.append(inverse - inverse[DELAY_POINT])
    order = np.argsort(keys)
    keys, shapes = np.asarray(keys)[order], np.asarray(shapes)[order]
    if keys.size < 2 or np.any(np.diff(keys) <= 0):
        raise BenchError("the reference bands of the oscillator shape must differ in frequency")
    tables, residual = {}, 0.0
    for band, measured in taps.items():
        measured = np.asarray(measured, dtype=float)
        if measured.shape != (len(TAP_POINTS),) or not np.all(measured > 0):
            raise BenchError(f"band {band}: {measured.size} tap frequencies, expected {len(TAP_POINTS)} positive ones")
        inverse = (SHAPE_SCALE / measured) ** 2
        shape = np.array([np.interp(inverse[middle], keys, shapes[:, point]) for point in range(len(VCTRL_POINTS))])
        design = np.column_stack([np.ones(len(TAP_POINTS)), shape[list(TAP_POINTS)]])
        (offset, scale), *_ = np.linalg.lstsq(design, inverse, rcond=None)
        fitted = offset + scale * shape
        if not np.all(fitted > 0):
            raise BenchError(f"band {band}: the oscillator shape gives no frequency")
        table = SHAPE_SCALE / np.sqrt(fitted)
        residual = max(residual, float(np.max(np.abs(table[list(TAP_POINTS)] / measured - 1))) * 1e6)
        tables[band] = table
    return tables, residual


def load_factor(light, loaded):
    """Tank load as kappa in f_loaded = f_light / sqrt(1 + kappa f_light^2), one value a control voltage."""
    light = np.asarray(light, dtype=float)
    loaded = np.asarray(loaded, dtype=float)
    return ((light / loaded) ** 2 - 1) / light ** 2


def load_curve(kappa_at_taps):
    """Load factor at every control voltage, the parabola through its values at the taps."""
    values = np.asarray(kappa_at_taps, dtype=float)
    if values.shape != (len(TAP_POINTS),):
        raise BenchError(f"{values.size} load factors for {len(TAP_POINTS)} taps")
    return np.polyval(np.polyfit(VCTRL_POINTS[list(TAP_POINTS)], values, 2), VCTRL_POINTS)


def apply_load(light, kappa):
    light = np.asarray(light, dtype=float)
    return light / np.sqrt(1 + kappa * light ** 2)


# PHASE DETECTOR LOADED BY THE PUMP

def pfd_deck(corner):
    return benchkit.bench_deck(corner, "pfd_loaded", trim=TRIM_CODE, gain=benchkit.GAIN_CODE,
                               reference=f"{REFERENCE:.6g}", span=f"{ARBITER_SPAN:.4g}", steps=ARBITER_STEPS)


def pfd_figures(log):
    values = figures(log)
    overlap, up_rise, dn_rise = require(values, ["overlap_s", "overlap_up_rise_s", "overlap_dn_rise_s"], "fit_pfd")
    if overlap <= 0 or up_rise <= 0 or dn_rise <= 0:
        raise BenchError(f"fit_pfd: no overlap of up and dn measured ({overlap:.3e} s)")
    trials = []
    for trial in range(1, 3 + ARBITER_STEPS):
        trials.append(require(values, [f"trial_{trial}_shift_s", f"trial_{trial}_delay_s", f"trial_{trial}_early"],
                              "fit_pfd"))
    if trials[0][2] != 0 or trials[1][2] != 1:
        raise BenchError(f"fit_pfd: early does not flip between divider shifts of {-ARBITER_SPAN * 1e12:.0f} and "
                         f"{ARBITER_SPAN * 1e12:.0f} ps")
    return overlap, arbiter_offset(trials)


def arbiter_offset(trials):
    """Reference-minus-divider delay at the pins midway between the nearest trials that decided each way."""
    late = [(shift, delay) for shift, delay, early in trials if early == 0]
    early = [(shift, delay) for shift, delay, early in trials if early == 1]
    if not late or not early:
        raise BenchError("fit_pfd: the arbiter trials do not bracket the flip")
    low = max(late)
    high = min(early)
    if low[0] >= high[0]:
        raise BenchError("fit_pfd: the arbiter decides both ways at the same shift")
    return (low[1] + high[1]) / 2


def arbiter_delays(log):
    """Lead, direction and delay of each decision run: when early crosses mid-rail after the later edge."""
    values = figures(log)
    (runs,) = require(values, ["decision_runs"], "fit_pfd")
    if runs < 1 or runs != int(runs):
        raise BenchError(f"fit_pfd: {runs:g} decision runs")
    delays = []
    for run in range(int(runs)):
        lead, rising, delay = require(values, [f"decision_{run}_lead_s", f"decision_{run}_rising",
                                               f"decision_{run}_delay_s"], "fit_pfd")
        if not 0 < delay < DECISION_MAX:
            raise BenchError(f"fit_pfd: decision run {run} gives a delay of {delay:.3e} s")
        delays.append((lead, int(rising), delay))
    if {rising for _, rising, _ in delays} != {0, 1}:
        raise BenchError("fit_pfd: the decision runs do not change early both ways")
    return delays


# START VALUES

def bias_deck(corner, name, vco_load):
    """The bias alone at its operating point, with the loads that its outputs have in a fit deck."""
    return f"""Bias of a model fit deck at its operating point
{corner.includes()}
Vdd vdd 0 {corner.vdd}
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias
XMrx_cp ib_cp ib_cp vdd vdd {RECEIVER}
XMrx_vco ib_vco ib_vco vdd vdd {vco_load}
XMrx_amp ib_amp ib_amp vdd vdd {RECEIVER}
XMrx_cml ib_cml ib_cml vdd vdd {DIVIDER_INPUT}  $ a copy of the divider's input device
{operating.control(name)}"""


def bias_start(corner, name, vco_load):
    """Node voltages of the bias at its operating point; refused when the bias has not started."""
    log = corner.simulate(name, bias_deck(corner, name, vco_load))
    (core,) = require(figures(log), ["bias_core_ua"], name)
    if core < operating.BIAS_CORE_MIN_UA:
        raise BenchError(f"{name}: the bias sits in its off state ({core:.3g} uA in the core)")
    bias = operating.read_operating_point(corner.folder / f"{name}.raw")
    missing = sorted(BIAS_NETS - set(bias))
    if missing:
        raise BenchError(f"{name}: no {missing[0]} in the operating point")
    return bias


def bias_held_nodes(bias, prefix, suffix=""):
    """The bias's nodes and output nets under the names that a fit deck gives them."""
    held = {}
    for node, volts in bias.items():
        head, dot, rest = node.partition(".")
        if dot and head == "xbias":
            held[f"{prefix}xbias{suffix}.{rest}"] = volts
        elif not dot and node in BIAS_NETS:
            held[f"{prefix}{node}{suffix}"] = volts
    return held


def divider_rest_deck(corner, ib_cml):
    """Both dividers powered up on a still tank, their input following the bias's operating point."""
    vdd = corner.vdd
    ramp = f"0 0 {REST_RAMP:.1e}"
    blocks = []
    for modulus in DIVIDER_MODULI:
        blocks += [f"* MODULUS {modulus}",
                   f"Vib{modulus} ib_cml{modulus} 0 PWL({ramp} {ib_cml:.5f})",
                   f"Vtankp{modulus} tankp_src{modulus} 0 PWL({ramp} {vdd / 2})",
                   f"Vtankn{modulus} tankn_src{modulus} 0 PWL({ramp} {vdd / 2})",
                   *divider_block(modulus), ""]
    return f"""Dividers of the divider fit powered up at rest
{corner.includes(parents=("divider",))}
.options method=trap
{DRIVERS}
Vdd vdd 0 PWL({ramp} {vdd})

* The source on each divider's input stands in for the bias only while these start values are found.
{chr(10).join(blocks)}
{rest_control("dividers at rest", "fit_divider_rest.raw")}"""


def rest_control(what, raw):
    """Control block of a rest deck: a short transient from 0 V and its last point written out."""
    lines = [".control", "set num_threads=1",
             "* Every node and every device's inner node starts at 0 V with the supplies, which uic needs. The",
             "* divider's own operating point is not asked for, because it fails at some corners.",
             *checked(f"tran 10p {REST_TIME:.1e} {REST_TIME - 0.1e-9:.2e} 10p uic", what),
             "set filetype=ascii", f"write {raw}", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_last_point(path):
    """Node voltages at the last time point of an ASCII raw file written after a transient."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"transient {Path(path).name} not written: {error}") from None
    head, separator, tail = text.partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.MULTILINE)
    if not separator or not count or not points or "Plotname: Transient Analysis" not in head:
        raise BenchError(f"{Path(path).name} is not a transient")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)\s*$", head.split("Variables:", 1)[1], re.MULTILINE)
    numbers = tail.split()
    width = int(count.group(1)) + 1
    if (len(names) != int(count.group(1)) or not names or names[0][0] != "time" or int(points.group(1)) < 1
            or len(numbers) != width * int(points.group(1))):
        raise BenchError(f"{Path(path).name}: {len(names)} names and {len(numbers)} numbers for "
                         f"{count.group(1)} variables at {points.group(1)} points")
    try:
        last = [float(number) for number in numbers[-width + 1:]]
    except ValueError:
        raise BenchError(f"{Path(path).name}: a value of the last point is not a number") from None
    voltages = {}
    for (name, kind), value in zip(names[1:], last[1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage":
            voltages[match.group(1) if match else name] = value
    return voltages


# DIVIDER TOP FREQUENCY

def divider_held_nodes(bias, rest):
    """.ic values of the divider deck: each modulus's bias from the bias deck and its divider from the rest deck."""
    held = {}
    for modulus in DIVIDER_MODULI:
        held.update(bias_held_nodes(bias, "", str(modulus)))
        for node, volts in rest.items():
            if node.startswith(f"xdiv{modulus}.") or node in (f"div_clk{modulus}", f"half{modulus}"):
                held[node] = volts
    for modulus in DIVIDER_MODULI:
        for net in sorted(BIAS_NETS) + ["div_clk", "half"]:
            if f"{net}{modulus}" not in held:
                raise BenchError(f"fit_divider: no start value for {net}{modulus}")
        if not any(name.startswith(f"xdiv{modulus}.") for name in held):
            raise BenchError(f"fit_divider: no start value inside the divider at modulus {modulus}")
    return held


def divider_run(corner):
    """The divider deck, started with the bias and the dividers held at their own operating points."""
    bias = bias_start(corner, "fit_divider_bias", f"{RECEIVER} m=5")
    corner.simulate("fit_divider_rest", divider_rest_deck(corner, bias["ib_cml"]))
    rest = read_last_point(corner.folder / "fit_divider_rest.raw")
    held = divider_held_nodes(bias, rest)
    return corner.simulate("fit_divider", divider_deck(corner, operating.ic_lines(held)))


def divider_block(modulus):
    bits = modulus - 16
    pins = " ".join("vdd" if (bits >> bit) & 1 else "0" for bit in reversed(range(4)))
    return [f"Rtankp{modulus} tankp_src{modulus} tankp{modulus} 100",
            f"Rtankn{modulus} tankn_src{modulus} tankn{modulus} 100",
            f"Xdiv{modulus} vdd 0 tankp{modulus} tankn{modulus} ib_cml{modulus} {pins} div_clk{modulus} half{modulus} "
            "divider",
            f"Xload{modulus} div_clk{modulus} div_load{modulus} vdd bench_inverter",
            f"Cw_div_clk{modulus} div_clk{modulus} 0 10f"]


def divider_deck(corner, start=""):
    deck = benchkit.bench_deck(corner, "divider_top", f_low=f"{DIVIDER_LOW:.4g}", f_high=f"{DIVIDER_HIGH:.4g}",
                               steps=DIVIDER_STEPS, peak=DIVIDER_PEAK)

    # The deck finds no operating point of its own at ff, and at tt a second trial can stall in the
    # transient search. Every node of the biases and dividers is held at its value from the decks of
    # those blocks alone, so each trial's operating point solves only the devices' inner nodes.
    if deck.count("\n.control\n") != 1:
        raise BenchError("bench deck divider_top: no single .control line to put the start values before")
    return deck.replace("\n.control\n", f"\n{start}\n\n.control\n")


def divider_top(log):
    """Highest input frequency of the bisection at which both moduli still counted."""
    values = figures(log)
    passed = []
    for trial in range(1 + DIVIDER_STEPS):
        frequency, counts = require(values, [f"trial_{trial}_hz", f"trial_{trial}_counts"], "fit_divider")
        if trial == 0 and counts != 1:
            raise BenchError(f"fit_divider: a modulus miscounts at {DIVIDER_LOW / 1e9:.2f} GHz")
        if counts == 1:
            passed.append(frequency)
    return max(passed)


# FIT AT ONE CORNER

def pump_figures(log, gains):
    """The sources' currents on the usable vctrl's points, and beyond them as ratios to the nearer end point."""
    values = figures(log)
    result = {"pump_outer_v": OUTER_POINTS}
    inner, outer = ~OUTER, OUTER
    for gain in range(gains):
        for side, sign in (("up", 1), ("down", -1)):
            (count,) = require(values, [f"{side}_g{gain}_points"], "fit_pump")
            if count != len(PUMP_SWEEP):
                raise BenchError(f"fit_pump: {side} sweep at gain {gain} has {count:.0f} points")
            names = [f"{side}_g{gain}_p{point}_a" for point in range(len(PUMP_SWEEP))]
            volts = require(values, [f"{side}_g{gain}_p{point}_v" for point in range(len(PUMP_SWEEP))], "fit_pump")
            if np.max(np.abs(np.array(volts) - PUMP_SWEEP)) > 1e-6:
                raise BenchError(f"fit_pump: {side} sweep at gain {gain} left the control voltage grid")
            current = sign * np.array(require(values, names, "fit_pump"))
            if np.any(current[inner] <= 0):
                raise BenchError(f"fit_pump: {side} current at gain {gain} is not positive")
            result[f"pump_{side}_gain_{gain}"] = current[inner]
            ends = np.where(PUMP_SWEEP[outer] < VCTRL_POINTS[0], current[inner][0], current[inner][-1])
            result[f"pump_{side}_outer_gain_{gain}"] = np.clip(current[outer] / ends, 0.0, None)
    trim = np.array(require(values, [f"trim_{code}_a" for code in range(TRIM_CODES)], "fit_pump"))
    if trim[TRIM_CODE] <= 0:
        raise BenchError("fit_pump: no up current at the nominal trim code")
    result["pump_trim_ratio"] = trim / trim[TRIM_CODE]
    (result["pump_leak_a"],) = require(values, ["leak_a"], "fit_pump")
    for name in ("vset_lo_v", "vset_mid_v", "vset_hi_v"):
        (result[name],) = require(values, [name], "fit_pump")
    names = ["ib_cp_a", "ib_amp_a", "ib_vco_a", "ib_cml_a"]
    side = dict(zip(names, require(values, names, "fit_pump")))
    for name, value in side.items():
        if not value > 0:
            raise BenchError(f"fit_pump: bias current {name} is {value:.3g} A, so its block is not fed")
    return result, side


def filter_elements(impedance, frequency):
    """R1, C1, C2, R3 and C3 from the impedance matrix of the nodes in, c1_top and vctrl."""
    admittance = np.linalg.inv(np.asarray(impedance, dtype=complex))
    omega = 2 * np.pi * frequency
    r1 = -1 / admittance[0, 1].real
    r3 = -1 / admittance[0, 2].real
    c1 = admittance[1, 1].imag / omega
    c2 = admittance[0, 0].imag / omega
    c3 = admittance[2, 2].imag / omega
    return {"filter_r1_ohm": r1, "filter_c1_f": c1, "filter_c2_f": c2, "filter_r3_ohm": r3, "filter_c3_f": c3}


def filter_figures(log):
    values = figures(log)
    nodes = ("in", "c1", "vctrl")
    impedance = np.zeros((3, 3), dtype=complex)
    for column, source in enumerate(nodes):
        for row, node in enumerate(nodes):
            real, imag = require(values, [f"z_{node}_{source}_re", f"z_{node}_{source}_im"], "fit_filter")
            impedance[row, column] = complex(real, imag)
    result = filter_elements(impedance, FILTER_HZ)
    for name, value in result.items():
        if not value > 0:
            raise BenchError(f"fit_filter: {name} came out at {value:.4g}")
    plus, minus, zero, tap = require(values, ["preset_plus_v", "preset_minus_v", "preset_zero_v", "preset_tap_v"],
                                    "fit_filter")
    result["preset_resistance_ohm"] = (plus - minus) / (2 * PRESET_TEST_A)
    if not result["preset_resistance_ohm"] > 0:
        raise BenchError("fit_filter: the preset pulls vctrl the wrong way")
    return result, {"preset_offset_v": zero - tap}


def direct_bands(light):
    """The band that the loop picks on the bench's curve and the next faster one, which the tank load may call for."""
    target = (NINT + FRAC / (1 << 24)) * REFERENCE
    band, _ = pick_band(light, target)
    return sorted({max(band - 1, 0), band})


def measure(corner, bands=None):
    """Every model parameter at the corner, and the side figures printed with them."""
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        # The bench's runs go first, because the loaded oscillators wait for the band they pick.
        end_job = pool.submit(corner.simulate, END_NAME, end_deck(corner))
        tap_jobs = [pool.submit(corner.simulate, tap_name(*piece), tap_deck(corner, *piece)) for piece in TAP_SLICES]
        start_job = pool.submit(oscillator_start, corner)
        block_jobs = {"fit_divider": pool.submit(divider_run, corner)}
        block_jobs.update({name: pool.submit(corner.simulate, name, deck(corner)) for name, deck in BLOCK_DECKS})
        block_jobs[MEMORY_NAME] = pool.submit(memory_run, corner, block_jobs["fit_pump_charge_mid"])
        light, residual = light_tables(end_job.result(), [job.result() for job in tap_jobs])
        chosen = sorted(set(bands)) if bands is not None else direct_bands(light)
        held = start_job.result()
        point_jobs = [pool.submit(corner.simulate, oscillator_name(point),
                                  oscillator_deck(corner, chosen, point, held))
                      for point in TAP_POINTS]
        logs = {name: job.result() for name, job in block_jobs.items()}
        loaded, extra = oscillator_tables(corner, chosen, [job.result() for job in point_jobs])
    except BaseException:
        # Runs already started are left to finish; nothing queued behind them starts.
        pool.shutdown(cancel_futures=True)
        raise
    pool.shutdown()
    parameters, side = block_figures(logs)
    side["vco_shape_residual_ppm"] = residual
    return assemble(corner, light, loaded, extra, parameters, side)


BLOCK_DECKS = (("fit_pfd", pfd_deck), ("fit_pump", pump_deck), ("fit_filter", filter_deck),
               *((f"fit_pump_charge_{tap}", partial(pump_charge_deck, tap=tap)) for tap in CHARGE_TAPS))


def rebuilt_curves(logs):
    """Each tap's curve rebuilt from its run order, with the memory ratio refitted on the rebuilt
    table until the two agree, and the memory figures against the final table. The stretch's phase
    errors come from the middle tap's curve as run, because that is what its deck was given."""
    names = {tap: f"fit_pump_charge_{tap}" for tap in CHARGE_TAPS}
    as_run = {tap: charge_figures(logs[name], name) for tap, name in names.items()}
    errors = memory_errors(as_run["mid"])
    side, lines = memory_figures(logs[MEMORY_NAME], charge_table(as_run), errors)
    first = ratio = side["pump_memory_ratio"]

    # A single refit leaves about a tenth of the ratio's own error, 0.1 fC at 1.5 ns for m of 0.04, so
    # the rebuild is repeated until the ratio holds still.
    for rounds in range(1, MEMORY_ROUNDS + 1):
        curves = {tap: charge_figures(logs[name], name, ratio=ratio) for tap, name in names.items()}
        side, lines = memory_figures(logs[MEMORY_NAME], charge_table(curves), errors)
        moved = abs(side["pump_memory_ratio"] - ratio)
        if moved < MEMORY_RATIO_SETTLED:
            break
        ratio = side["pump_memory_ratio"]
    else:
        raise BenchError(f"pump memory: the ratio still moved by {moved:.2g} after {MEMORY_ROUNDS} rebuilds of the "
                         f"charge table")
    side["pump_memory_ratio"] = ratio
    side["pump_memory_ratio_as_run"] = first
    side["pump_memory_rounds"] = rounds
    side["pump_line_gap_as_run_fc"] = max((line_gap(curve["error"], curve["charge"]) for curve in as_run.values()),
                                          key=abs) * 1e15
    side["pump_bend_as_run_fc"] = max((bend(curve["error"], curve["charge"]) for curve in as_run.values()),
                                      key=abs) * 1e15
    return curves, side, lines


def block_figures(logs):
    """Pump, filter and PFD parameters with their side figures from their logs, and the divider's top
    frequency when its log is among them."""
    gains = 2 ** benchkit.GAIN_BITS
    pump, side = pump_figures(logs["fit_pump"], gains)
    overlap, offset = pfd_figures(logs["fit_pfd"])
    curves, memory_side, memory_lines = rebuilt_curves(logs)
    pump, curve_side = scale_to_charge(pump, curves, overlap)
    side.update(curve_side)
    side.update(memory_side)
    side["pump_memory_lines"] = "\n".join(memory_lines)
    pump["pump_memory_ratio"] = np.array([memory_side["pump_memory_ratio"]])
    filter_values, filter_side = filter_figures(logs["fit_filter"])
    decisions = [delay for _, _, delay in arbiter_delays(logs["fit_pfd"])]
    parameters = {**pump, **filter_values, "pfd_reset_delay_s": overlap, "pfd_arbiter_offset_s": offset,
                  "pfd_arbiter_delay_s": max(decisions)}
    side["pfd_arbiter_delay_min_s"] = min(decisions)
    if "fit_divider" in logs:
        parameters["divider_top_hz"] = divider_top(logs["fit_divider"])
    return parameters, {**side, **filter_side}


def block_parameters(corner):
    """Pump, filter and PFD parameters with their side figures, run one after another, the memory
    stretch after the middle tap's charge run."""
    logs = {name: corner.simulate(name, deck(corner)) for name, deck in BLOCK_DECKS}
    logs[MEMORY_NAME] = memory_stretch(corner, logs["fit_pump_charge_mid"])
    return block_figures(logs)


def assemble(corner, light, loaded, extra, parameters, side):
    # LOADED TABLES
    # The loaded oscillators run at the taps. Their load factor over vctrl is smooth, so the parabola
    # through its three values serves every point. Bands run loaded take their own factor, the others
    # the mean of those bands' factors.
    taps = list(TAP_POINTS)
    own = {band: load_factor(light[band][taps], table) for band, table in loaded.items()}
    mean = np.mean(list(own.values()), axis=0)
    for band in range(BANDS):
        parameters[f"vco_band_{band:02d}"] = apply_load(light[band], load_curve(own.get(band, mean)))
    residual = 0.0
    for band, table in loaded.items():
        for other, kappa in own.items():
            if other != band:
                moved = apply_load(light[band][taps], kappa)
                residual = max(residual, float(np.max(np.abs(moved / table - 1))))
    side["vco_load_ppm"] = float(np.mean([np.mean(loaded[band] / light[band][taps] - 1) for band in loaded]) * 1e6)
    side["vco_load_transfer_ppm"] = residual * 1e6
    side["vco_direct_bands"] = " ".join(str(band) for band in sorted(loaded))
    side["tank_swing_v"] = extra["swing"]
    side["tank_common_v"] = extra["common"]
    parameters["divider_delay_s"] = extra["delay"]
    parameters.update({"vdd": corner.vdd, "temperature": corner.temp, "reference_hz": REFERENCE,
                       "vctrl_points": VCTRL_POINTS})
    return parameters, side


# MODEL MODE

def loop_preset(parameters):
    """Band and control voltage at which the fitted tables give the loop's target, as the ten-cycle run picks them."""
    target = (NINT + FRAC / (1 << 24)) * REFERENCE
    tables = {band: np.asarray(parameters[f"vco_band_{band:02d}"]) for band in range(BANDS)}
    band, table = pick_band(tables, target)
    return band, benchkit.control_for(table, target)


def interpolate(parameters, name, vctrl):
    return float(np.interp(vctrl, parameters["vctrl_points"], parameters[name]))


def model_figures(parameters, side, named_band=None, named_vctrl=None):
    band, vctrl = loop_preset(parameters)
    gain = benchkit.GAIN_CODE
    printed = {
        "preset_band": band,
        "preset_vctrl_v": vctrl,
        "pump_up_at_preset_ua": interpolate(parameters, f"pump_up_gain_{gain}", vctrl) * 1e6,
        "pump_down_at_preset_ua": interpolate(parameters, f"pump_down_gain_{gain}", vctrl) * 1e6,
        "vco_at_preset_hz": band_frequency(parameters, band, vctrl),
    }
    if named_band is not None:
        printed["vco_named_hz"] = band_frequency(parameters, named_band, named_vctrl)
    for name in ("vset_lo_v", "vset_mid_v", "vset_hi_v", "pump_leak_a", "filter_r1_ohm", "filter_c1_f", "filter_c2_f",
                 "filter_r3_ohm", "filter_c3_f", "preset_resistance_ohm", "pfd_reset_delay_s", "pfd_arbiter_offset_s",
                 "pfd_arbiter_delay_s", "divider_delay_s", "divider_top_hz"):
        printed[name] = parameters[name]
    ratio = parameters["pump_trim_ratio"]
    printed["pump_trim_step_pct"] = (ratio[-1] - ratio[0]) / (TRIM_CODES - 1) * 100
    printed["vco_fmin_hz"] = min(np.min(parameters[f"vco_band_{code:02d}"]) for code in range(BANDS))
    printed["vco_fmax_hz"] = max(np.max(parameters[f"vco_band_{code:02d}"]) for code in range(BANDS))
    printed.update({name: value for name, value in side.items() if not isinstance(value, str)})
    return printed


def main_model(corner_name=None, folder=None, named_band=None, named_vctrl=None):
    started = time.time()
    try:
        if 2 ** benchkit.GAIN_BITS < GAIN_CODES:
            raise BenchError(f"the pump has {benchkit.GAIN_BITS} gain bits, and the parameter file needs gain codes "
                             f"0 to {GAIN_CODES - 1}")
        if (named_band is None) != (named_vctrl is None):
            raise BenchError("--band and --vctrl go together")
        corner = fit_corner(corner_name, folder) if corner_name else Corner.from_environment()
        parameters, side = measure(corner)
        fitted = time.time()
        path = corner.folder / PARAMETER_FILE
        write_parameters(path, parameters, comment=f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, "
                                                   f"from the schematic; bands run with the real divider: "
                                                   f"{side['vco_direct_bands']}")
        parameters = read_parameters(path)
        printed = model_figures(parameters, side, named_band, named_vctrl)
        try:
            rows, model_cpu = modelbench.figure_lines(path, corner.folder / "model", WORKERS)
        except modelbench.MeasurementError as error:
            raise BenchError(f"model run on {path}: {error}") from None
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.7g}")
    for name, seconds in corner.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    for name, seconds in model_cpu.items():
        print(f"cpu_model_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(corner.cpu.values()) + sum(model_cpu.values()):.0f}")
    print(f"wall_fit_s = {fitted - started:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    print(f"parameters in {path}")
    if "pump_memory_lines" in side:
        print(side["pump_memory_lines"])
    print("\n".join(rows))

    # JITTER BUDGET
    try:
        print("\n".join(budget.budget(corner, path)[0]))
    except budget.BudgetError as error:
        print(f"model bench failed: jitter budget: {error}", file=sys.stderr)
        return 1
    return 0
