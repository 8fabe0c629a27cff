import numpy as np

from guarsyn import model

STEP = 200e-12                             # reference phase step, delay
RESPONSE_TIME = 4e-6                       # compared after the step
BASELINE_TIME = 0.5e-6                     # mean output phase before the step
ALIGNMENTS = range(-2, 3)                  # division cycles by which a modulus record may be shifted


class AgreementError(RuntimeError):
    pass


# OUTPUT PHASE

def output_phase(edges, moduli, ratio, reference_period):
    """Output phase error (s) at each divider edge after the first.

    moduli[j] is taken as the modulus of the division cycle that ends at edges[j + 1]. The oscillator
    has then run sum(moduli) cycles, which an ideal clock at ratio times the reference takes
    sum(moduli) * reference_period / ratio to run. The quantizer's accumulated error cancels, and what
    is left is the phase that the loop gives the oscillator.
    """
    edges = np.asarray(edges, dtype=float)
    moduli = np.asarray(moduli, dtype=float)
    if edges.ndim != 1 or moduli.shape != (edges.size - 1,) or edges.size < 3:
        raise AgreementError(f"{edges.size} divider edges need {edges.size - 1} moduli, got {moduli.size}")
    if np.any(np.diff(edges) <= 0):
        raise AgreementError("divider edges do not rise")
    cycles = np.cumsum(moduli)
    ideal = cycles * reference_period / ratio
    error = (edges[1:] - edges[0]) - ideal
    return edges[1:], error


def aligned_output_phase(edges, moduli, ratio, reference_period, quiet_until):
    """Output phase with the modulus record shifted by the alignment that makes it smoothest.

    A record off by one division cycle leaves steps of several oscillator periods, so the right
    alignment stands out by the spread of the cycle-to-cycle change before quiet_until.
    """
    best = None
    for shift in ALIGNMENTS:
        if shift >= 0:
            trial_edges, trial_moduli = edges[shift:], moduli[:moduli.size - shift] if shift else moduli
        else:
            trial_edges, trial_moduli = edges[:edges.size + shift], moduli[-shift:]
        count = min(trial_edges.size - 1, trial_moduli.size)
        if count < 10:
            continue
        times, error = output_phase(trial_edges[:count + 1], trial_moduli[:count], ratio, reference_period)
        quiet = times < quiet_until
        if np.count_nonzero(quiet) < 10:
            continue
        roughness = float(np.std(np.diff(error[quiet])))
        if best is None or roughness < best[0]:
            best = (roughness, times, error)
    if best is None:
        raise AgreementError("too few divider edges before the step to align the modulus record")
    return best[1], best[2]


def step_response(times, error, step_time):
    """Output phase after the step less its mean over the time before it, at the step's own reference cycles."""
    before = (times >= step_time - BASELINE_TIME) & (times < step_time)
    after = (times >= step_time) & (times < step_time + RESPONSE_TIME)
    if np.count_nonzero(before) < 10 or np.count_nonzero(after) < 10:
        raise AgreementError(f"{np.count_nonzero(before)} edges before and {np.count_nonzero(after)} after "
                             "the step: the run does not cover the comparison")
    return times[after] - step_time, error[after] - np.mean(error[before])


def step_error_pct(first, second, step=STEP, reference_period=1e-8):
    """Largest difference of two step responses, sampled a reference period apart, as a share of the step."""
    (first_time, first_phase), (second_time, second_phase) = first, second
    grid = np.arange(0.0, RESPONSE_TIME - reference_period, reference_period)
    if first_time[-1] < grid[-1] or second_time[-1] < grid[-1]:
        raise AgreementError("a step response ends before the comparison window does")
    difference = np.interp(grid, first_time, first_phase) - np.interp(grid, second_time, second_phase)
    return float(np.max(np.abs(difference)) / step * 100)


# MODEL RUN

def model_settling(parameters, folder, band, table, start_vctrl, phase_error, step_cycle, nint, frac, gain, trim,
                   reference_period=1e-8):
    """The settling run again on the model: the same band curve, codes, start, phase error and step.

    The model runs the fixed-code logic that the settling run has, so the two differ only in their
    analog blocks. Returns the step response and the model's own run summary.
    """
    name = f"vco_band_{band:02d}"
    control = 0b001111                      # bias, pump, quantizer and lock detect on, preset released
    plusargs = [f"+band={band}", f"+gain={gain}", f"+trim={trim}", f"+nint={nint}", f"+frac={frac}", "+preset=0",
                f"+control={control}"]
    # The run goes on until the lock detector has had time to fire, so that lock is judged too.
    stop = max(step_cycle + int(RESPONSE_TIME / reference_period) + 50, 2000)
    text = model.scenario_text(stop, start_vctrl=start_vctrl, phase_error=phase_error, overrides={name: table},
                               actions=[(step_cycle, "phase_step", repr(STEP))])
    result = model.run(parameters, text, folder, logic="standin", plusargs=plusargs)
    trace = result.trace
    if not (trace["flags"][-1] & model.FLAG_LOCKED):
        raise AgreementError("model of the settling run is not locked at its end")
    step_time = float(trace["ref_time"][trace["cycle"] == step_cycle][0]) - STEP
    ratio = nint + frac / (1 << 24)
    around = trace[(trace["cycle"] >= step_cycle - int(2 * BASELINE_TIME / reference_period))
                   & (trace["cycle"] <= step_cycle + int(RESPONSE_TIME / reference_period) + 20)]
    times, error = aligned_output_phase(around["div_time"], around["modulus"][1:], ratio, reference_period,
                                        quiet_until=step_time)
    return step_response(times, error, step_time), result.summary
