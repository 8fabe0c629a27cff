import numpy as np

from guarsyn.benchkit import (BREAKPOINT, DRIVERS, FRAC, NINT, PUMP_CODES, REFERENCE, VCTRL_POINTS, BenchError,
                              control_for, crossings, figures, level_sources, logic_models, pick_band, read_table,
                              build_logic)

FORCED = [24, 24, 19, 29, 19, 24, 23]     # then the quantizer's own words
PREROLL = 30e-9
PREROLL_VCTRL_V = 0.05                    # the pre-roll must hold vctrl this near its .ic value
PREROLL_FREQUENCY = 0.03                  # and run within this share of the bench's curve
TEN_CYCLES = 10
CHARGE_SIGN_MIN_PS = 30.0                 # phase errors smaller than this are not judged for sign
FILTER_CAPS = (50e-12, 1.5e-12, 1.0e-12)  # C1, C2, C3 with the varactor


# TEN CYCLES ON TRANSISTORS

def ten_cycle_deck(corner, band, vctrl, logic, preroll_only=False):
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

.ic v(xtop.vctrl)={vctrl:.4f} v(xtop.cp_out)={vctrl:.4f} v(xtop.xlf.c1_top)={vctrl:.4f}
.ic v(xtop.tankp)={corner.vdd / 2 + 0.2:.3f} v(xtop.tankn)={corner.vdd / 2 - 0.2:.3f}

.control
set num_threads=1
save time xtop.tankp xtop.tankn div_clk ref_clk xtop.cp_out xtop.vctrl xtop.xlf.c1_top vdd#branch
{'' if preroll_only else f'stop when time = {PREROLL}'}
* Should the stepping methods fail, the operating point by transient is kept short, so that a
* deck with no operating point stops in minutes; the pre-roll check then rejects its state.
optran 1 1 1 100p 60n 0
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
alter @vref[pulse] = [ 0 {corner.vdd} $&aligned 40p 40p $&high_time $&reference_period ]
let release = aligned - 3n
let release_end = release + 50p
alter @vrst[pwl] = [ 0 0 $&release 0 $&release_end {corner.vdd} ]
let enable = aligned - 2n
let enable_end = enable + 50p
alter @vcp_en[pwl] = [ 0 0 $&enable 0 $&enable_end {corner.vdd} ]
let finish = aligned + {TEN_CYCLES + 0.6}*reference_period
echo "ten-cycle start $&aligned s, reference period $&reference_period s"
stop when time = $&finish
resume

wrdata tencycle.txt v(xtop.tankp,xtop.tankn) v(div_clk) v(ref_clk) v(xtop.cp_out) v(xtop.vctrl) v(xtop.xlf.c1_top) i(vdd)
echo "aligned_s = $&aligned"
echo "reference_period_s = $&reference_period"
.endc
.end
"""


def ten_cycles(corner, tables, band, vctrl):
    logic = build_logic(corner, FORCED)

    # PRESET FROM A PRE-ROLL
    # The whole deck loads the tank more than the oscillator bench does, so a short pre-roll
    # measures the offset. The band and preset are then chosen again on the shifted curves, and
    # the small drift of vctrl during the pre-roll is taken off the preset.
    target = (NINT + FRAC / (1 << 24)) * REFERENCE
    first = figures(corner.simulate("preroll", ten_cycle_deck(corner, band, vctrl, logic, preroll_only=True)))
    if "preroll_vco_hz" not in first or "preroll_vctrl_v" not in first:
        raise BenchError("pre-roll printed no oscillator frequency or control voltage")
    end = first["preroll_vctrl_v"]
    expected = float(np.interp(end, VCTRL_POINTS, tables[band]))
    if abs(end - vctrl) > PREROLL_VCTRL_V or abs(first["preroll_vco_hz"] / expected - 1) > PREROLL_FREQUENCY:
        raise BenchError(f"pre-roll ended at vctrl {end:.3f} V for a preset of {vctrl:.3f} V and "
                         f"{first['preroll_vco_hz'] / 1e9:.4f} GHz against {expected / 1e9:.4f} GHz on the "
                         "bench's curve: the deck's operating point is not the preset one")
    offset = first["preroll_vco_hz"] - expected
    band, shifted = pick_band(tables, target, offset)
    corrected = control_for(shifted, target) - (end - vctrl)

    log = corner.simulate("tencycle", ten_cycle_deck(corner, band, corrected, logic))
    values = figures(log)
    for key in ("aligned_s", "reference_period_s", "preroll_vco_hz"):
        if key not in values:
            raise BenchError(f"ten-cycle run printed no {key}")
    names = ["tank", "div", "ref", "cp_out", "vctrl", "c1", "supply"]
    time_axis, wave = read_table(corner.folder / "tencycle.txt", names)
    start = values["aligned_s"] - 1e-9
    period = values["reference_period_s"]
    stop = start + TEN_CYCLES * period

    vco_edges = crossings(time_axis, wave["tank"], 0.0)
    div_edges = crossings(time_axis, wave["div"], corner.vdd / 2)
    ref_edges = crossings(time_axis, wave["ref"], corner.vdd / 2)
    div_edges = div_edges[(div_edges > start - period) & (div_edges < stop + period)]
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < stop)]
    if ref_edges.size < TEN_CYCLES:
        raise BenchError(f"ten-cycle run: {ref_edges.size} reference edges, expected {TEN_CYCLES}")

    # COUNTS
    # The first word goes out at the release, before the aligned edge, and is counted from that
    # edge on: the divider counts a word written after one edge in the cycle after the next.
    release = values["aligned_s"] - 3e-9
    edges = div_edges[div_edges > release]
    counts = [int(np.count_nonzero((vco_edges > a) & (vco_edges <= b))) for a, b in zip(edges[:-1], edges[1:])]
    expected = expected_moduli(len(counts))
    misses = sum(count != word for count, word in zip(counts, expected))

    # CORRECTION SIGN
    c1, c2, c3 = FILTER_CAPS
    charge_checked = 0
    charge_wrong = 0
    errors_ps = []
    for index, ref in enumerate(ref_edges[:TEN_CYCLES]):
        div = div_edges[np.argmin(np.abs(div_edges - ref))]
        error_ps = (div - ref) * 1e12
        errors_ps.append(error_ps)
        before, after = ref - 2e-9, ref + period - 2e-9
        charge = sum(cap * (np.interp(after, time_axis, wave[node]) - np.interp(before, time_axis, wave[node]))
                     for cap, node in zip((c1, c2, c3), ("c1", "cp_out", "vctrl")))
        if abs(error_ps) >= CHARGE_SIGN_MIN_PS:
            charge_checked += 1
            charge_wrong += int(np.sign(charge) != np.sign(error_ps))
    window = (time_axis >= ref_edges[0]) & (time_axis <= ref_edges[0] + TEN_CYCLES * period)
    supply = -np.trapezoid(wave["supply"][window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0])
    return {
        "deck_offset_ppm": offset / target * 1e6,
        "preroll_drift_v": end - vctrl,
        "tencycle_band": band,
        "preset_v": corrected,
        "start_error_ppm": (values["preroll_vco_hz"] / target - 1) * 1e6,
        "count_cycles": len(counts),
        "count_errors": misses,
        "charge_checked": charge_checked,
        "charge_sign_errors": charge_wrong,
        "phase_error_max_ps": float(np.max(np.abs(errors_ps))),
        "power_mw": supply * corner.vdd * 1e3,
        "vco_ghz": 1e-9 / ((vco_edges[-1] - vco_edges[-41]) / 40),
    }


def expected_moduli(count):
    from guarsyn.quantizer import Quantizer
    steps, _, _ = Quantizer(FRAC, BREAKPOINT).run(count + len(FORCED))
    # After the list runs out the word in force is the quantizer's latest, one step behind the edge count.
    first = len(FORCED) - 1
    return FORCED + [int(NINT + step) for step in steps[first: first + count - len(FORCED)]]
