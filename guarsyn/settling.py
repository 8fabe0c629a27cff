import numpy as np

from guarsyn import agreement
from guarsyn.benchkit import (FRAC, GAIN_CODE, NINT, REFERENCE, TRIM_CODE, VCTRL_POINTS, BenchError, bench_deck,
                              build_logic, crossings, figures, read_table)

PHASE_ERROR = 1e-9
RELEASE = 3e-9                            # preset released and pump enabled, before the first divider edge
SETTLE_LIMIT = 30e-6                      # a run that never locks ends here
SETTLED_SPAN = 6.5e-6                     # run on after lock, for the three windows below
STEP_AFTER_RELEASE = 5e-6                 # reference phase step, long settled before the windows
SETTLE_STEP = 1e-9                        # every settling figure holds at 1 ns; see doc/failures/loop-ci-timeout.md
WINDOW = 2e-6
FREQUENCY_PPM = 10.0
PHASE_SETTLE_PS = 10.0
LOGIC_BINARY = "logic.vvp"                # the name the deck's d_cosim model loads


# SETTLING RUN WITH THE PHASE-DOMAIN OSCILLATOR AND DIVIDER

def settling_deck(corner, band, table, vset_mid):
    """The settling deck of benches/ at the corner, with the band's fitted curve written into the run
    folder as the phase-domain oscillator's."""
    curve = corner.folder / "settling_curve.spice"
    curve.write_text(curve_text(corner, band, table))
    first_ref = first_reference(table, vset_mid)
    return bench_deck(corner, "loop_settling", run_files={"loop_settling_curve.spice": curve},
                      band=band, trim=TRIM_CODE, gain=GAIN_CODE, vset_mid=f"{vset_mid:.4f}",
                      **{f"start{bit}": ((NINT - 16) >> bit) & 1 for bit in range(4)},
                      reference=f"{REFERENCE:.6g}", first_ref=f"{first_ref:.4e}",
                      step_pulses=step_pulse_count(first_ref), step=f"{agreement.STEP:.4e}",
                      release=f"{RELEASE:.4e}", settle_limit=f"{SETTLE_LIMIT:.4e}",
                      settled_span=f"{SETTLED_SPAN:.4e}", settle_step=f"{SETTLE_STEP:.1e}")


def curve_text(corner, band, table):
    """The divider's rate as the fitted oscillator curve over the modulus in force. Outside the fitted
    range the end segments are extended, so the model keeps its gain there."""
    low_slope = (table[1] - table[0]) / (VCTRL_POINTS[1] - VCTRL_POINTS[0])
    high_slope = (table[-1] - table[-2]) / (VCTRL_POINTS[-1] - VCTRL_POINTS[-2])
    volts = [0.0] + list(VCTRL_POINTS) + [corner.vdd]
    freqs = [table[0] - low_slope * VCTRL_POINTS[0]] + list(table) + [table[-1] + high_slope * (corner.vdd - VCTRL_POINTS[-1])]
    points = ", ".join(f"{v:.3f}, {f:.6e}" for v, f in zip(volts, freqs))
    return (f"* Oscillator curve of band {band} at corner {corner.name}, written by guarsyn.settling for this run\n"
            f"Bfreq divider_rate 0 V = pwl(v(vctrl), {points}) / (16 + 8*v(m3) + 4*v(m2) + 2*v(m1) + v(m0))\n")


def first_reference(table, vset_mid):
    """The reference's first edge: the model starts at phase 0 and its first edge comes half a cycle
    later, and the reference comes PHASE_ERROR after it."""
    return 0.5 * NINT / float(np.interp(vset_mid, VCTRL_POINTS, table)) + PHASE_ERROR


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
XMrx_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 m=5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMrx_cml ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 m=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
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
    build_logic(corner, None, LOGIC_BINARY)
    corner.simulate("settling", settling_deck(corner, band, table, vset_mid))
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
    first_ref = first_reference(table, vset_mid)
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
