import numpy as np

from guarsyn import agreement
from guarsyn.benchkit import (DRIVERS, FRAC, NINT, PUMP_CODES, REFERENCE, VCTRL_POINTS, BenchError, build_logic,
                              crossings, figures, level_sources, logic_models, read_table)

PHASE_ERROR = 1e-9
RELEASE = 3e-9                            # preset released and pump enabled, before the first divider edge
SETTLE_LIMIT = 30e-6                      # a run that never locks ends here
SETTLED_SPAN = 6.5e-6                     # run on after lock, for the three windows below
STEP_AFTER_RELEASE = 5e-6                 # reference phase step, long settled before the windows
SETTLE_STEP = 1e-9                        # every settling figure holds at 1 ns; see doc/failures/loop-ci-timeout.md
WINDOW = 2e-6
FREQUENCY_PPM = 10.0
PHASE_SETTLE_PS = 10.0


# SETTLING RUN WITH THE PHASE-DOMAIN OSCILLATOR AND DIVIDER

def settling_deck(corner, band, table, vset_mid, logic):
    period = 1 / REFERENCE
    # The model starts at phase 0 and its first edge comes half a cycle later.
    first_edge = 0.5 * NINT / (np.interp(vset_mid, VCTRL_POINTS, table))
    # Outside the fitted range the end segments are extended, so the model keeps its gain there.
    low_slope = (table[1] - table[0]) / (VCTRL_POINTS[1] - VCTRL_POINTS[0])
    high_slope = (table[-1] - table[-2]) / (VCTRL_POINTS[-1] - VCTRL_POINTS[-2])
    volts = [0.0] + list(VCTRL_POINTS) + [corner.vdd]
    freqs = [table[0] - low_slope * VCTRL_POINTS[0]] + list(table) + [table[-1] + high_slope * (corner.vdd - VCTRL_POINTS[-1])]
    points = ", ".join(f"{v:.3f}, {f:.6e}" for v, f in zip(volts, freqs))
    first_ref = first_edge + PHASE_ERROR
    step_pulses = step_pulse_count(first_ref)
    return f"""Settling of the loop from the vset_mid preset, with transistor PFD, pump, filter and bias, and a phase-domain oscillator and divider
{corner.includes()}
.options method=trap klu
{DRIVERS}
* SUPPLIES
Vdd vdd 0 {corner.vdd}
Vaux aux 0 {corner.vdd}

* REFERENCE WITH AN INITIAL PHASE ERROR AND A LATER STEP
* The first source gives the edges before the step, and the second one in series the rest, delayed.
Vref ref_early 0 PULSE(0 {corner.vdd} {first_ref:.4e} 40p 40p {period / 2 - 40e-12:.4e} {period:.4e} {step_pulses})
Vref_step ref_src ref_early PULSE(0 {corner.vdd} {first_ref + step_pulses * period + agreement.STEP:.4e} 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
Xref1 ref_src ref_b aux bench_inverter
Xref2 ref_b ref_clk aux bench_inverter

* REGISTER LEVELS
{level_sources(corner, 0, preset_released=False)}
Vrst rst_src 0 PWL(0 0 2n 0 2.05n {corner.vdd})

* PRESET AT VSET_MID, THEN RELEASED
* The pump stays off while the preset holds, as in the start-up sequence, so it cannot pull the tap.
Vpreset1 preset1 0 PWL(0 {corner.vdd} {RELEASE:.3e} {corner.vdd} {RELEASE + 50e-12:.3e} 0)
Vpreset0 preset0 0 0
Vcp_en cp_en 0 PWL(0 0 {RELEASE:.3e} 0 {RELEASE + 50e-12:.3e} {corner.vdd})

* BLOCKS ON TRANSISTORS
Xbias vdd 0 bias_en ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias
Xpfd vdd 0 ref_clk div_clk up upb dn dnb early pfd
Xcp vdd 0 cp_en up upb dn dnb cp_out ib_cp ib_amp {PUMP_CODES} chargepump
Xlf vdd 0 cp_out vctrl preset1 preset0 vset_lo vset_mid vset_hi loopfilter
Cw_cp_out cp_out 0 6f
Cw_vctrl vctrl 0 8f
Cload_early early 0 5f
{receivers()}
{varactor_load(corner, band)}

* PHASE-DOMAIN OSCILLATOR AND DIVIDER
* The divider's output frequency is the fitted oscillator frequency over the modulus in force.
Bfreq divider_rate 0 V = pwl(v(vctrl), {points}) / (16 + 8*v(m3) + 4*v(m2) + 2*v(m1) + v(m0))
.model phase_domain d_osc cntl_array=[0 1e12] freq_array=[0 1e12] duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13
aosc divider_rate div_model phase_domain
* The modulus changes on the model's own edge. A flop of the event simulator does this with no
* delay; the logic's outputs arrive later, as from real flops, and are settled by then.
{modulus_flops()}
.model model_bits dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
abits [m3_d m2_d m1_d m0_d] [m3 m2 m1 m0] model_bits
.model divider_edge dac_bridge out_low=0 out_high={corner.vdd} t_rise=40p t_fall=40p
aedge [div_model] [div_drive] divider_edge
Xdiv1 div_drive div_b vdd bench_inverter
Xdiv2 div_b div_clk vdd bench_inverter
Cw_div_clk div_clk 0 10f

{logic_models(corner, logic)}
.model lock_level dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
alock [locked_d lost_d] [locked lost] lock_level

.ic v(vctrl)={vset_mid:.4f} v(cp_out)={vset_mid:.4f} v(xlf.c1_top)={vset_mid:.4f}

.control
set num_threads=1
* XSPICE would force trtol to 1 and double the time points; the analog default serves here.
set xtrtol=7
save time vctrl ref_clk div_clk locked lost m3 m2 m1 m0

* UNTIL LOCK, THEN THREE WINDOWS MORE
stop when v(locked) > 0.5
tran 10p {SETTLE_LIMIT:.4e} 0 {SETTLE_STEP:.1e}
let now = time[length(time) - 1]
if now < {SETTLE_LIMIT - SETTLED_SPAN:.4e}
  delete all
  let finish = now + {SETTLED_SPAN:.4e}
  stop when time = $&finish
  resume
end
wrdata settling.txt v(vctrl) v(ref_clk) v(div_clk) v(locked) v(lost) v(m3) v(m2) v(m1) v(m0)
.endc
.end
"""


def modulus_flops():
    """Flops that give the phase-domain divider its modulus on its own edge, starting at NINT."""
    lines = []
    for bit in reversed(range(4)):
        start = ((NINT - 16) >> bit) & 1
        lines.append(f".model modulus_flop{bit} d_dff clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 ic={start}")
        lines.append(f"aflop{bit} p{bit}_d div_model null null m{bit}_d m{bit}_n modulus_flop{bit}")
    return "\n".join(lines)


def receivers():
    """Diode loads for the bias outputs that feed blocks outside this run."""
    return """XMrx_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 m=5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMrx_cml ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 m=2 ad=1.16 as=1.16 pd=5.16 ps=5.16"""


def varactor_load(corner, band):
    """The oscillator block with its tail off, so that vctrl sees the varactors of the band in use."""
    bits = " ".join(f"{corner.vdd if (band >> bit) & 1 else 0}" for bit in reversed(range(5)))
    return "\n".join([
        "* VARACTOR LOAD",
        "* The oscillator block is placed with no tail current and its tank held at mid-rail, so vctrl",
        "* carries the varactors' small-signal load while the phase-domain model stands in for the tank.",
        f"Vtank_mid tank_mid 0 {corner.vdd / 2}",
        "Vvco_off vco_off 0 {}".format(corner.vdd),
        "Xvco_load vdd 0 vctrl band_load4 band_load3 band_load2 band_load1 band_load0 tank_mid tank_mid vco_off vco",
    ] + [f"Vband_load{bit} band_load{bit} 0 {value}" for bit, value in zip(reversed(range(5)), bits.split())])


def step_pulse_count(first_ref):
    """Reference edges before the phase step."""
    return int(np.ceil((RELEASE + STEP_AFTER_RELEASE - first_ref) * REFERENCE))


def vset_mid_at(corner):
    """The bias block's vset_mid tap at the corner, from its own operating point."""
    deck = f"""Operating point of the bias block and its vset taps
{corner.includes()}
Vdd vdd 0 {corner.vdd}
Vbias_en bias_en 0 {corner.vdd}
Xbias vdd 0 bias_en ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias
{receivers()}
XMrx_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMrx_amp ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
.control
set num_threads=1
op
let tap = v(vset_mid)
echo "vset_mid_v = $&tap"
.endc
.end
"""
    values = figures(corner.simulate("vset_mid", deck))
    if "vset_mid_v" not in values:
        raise BenchError("bias operating point printed no vset_mid_v")
    return values["vset_mid_v"]


def band_at_preset(tables, target, vset_mid):
    """Band whose frequency at vset_mid lies nearest the target, as the band search picks it."""
    band = min(tables, key=lambda code: abs(np.interp(vset_mid, VCTRL_POINTS, tables[code]) - target))
    table = tables[band]
    if not (table.min() < target < table.max()):
        raise BenchError(f"band {band}, nearest at vset_mid, does not reach {target / 1e9:.4f} GHz "
                         "inside the usable control range")
    return band, table


def settling(corner, tables):
    target = (NINT + FRAC / (1 << 24)) * REFERENCE
    vset_mid = vset_mid_at(corner)
    band, table = band_at_preset(tables, target, vset_mid)
    start_hz = float(np.interp(vset_mid, VCTRL_POINTS, table))
    logic = build_logic(corner, None)
    corner.simulate("settling", settling_deck(corner, band, table, vset_mid, logic))
    names = ["vctrl", "ref", "div", "locked", "lost", "m3", "m2", "m1", "m0"]
    time_axis, wave = read_table(corner.folder / "settling.txt", names)
    ref_edges = crossings(time_axis, wave["ref"], corner.vdd / 2)
    div_edges = crossings(time_axis, wave["div"], corner.vdd / 2)
    lock_rise = crossings(time_axis, wave["locked"], 0.5)
    lock_fall = crossings(time_axis, wave["locked"], 0.5, rising=False)
    locked_at_end = wave["locked"][-1] > 0.5
    lock_time = float(lock_rise[0]) - RELEASE if lock_rise.size else np.nan
    held = locked_at_end and lock_rise.size == 1 and lock_fall.size == 0

    # MEAN OUTPUT FREQUENCY
    # Oscillator cycles between two divider edges are the moduli in force, so the output frequency
    # over the last window is their sum over the time between the edges.
    end = time_axis[-1]
    target = (NINT + FRAC / (1 << 24)) * REFERENCE
    edges = div_edges[div_edges >= end - WINDOW]
    if edges.size < 50:
        raise BenchError(f"settling run: {edges.size} divider edges in the last window")
    modulus = 16 + sum(weight * (wave[f"m{bit}"] > 0.5) for bit, weight in zip((3, 2, 1, 0), (8, 4, 2, 1)))
    in_force = np.interp(edges[:-1] + 2e-9, time_axis, modulus)
    cycles = float(np.sum(np.round(in_force)))
    frequency_ppm = (cycles / (edges[-1] - edges[0]) / target - 1) * 1e6

    # MODEL AGAINST ITS FITTED CURVE
    # The same mean taken from vctrl through the fitted curve shows the phase-domain model's own
    # integration error, which moves the locked vctrl slightly off the curve.
    order = np.argsort(VCTRL_POINTS)
    mask = time_axis >= edges[0]
    curve = np.interp(wave["vctrl"][mask], VCTRL_POINTS[order], table[order])
    curve_ppm = (np.trapezoid(curve, time_axis[mask]) / (time_axis[-1] - edges[0]) / target - 1) * 1e6

    # MEAN PHASE ERROR IN THE LAST THREE WINDOWS
    means = []
    for index in range(3):
        low, high = end - (index + 1) * WINDOW, end - index * WINDOW
        refs = ref_edges[(ref_edges > low) & (ref_edges <= high)]
        divs = np.array([div_edges[np.argmin(np.abs(div_edges - ref))] for ref in refs])
        means.append(np.mean(divs - refs) * 1e12)
    phase_spread = float(np.ptp(means))

    # RESPONSE TO THE REFERENCE STEP
    first_ref = 0.5 * NINT / start_hz + PHASE_ERROR
    step_time = first_ref + step_pulse_count(first_ref) / REFERENCE
    around = div_edges[div_edges > step_time - 2 * agreement.BASELINE_TIME]
    moduli = np.round(np.interp(around[:-1] + 2e-9, time_axis, modulus))
    try:
        times, error = agreement.aligned_output_phase(around, moduli, NINT + FRAC / (1 << 24), 1 / REFERENCE,
                                                      quiet_until=step_time)
        response = agreement.step_response(times, error, step_time)
    except agreement.AgreementError as problem:
        raise BenchError(f"settling run: {problem}") from None
    figures_of_run = {
        "settling_band": band,
        "settling_vset_mid_v": vset_mid,
        "settling_start_error_ppm": (start_hz / target - 1) * 1e6,
        "settling_run_us": end * 1e6,
        "lock_time_us": lock_time * 1e6,
        "lock_held": int(held),
        "frequency_error_ppm": frequency_ppm,
        "model_curve_error_ppm": curve_ppm,
        "phase_mean_ps": means[0],
        "phase_settle_ps": phase_spread,
        "step_final_ps": float(np.mean(response[1][-50:])) * 1e12,
    }
    return figures_of_run, {"band": band, "table": table, "response": response, "vset_mid": vset_mid,
                            "step_cycle": step_pulse_count(first_ref)}
