from concurrent.futures import ThreadPoolExecutor

import numpy as np

from guarsyn.benchkit import (BREAKPOINT, DRIVERS, FRAC, GAIN_CODE, NINT, REFERENCE, TRIM_CODE, VCTRL_POINTS,
                              BenchError, bench_deck, build_logic, control_for, crossings, figures, pick_band,
                              read_table)
from guarsyn.operating import block_operating_points, ic_lines, initial_conditions

FORCED = [24, 24, 19, 29, 29, 19, 24, 23, 28]  # running errors 0, 0, -5, 0, +5, 0, 0, -1, +3 periods
PREROLL = 30e-9
PREROLL_VCTRL_V = 0.05                    # the pre-roll must hold vctrl this near its .ic value
PREROLL_FREQUENCY = 0.03                  # and run within this share of the bench's curve
TEN_CYCLES = 10
CHARGE_SIGN_MIN_PS = 30.0                 # phase errors smaller than this are not judged for sign
CORRECTIONS_MIN = 2                       # judged up and judged down corrections, each
START_PPM = 50.0
PUMP_WIDTH_SPAN = 1e-9                    # pump current from pulses at least this far apart in width
GAIN_STEP_V = 0.02                        # gain pre-rolls at the preset minus and plus this
GAIN_SPAN_MIN_V = 0.01                    # their control voltages must end at least this far apart
FCOUNT_BITS = 12
FCOUNT_CLEAR_AFTER = 2.5e-9               # clear released this long after the aligned edge
FCOUNT_START = 0.75                       # en rises this many reference periods after the aligned edge
FCOUNT_PERIODS = 8                        # and stays high for this many
FCOUNT_ERROR_MAX = 1                      # en is not timed to half, so each end may gain or lose an edge
LOGIC_BINARY = "logic_forced.vvp"         # the name the deck's d_cosim model loads
WAVES = ["tank", "div", "ref", "cp_out", "vctrl", "c1", "supply", "upb", "dn", "up_switch", "down_switch",
         "up_gates", "down_gates", "up_node", "down_node", "half", "fcount_en"]


# TEN CYCLES ON TRANSISTORS

def ten_cycle_deck(corner, name, band, vctrl, points, reference_delay, preroll_only=False):
    """The ten-cycle deck at the corner, started from the block operating points given; the start
    file is written into the run folder under the run's own name."""
    values = initial_conditions(points, vctrl)
    for node in ("xtop.vctrl", "xtop.cp_out", "xtop.xlf.c1_top"):
        del values[node]
    start = corner.folder / f"{name}_start.spice"
    start.write_text(ic_lines(values) + "\n")
    return bench_deck(corner, "loop_tencycle", run_files={"loop_start.spice": start},
                      band=band, trim=TRIM_CODE, gain=GAIN_CODE, preset=f"{vctrl:.4f}", modulus=NINT,
                      reference=f"{REFERENCE:.6g}", reference_delay=f"{reference_delay:.4e}",
                      preroll=f"{PREROLL:.4e}", preroll_only=int(preroll_only), cycles=TEN_CYCLES,
                      fcount_clear_after=f"{FCOUNT_CLEAR_AFTER:.4e}", fcount_start=FCOUNT_START,
                      fcount_periods=FCOUNT_PERIODS)


def ten_cycles(corner, tables, band, vctrl):
    build_logic(corner, FORCED, LOGIC_BINARY)
    target = (NINT + FRAC / (1 << 24)) * REFERENCE
    delay = reference_delay(corner)

    # PRESET FROM A PRE-ROLL
    # The whole deck loads the tank more than the oscillator bench does, so a short pre-roll
    # measures the offset. The band and preset are then chosen again on the shifted curves, and
    # the small drift of vctrl during the pre-roll is taken off the preset.
    first = pre_rolls(corner, [("preroll", band, vctrl)], delay)[0]
    end = first["preroll_vctrl_v"]
    expected = float(np.interp(end, VCTRL_POINTS, tables[band]))
    if abs(end - vctrl) > PREROLL_VCTRL_V or abs(first["preroll_vco_hz"] / expected - 1) > PREROLL_FREQUENCY:
        raise BenchError(f"pre-roll ended at vctrl {end:.3f} V for a preset of {vctrl:.3f} V and "
                         f"{first['preroll_vco_hz'] / 1e9:.4f} GHz against {expected / 1e9:.4f} GHz on the "
                         "bench's curve: the deck's operating point is not the preset one")
    offset = first["preroll_vco_hz"] - expected
    shifted_band, _ = pick_band(tables, target, offset)
    corrected = control_for(tables[shifted_band] + offset, target) - (end - vctrl)
    table = tables[shifted_band]

    # GAIN PAIR IN THE TEN-CYCLE BAND
    # The tank load moves each band by a slightly different share, so the offset is measured again
    # in the band the ten cycles use, from two pre-rolls about the preset. The same pair gives the
    # whole deck's oscillator gain there, with every real load on the tank.
    presets = (corrected - GAIN_STEP_V, corrected + GAIN_STEP_V)
    pair = pre_rolls(corner, [("preroll_low", shifted_band, presets[0]), ("preroll_high", shifted_band, presets[1])],
                     delay)
    gain = oscillator_gain(pair, table, corrected)
    final = control_for(table + gain["offset_hz"], target) - gain["drift_v"]

    # TEN CYCLES
    points = block_operating_points(corner, shifted_band, final, NINT)
    log = corner.simulate("tencycle", ten_cycle_deck(corner, "tencycle", shifted_band, final, points, delay))
    values = figures(log)
    for key in ("aligned_s", "reference_period_s", "preroll_vco_hz"):
        if key not in values:
            raise BenchError(f"ten-cycle run printed no {key}")
    time_axis, wave = read_table(corner.folder / "tencycle.txt", WAVES)
    result = judge_waves(time_axis, wave, values["aligned_s"], values["reference_period_s"], corner.vdd)

    # COUNTER
    count = decode_count(values, corner.vdd)
    expected_edges = window_edges(time_axis, wave["half"], wave["fcount_en"], corner.vdd)
    result.update({"fcount_count": count, "fcount_expected": expected_edges,
                   "fcount_error_counts": count - expected_edges})

    result.update({
        "deck_offset_ppm": offset / target * 1e6,
        "preroll_drift_v": end - vctrl,
        "reference_delay_ps": delay * 1e12,
        "tencycle_band": shifted_band,
        "band_offset_ppm": gain["offset_hz"] / target * 1e6,
        "kvco_deck_mhz_per_v": gain["kvco_deck_mhz_per_v"],
        "kvco_table_mhz_per_v": gain["kvco_table_mhz_per_v"],
        "kvco_gap_pct": gain["kvco_gap_pct"],
        "preset_v": final,
        "start_error_ppm": (values["preroll_vco_hz"] / target - 1) * 1e6,
        "end_error_ppm": (result["vco_end_ghz"] * 1e9 / target - 1) * 1e6,
    })
    result["tencycle_ok"] = verdict(result)
    return result


def pre_rolls(corner, runs, delay):
    """Pre-rolls side by side, each from the block operating points at its own band and preset.

    The operating point decks share their file names, so they run one after another first."""
    decks = [(name, ten_cycle_deck(corner, name, band, vctrl, block_operating_points(corner, band, vctrl, NINT),
                                   delay, preroll_only=True), vctrl) for name, band, vctrl in runs]
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        logs = [pool.submit(corner.simulate, name, text) for name, text, _ in decks]
        results = []
        for (name, _, vctrl), log in zip(decks, logs):
            values = figures(log.result())
            if "preroll_vco_hz" not in values or "preroll_vctrl_v" not in values:
                raise BenchError(f"{name}: no oscillator frequency or control voltage printed")
            results.append({**values, "preset_v": vctrl})
    return results


# OSCILLATOR GAIN AT THE LOCK POINT

def oscillator_gain(pair, table, preset):
    """The whole deck's oscillator gain from two pre-rolls against the table's slope over the same
    control voltages, and the deck's offset from the table and vctrl drift, interpolated to the preset."""
    try:
        presets = np.array([run["preset_v"] for run in pair], dtype=float)
        volts = np.array([run["preroll_vctrl_v"] for run in pair], dtype=float)
        deck = np.array([run["preroll_vco_hz"] for run in pair], dtype=float)
    except KeyError as missing:
        raise BenchError(f"gain pre-roll figure {missing} missing") from None
    if len(pair) != 2 or not all(np.all(np.isfinite(array)) for array in (presets, volts, deck)):
        raise BenchError("the oscillator gain needs two pre-rolls with finite figures")
    if abs(volts[1] - volts[0]) < GAIN_SPAN_MIN_V or presets[0] == presets[1]:
        raise BenchError(f"gain pre-rolls ended at {volts[0]:.4f} and {volts[1]:.4f} V, too close for a slope")
    if not min(presets) <= preset <= max(presets):
        raise BenchError(f"preset {preset:.4f} V lies outside the gain pre-rolls' presets")
    curve = np.interp(volts, VCTRL_POINTS, table)
    deck_slope = (deck[1] - deck[0]) / (volts[1] - volts[0])
    table_slope = (curve[1] - curve[0]) / (volts[1] - volts[0])
    if table_slope == 0:
        raise BenchError("the oscillator table is flat between the gain pre-rolls")
    share = (preset - presets[0]) / (presets[1] - presets[0])
    offsets = deck - curve
    drifts = volts - presets
    return {
        "kvco_deck_mhz_per_v": deck_slope / 1e6,
        "kvco_table_mhz_per_v": table_slope / 1e6,
        "kvco_gap_pct": abs(deck_slope / table_slope - 1) * 100,
        "offset_hz": float(offsets[0] + share * (offsets[1] - offsets[0])),
        "drift_v": float(drifts[0] + share * (drifts[1] - drifts[0])),
    }


# FREQUENCY COUNTER

def decode_count(values, vdd):
    """The counter's word from the levels printed after the window; a bit that is missing or not at
    a logic level fails the run."""
    count = 0
    for bit in range(FCOUNT_BITS):
        level = values.get(f"fcount_level_{bit}")
        if level is None or not np.isfinite(level):
            raise BenchError(f"count{bit} was not read after the counter window")
        if 0.1 * vdd < level < 0.9 * vdd:
            raise BenchError(f"count{bit} is at {level:.3f} V, not a logic level")
        count += (level > 0.5 * vdd) << bit
    return count


def window_edges(time_axis, half, enable, vdd):
    """Rising edges of half between the rising and the falling edge of the counter's en pin."""
    rises = crossings(time_axis, enable, vdd / 2)
    falls = crossings(time_axis, enable, vdd / 2, rising=False)
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise BenchError(f"counter en rose {rises.size} and fell {falls.size} times, expected one window")
    edges = crossings(time_axis, half, vdd / 2)
    return int(np.count_nonzero((edges > rises[0]) & (edges < falls[0])))


def reference_delay(corner):
    """Delay from the reference source to ref_clk at the PFD input, through the bench's two inverters."""
    deck = f"""Delay of the bench's reference buffer into the phase detector
{corner.includes()}
{DRIVERS}
Vdd vdd 0 {corner.vdd}
Vaux aux 0 {corner.vdd}
Vref ref_src 0 PULSE(0 {corner.vdd} 1n 40p 40p 2n 10n)
Xref1 ref_src ref_b aux bench_inverter
Xref2 ref_b ref_clk aux bench_inverter
Vdiv_low div_clk 0 0
Xpfd vdd 0 ref_clk div_clk up upb dn dnb early pfd
Cw_ref_clk ref_clk 0 10f
Cload_early early 0 5f
.control
set num_threads=1
tran 1p 2n 0 2p
meas tran clock_edge WHEN v(ref_clk)={corner.vdd / 2} RISE=1 FROM=1n
let delay = clock_edge - 1n
echo "reference_delay_s = $&delay"
.endc
.end
"""
    values = figures(corner.simulate("reference_delay", deck))
    delay = values.get("reference_delay_s")
    if delay is None or not 0 < delay < 0.5e-9:
        raise BenchError(f"reference buffer delay not measured (got {delay})")
    return delay


def judge_waves(time_axis, wave, aligned, period, vdd):
    """Counts, corrections, pump currents, power and the end state from the written waves."""
    start = aligned - 1e-9
    stop = start + TEN_CYCLES * period
    vco_edges = crossings(time_axis, wave["tank"], 0.0)
    div_edges = crossings(time_axis, wave["div"], vdd / 2)
    ref_edges = crossings(time_axis, wave["ref"], vdd / 2)
    div_edges = div_edges[(div_edges > start - period) & (div_edges < stop + period)]
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < stop)]
    if ref_edges.size < TEN_CYCLES:
        raise BenchError(f"ten-cycle run: {ref_edges.size} reference edges, expected {TEN_CYCLES}")
    ref_edges = ref_edges[:TEN_CYCLES]

    # COUNTS
    # The first word goes out at the release, before the aligned edge, and is counted from that
    # edge on: the divider counts a word written after one edge in the cycle after the next.
    release = aligned - 3e-9
    edges = div_edges[div_edges > release]
    counts = [int(np.count_nonzero((vco_edges > a) & (vco_edges <= b))) for a, b in zip(edges[:-1], edges[1:])]
    moduli = expected_moduli(len(counts))
    misses = sum(count != word for count, word in zip(counts, moduli))

    # CORRECTIONS
    errors_ps = phase_errors(ref_edges, div_edges) * 1e12
    windows = [(edge - period / 2, edge + period / 2) for edge in ref_edges]
    pump_out = output_current(wave["up_gates"], wave["up_node"], wave["down_gates"], wave["down_node"], wave["cp_out"])
    charges = [window_charge(time_axis, pump_out, a, b) for a, b in windows]
    judged = judge_corrections(errors_ps, charges, CHARGE_SIGN_MIN_PS)

    # PUMP CURRENTS
    # The first window holds the pump's enable, so the currents come from the windows after it.
    enabled = windows[1:]
    up_widths = [active_time(time_axis, wave["upb"], vdd / 2, a, b, high=False) for a, b in enabled]
    down_widths = [active_time(time_axis, wave["dn"], vdd / 2, a, b, high=True) for a, b in enabled]
    up_charges = [abs(window_charge(time_axis, wave["up_switch"], a, b)) for a, b in enabled]
    down_charges = [abs(window_charge(time_axis, wave["down_switch"], a, b)) for a, b in enabled]
    pump_volts = [window_charge(time_axis, wave["cp_out"], a, b) / (b - a) for a, b in enabled]
    switched = [up - down for up, down in zip(up_charges, down_charges)]
    per_window = window_figures(errors_ps[1:], switched, charges[1:], pump_volts)

    # POWER AND END STATE
    inside = (time_axis >= ref_edges[0]) & (time_axis <= ref_edges[0] + TEN_CYCLES * period)
    supply = -np.trapezoid(wave["supply"][inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0])
    last = (time_axis >= ref_edges[-1]) & (time_axis <= ref_edges[-1] + period / 2)
    first = (time_axis >= ref_edges[0] - period / 2) & (time_axis <= ref_edges[0])
    if vco_edges.size < 41 or not last.any() or not first.any():
        raise BenchError("ten-cycle run: too short a record for the end state")
    return {
        "count_cycles": len(counts),
        "count_errors": misses,
        **judged,
        "phase_error_first_ps": float(errors_ps[0]),
        "phase_error_max_ps": float(np.max(np.abs(errors_ps))),
        "tencycle_pump_up_ua": pump_current(up_charges, up_widths, PUMP_WIDTH_SPAN) * 1e6,
        "tencycle_pump_down_ua": pump_current(down_charges, down_widths, PUMP_WIDTH_SPAN) * 1e6,
        "tencycle_pump_out_v": float(np.mean(pump_volts)),
        **per_window,
        "power_mw": supply * vdd * 1e3,
        "vctrl_start_v": float(np.mean(wave["vctrl"][first])),
        "vctrl_end_v": float(np.mean(wave["vctrl"][last])),
        "c1_drift_mv": float(np.mean(wave["c1"][last]) - np.mean(wave["c1"][first])) * 1e3,
        "vco_end_ghz": 1e-9 / ((vco_edges[-1] - vco_edges[-41]) / 40),
    }


# MEASUREMENTS

def window_figures(errors_ps, switched, output, volts, first=1):
    """Phase error, net charge and mean pump node voltage of each reference window, named by the
    window's number from the aligned edge.

    The net charge is the up output switch's charge less the down switch's, which is what the model
    fit's charge runs count (into the filter and onto the pump's own output capacitance). The
    output gate pairs' charge is printed beside it. It leaves out the charge that follows the pump
    node onto the switch nodes behind those gates, about 0.09 pF times the window's change of cp_out."""
    if not len(errors_ps) == len(switched) == len(output) == len(volts):
        raise BenchError(f"{len(errors_ps)} phase errors, {len(switched)} and {len(output)} charges and "
                         f"{len(volts)} voltages")
    result = {}
    for window, values in enumerate(zip(errors_ps, switched, output, volts), start=first):
        error, charge, gates, volt = (float(value) for value in values)
        result[f"tencycle_window_{window}_error_ps"] = error
        result[f"tencycle_window_{window}_charge_fc"] = charge * 1e15
        result[f"tencycle_window_{window}_output_fc"] = gates * 1e15
        result[f"tencycle_window_{window}_pump_v"] = volt
    return result


def phase_errors(ref_edges, div_edges):
    """Divider edge less reference edge, nearest divider edge to each reference edge (seconds)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0 or not np.all(np.isfinite(ref_edges)) \
            or not np.all(np.isfinite(div_edges)):
        raise BenchError("phase errors need finite reference and divider edges")
    nearest = div_edges[np.argmin(np.abs(div_edges[None, :] - ref_edges[:, None]), axis=1)]
    return nearest - ref_edges


def judge_corrections(errors_ps, charges, threshold_ps):
    """Judged up and down corrections and those of the wrong sign.

    A divider edge later than the reference edge asks for an up correction (charge into the
    filter), an earlier one for a down correction."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors_ps.shape != charges.shape or errors_ps.ndim != 1 or errors_ps.size == 0:
        raise BenchError(f"{errors_ps.size} phase errors against {charges.size} charges")
    if not (np.all(np.isfinite(errors_ps)) and np.all(np.isfinite(charges))):
        raise BenchError("a phase error or a charge is not a number")
    up = errors_ps >= threshold_ps
    down = errors_ps <= -threshold_ps
    return {
        "up_judged": int(np.count_nonzero(up)),
        "up_wrong": int(np.count_nonzero(up & ~(charges > 0))),
        "down_judged": int(np.count_nonzero(down)),
        "down_wrong": int(np.count_nonzero(down & ~(charges < 0))),
    }


def active_time(time_axis, signal, level, start, stop, high=True):
    """Time within [start, stop] for which a signal is above (or below) a level."""
    inside = (time_axis > start) & (time_axis < stop)
    times = np.concatenate([[start], time_axis[inside], [stop]])
    values = np.interp(times, time_axis, signal) - level
    if not high:
        values = -values
    total = 0.0
    for t0, t1, v0, v1 in zip(times[:-1], times[1:], values[:-1], values[1:]):
        if v0 >= 0 and v1 >= 0:
            total += t1 - t0
        elif v0 > 0 or v1 > 0:
            share = max(v0, v1) / abs(v1 - v0)
            total += share * (t1 - t0)
    return total


def output_current(up_gates, up_node, down_gates, down_node, out):
    """Current into the filter from the pump's two output gate pairs.

    The kit's devices report the size of their channel current only, so each pair's current takes
    the sign of the voltage from its switch node to the output."""
    arrays = [np.asarray(value, dtype=float) for value in (up_gates, up_node, down_gates, down_node, out)]
    if len({array.shape for array in arrays}) != 1 or not all(np.all(np.isfinite(array)) for array in arrays):
        raise BenchError("pump output currents and node voltages do not match")
    up_gates, up_node, down_gates, down_node, out = arrays
    return np.abs(up_gates) * np.sign(up_node - out) + np.abs(down_gates) * np.sign(down_node - out)


def window_charge(time_axis, current, start, stop):
    """Charge carried by a current over a window."""
    if start < time_axis[0] or stop > time_axis[-1]:
        raise BenchError("a charge window lies outside the record")
    inside = (time_axis > start) & (time_axis < stop)
    times = np.concatenate([[start], time_axis[inside], [stop]])
    return float(np.trapezoid(np.interp(times, time_axis, current), times))


def pump_current(charges, widths, span):
    """Slope of switch charge against pulse width over the cycles, so the charge of the switch edges
    drops out; the widths must spread over at least span."""
    charges = np.asarray(charges, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if charges.shape != widths.shape or charges.size < 2 \
            or not (np.all(np.isfinite(charges)) and np.all(np.isfinite(widths))):
        raise BenchError("pump charges and pulse widths do not match")
    if widths.max() - widths.min() < span:
        raise BenchError(f"pulse widths spread over less than {span * 1e9:.1f} ns, too little for the pump current")
    slope, _ = np.polyfit(widths, charges, 1)
    return float(slope)


def verdict(figures_of_run):
    """1 when the ten cycles meet every rule of the locked row, else 0."""
    try:
        passed = (figures_of_run["count_cycles"] >= TEN_CYCLES and figures_of_run["count_errors"] == 0
                  and figures_of_run["up_judged"] >= CORRECTIONS_MIN
                  and figures_of_run["down_judged"] >= CORRECTIONS_MIN
                  and figures_of_run["up_wrong"] == 0 and figures_of_run["down_wrong"] == 0
                  and abs(figures_of_run["start_error_ppm"]) <= START_PPM
                  and abs(figures_of_run["fcount_error_counts"]) <= FCOUNT_ERROR_MAX)
    except KeyError as missing:
        raise BenchError(f"ten-cycle figure {missing} missing") from None
    return int(passed)


def expected_moduli(count):
    from guarsyn.quantizer import Quantizer
    steps, _, _ = Quantizer(FRAC, BREAKPOINT).run(count + len(FORCED))
    # After the list runs out the word in force is the quantizer's latest, one step behind the edge count.
    first = len(FORCED) - 1
    return FORCED + [int(NINT + step) for step in steps[first: first + count - len(FORCED)]]
