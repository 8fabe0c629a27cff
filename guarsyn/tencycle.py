import numpy as np

from guarsyn.benchkit import (BREAKPOINT, DRIVERS, FRAC, NINT, PUMP_CODES, REFERENCE, VCTRL_POINTS, BenchError,
                              build_logic, control_for, crossings, figures, level_sources, logic_models, pick_band,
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
UP_SWITCH = "@m.xtop.xcp.xmup_out.msky130_fd_pr__pfet_01v8_lvt[id]"
DOWN_SWITCH = "@m.xtop.xcp.xmdown_out.msky130_fd_pr__nfet_01v8[id]"
UP_GATES = ("@m.xtop.xcp.xmup_enable_p.msky130_fd_pr__pfet_01v8_lvt[id] "
            "@m.xtop.xcp.xmup_enable_n.msky130_fd_pr__nfet_01v8[id]")
DOWN_GATES = ("@m.xtop.xcp.xmdown_enable_n.msky130_fd_pr__nfet_01v8[id] "
              "@m.xtop.xcp.xmdown_enable_p.msky130_fd_pr__pfet_01v8_lvt[id]")


# TEN CYCLES ON TRANSISTORS

def ten_cycle_deck(corner, band, vctrl, logic, start, reference_delay, preroll_only=False):
    stop_guess = PREROLL if preroll_only else PREROLL + (TEN_CYCLES + 3) / REFERENCE
    count_pins = " ".join(f"count{bit}" for bit in reversed(range(12)))
    return f"""Ten reference cycles of the whole loop on transistors, started in lock
{corner.includes(parents=("divider", "guarsyn"))}
.options method=trap
{DRIVERS}
* SUPPLIES
Vdd vdd 0 {corner.vdd}
Vaux aux 0 {corner.vdd}

* REFERENCE, HELD LOW UNTIL ALIGNED
Vref ref_src 0 PULSE(0 {corner.vdd} 1 40p 40p 4.96n 10n)
Xref1 ref_src ref_b aux bench_inverter
Xref2 ref_b ref_clk aux bench_inverter

* REGISTER LEVELS
{level_sources(corner, band)}
Vcp_en cp_en 0 PWL(0 0 1 0)
Vfcount_en fcount_en 0 0
Vfcount_clear fcount_clear 0 {corner.vdd}
Vrst rst_src 0 PWL(0 0 1 0)

{logic_models(corner, logic)}
.model from_logic dac_bridge out_low=0 out_high={corner.vdd} t_rise=50p t_fall=50p
abridge_out [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] from_logic

* SYNTHESIZER
Xtop vdd 0 ref_clk clk_out clk_outb bias_en cp_en p3 p2 p1 p0 band4 band3 band2 band1 band0
+ {PUMP_CODES} preset1 preset0 fcount_en fcount_clear
+ {count_pins} div_clk early guarsyn
Xload_out clk_out aux next_stage
Xload_outb clk_outb aux next_stage
Cload_early early 0 5f

* START FROM THE BLOCKS' OWN OPERATING POINTS
* Every node but the coil's is held at its block's value, so the operating point only solves the
* devices' inner nodes; the whole deck finds no DC solution of its own at ff. uic is not used
* because it leaves the kit's inner MOS body nodes at 0 V, and the first time step then fails.
* The tank starts balanced, with no current in the coil, and opposite offsets on the varactor
* gates give it a small differential kick.
{start}

.control
set num_threads=1
save time xtop.tankp xtop.tankn div_clk ref_clk xtop.cp_out xtop.vctrl xtop.xlf.c1_top vdd#branch
save xtop.upb xtop.dn xtop.xcp.up_switch xtop.xcp.down_switch {UP_SWITCH} {DOWN_SWITCH} {UP_GATES} {DOWN_GATES}
{'' if preroll_only else f'stop when time = {PREROLL}'}
tran 1p {stop_guess:.4e} 0 5p

* OSCILLATOR AFTER THE PRE-ROLL
let vd = v(xtop.tankp) - v(xtop.tankn)
meas tran crossing_first WHEN vd=0 RISE=1 FROM={PREROLL - 6e-9}
meas tran crossing_last WHEN vd=0 RISE=11 FROM={PREROLL - 6e-9}
let vco_period = (crossing_last - crossing_first)/10
let vco_hz = 1/vco_period
meas tran vctrl_end AVG v(xtop.vctrl) FROM={PREROLL - 6e-9} TO={PREROLL}
echo "preroll_vco_hz = $&vco_hz"
echo "preroll_vctrl_v = $&vctrl_end"
{'quit 0' if preroll_only else ''}

* ALIGN THE REFERENCE WITH THE DIVIDER
meas tran divider_edge WHEN v(div_clk)={corner.vdd / 2} RISE=1 FROM={PREROLL - 12e-9}
let divider_period = {NINT}*vco_period
let reference_period = {1 / REFERENCE}
let aligned = divider_edge + ceil(({PREROLL} + 2n - divider_edge)/divider_period)*divider_period
let high_time = reference_period/2 - 40p
let source_edge = aligned - {reference_delay:.4e}
alter @vref[pulse] = [ 0 {corner.vdd} $&source_edge 40p 40p $&high_time $&reference_period ]
let release = aligned - 3n
let release_end = release + 50p
alter @vrst[pwl] = [ 0 0 $&release 0 $&release_end {corner.vdd} ]
* The down flop has been set since the pre-roll, which held the reference low, so the pump is
* enabled only after the first aligned edge has reset the phase detector.
let enable = aligned + 1n
let enable_end = enable + 50p
alter @vcp_en[pwl] = [ 0 0 $&enable 0 $&enable_end {corner.vdd} ]
let finish = aligned + {TEN_CYCLES + 0.6}*reference_period
echo "ten-cycle start $&aligned s, reference period $&reference_period s"
stop when time = $&finish
resume

let up_gates = {" + ".join(UP_GATES.split())}
let down_gates = {" + ".join(DOWN_GATES.split())}
wrdata tencycle.txt v(xtop.tankp,xtop.tankn) v(div_clk) v(ref_clk) v(xtop.cp_out) v(xtop.vctrl) v(xtop.xlf.c1_top) i(vdd)
+ v(xtop.upb) v(xtop.dn) {UP_SWITCH} {DOWN_SWITCH} up_gates down_gates v(xtop.xcp.up_switch) v(xtop.xcp.down_switch)
echo "aligned_s = $&aligned"
echo "reference_period_s = $&reference_period"
.endc
.end
"""


def ten_cycles(corner, tables, band, vctrl):
    logic = build_logic(corner, FORCED)
    target = (NINT + FRAC / (1 << 24)) * REFERENCE
    delay = reference_delay(corner)

    # PRESET FROM A PRE-ROLL
    # The whole deck loads the tank more than the oscillator bench does, so a short pre-roll
    # measures the offset. The band and preset are then chosen again on the shifted curves, and
    # the small drift of vctrl during the pre-roll is taken off the preset.
    points, first = pre_roll(corner, "preroll", band, vctrl, logic, delay)
    end = first["preroll_vctrl_v"]
    expected = float(np.interp(end, VCTRL_POINTS, tables[band]))
    if abs(end - vctrl) > PREROLL_VCTRL_V or abs(first["preroll_vco_hz"] / expected - 1) > PREROLL_FREQUENCY:
        raise BenchError(f"pre-roll ended at vctrl {end:.3f} V for a preset of {vctrl:.3f} V and "
                         f"{first['preroll_vco_hz'] / 1e9:.4f} GHz against {expected / 1e9:.4f} GHz on the "
                         "bench's curve: the deck's operating point is not the preset one")
    offset = first["preroll_vco_hz"] - expected
    shifted_band, shifted = pick_band(tables, target, offset)
    corrected = control_for(shifted, target) - (end - vctrl)

    # SECOND PRE-ROLL IN A NEW BAND
    # The tank load moves each band by a slightly different share, so an offset measured in one band
    # leaves the next one up to about a hundred ppm off. The offset is measured again in the new band.
    if shifted_band != band:
        _, second = pre_roll(corner, "preroll_band", shifted_band, corrected, logic, delay)
        drift = second["preroll_vctrl_v"] - corrected
        curve = tables[shifted_band] + (second["preroll_vco_hz"]
                                        - float(np.interp(second["preroll_vctrl_v"], VCTRL_POINTS,
                                                          tables[shifted_band])))
        corrected = control_for(curve, target) - drift

    # TEN CYCLES
    if shifted_band != band:
        points = block_operating_points(corner, shifted_band, corrected, NINT)
    start = ic_lines(initial_conditions(points, corrected))
    log = corner.simulate("tencycle", ten_cycle_deck(corner, shifted_band, corrected, logic, start, delay))
    values = figures(log)
    for key in ("aligned_s", "reference_period_s", "preroll_vco_hz"):
        if key not in values:
            raise BenchError(f"ten-cycle run printed no {key}")
    names = ["tank", "div", "ref", "cp_out", "vctrl", "c1", "supply", "upb", "dn", "up_switch", "down_switch",
             "up_gates", "down_gates", "up_node", "down_node"]
    time_axis, wave = read_table(corner.folder / "tencycle.txt", names)
    result = judge_waves(time_axis, wave, values["aligned_s"], values["reference_period_s"], corner.vdd)
    result.update({
        "deck_offset_ppm": offset / target * 1e6,
        "preroll_drift_v": end - vctrl,
        "reference_delay_ps": delay * 1e12,
        "tencycle_band": shifted_band,
        "preset_v": corrected,
        "start_error_ppm": (values["preroll_vco_hz"] / target - 1) * 1e6,
        "end_error_ppm": (result["vco_end_ghz"] * 1e9 / target - 1) * 1e6,
    })
    result["tencycle_ok"] = verdict(result)
    return result


def pre_roll(corner, name, band, vctrl, logic, delay):
    """Block operating points at the preset and a pre-roll from them; the points and the printed figures."""
    points = block_operating_points(corner, band, vctrl, NINT)
    start = ic_lines(initial_conditions(points, vctrl))
    values = figures(corner.simulate(name, ten_cycle_deck(corner, band, vctrl, logic, start, delay,
                                                          preroll_only=True)))
    if "preroll_vco_hz" not in values or "preroll_vctrl_v" not in values:
        raise BenchError(f"{name}: no oscillator frequency or control voltage printed")
    return points, values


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
        "power_mw": supply * vdd * 1e3,
        "vctrl_start_v": float(np.mean(wave["vctrl"][first])),
        "vctrl_end_v": float(np.mean(wave["vctrl"][last])),
        "c1_drift_mv": float(np.mean(wave["c1"][last]) - np.mean(wave["c1"][first])) * 1e3,
        "vco_end_ghz": 1e-9 / ((vco_edges[-1] - vco_edges[-41]) / 40),
    }


# MEASUREMENTS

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
                  and abs(figures_of_run["start_error_ppm"]) <= START_PPM)
    except KeyError as missing:
        raise BenchError(f"ten-cycle figure {missing} missing") from None
    return int(passed)


def expected_moduli(count):
    from guarsyn.quantizer import Quantizer
    steps, _, _ = Quantizer(FRAC, BREAKPOINT).run(count + len(FORCED))
    # After the list runs out the word in force is the quantizer's latest, one step behind the edge count.
    first = len(FORCED) - 1
    return FORCED + [int(NINT + step) for step in steps[first: first + count - len(FORCED)]]
