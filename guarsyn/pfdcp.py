import argparse
import importlib.util
import math
import re
import sys
import time

import numpy as np

from guarsyn.benchkit import NINT, REFERENCE, ROOT, BenchError, Corner, bench_deck, bisect_rising, figures
from guarsyn.quantizer import Quantizer

DECK = "pfdcp"
PUMP_TRIM = ROOT / "rtl/pump_trim.sv"
LOGIC_TOP = ROOT / "rtl/guarsyn_logic.sv"
CODES_TOP = 31
ESTIMATE_LSB = 256                        # tracker and trim steps a period
ESTIMATE_DITHER = 1                       # the tracker's estimate walks one step either side of b
WORDS = (0x000400, 0x004000)              # the loop bench's word and the fit's memory word
SEQUENCE_START = 1024                     # quantizer cycles from reset before the record
SEQUENCE_CYCLES = 1 << 14
LOCK_SEARCH_PS = 300.0                    # the lock phase is sought within this of zero
EXTRA_CYCLES = 7                          # last code of run 2: kink pair, near phase three times, far pair
LOCK_STEP_PS = 4.2                        # lock phase a trim code at tt, as the deck's lock_step
CENTRE_MARGIN = 3                         # codes each side of run 2's centre beyond the band the trim holds


# TRIM SETTINGS

def trim_settings(trim_text, top_text):
    """Target and Deadband of pump_trim, in tracker steps, from the defaults in its source. The top
    level must not set them, since the bench reads only the defaults."""
    values = {}
    for name in ("Target", "Deadband"):
        match = re.search(rf"\b{name}\s*=\s*(-?)\s*(?:\d+\s*'s?d)?\s*(\d+)\b", trim_text)
        if not match:
            raise BenchError(f"pump_trim: no default for {name}")
        values[name] = int(match.group(2)) * (-1 if match.group(1) else 1)
        if re.search(rf"\.{name}\s*\(", top_text):
            raise BenchError(f"guarsyn_logic sets {name} of pump_trim, which the bench does not read")
    if values["Deadband"] < 0:
        raise BenchError("pump_trim: negative deadband")
    return values["Target"], values["Deadband"]


def zero_window(deadband):
    """Codes that run 2 takes below and above its centre: the trim's band with the estimate's dither, in
    codes at tt, and the margin for a centre off by mismatch."""
    period_ps = 1e12 / (NINT * REFERENCE)
    reach_ps = (deadband + ESTIMATE_DITHER) * period_ps / ESTIMATE_LSB
    each = math.ceil(reach_ps / LOCK_STEP_PS) + CENTRE_MARGIN
    return each, each


# LOG READING

def need(values, name):
    if name not in values:
        raise BenchError(f"{DECK}: no figure {name} in the log")
    return values[name]


def run_cycles(values, stage):
    """Each counted cycle of a run: code, phase error at the pins (ps), charge (fC), arbiter decision
    and the reset's delay after the later edge (ps)."""
    count = need(values, f"run_{stage}_cycles")
    if count < 1 or count != int(count):
        raise BenchError(f"{DECK}: run {stage} has {count:g} cycles")
    cycles = []
    for cycle in range(1, int(count) + 1):
        prefix = f"run_{stage}_{cycle}_"
        code = need(values, prefix + "code")
        if code != int(code) or not 0 <= code <= CODES_TOP:
            raise BenchError(f"{DECK}: run {stage} cycle {cycle} ran at trim code {code:g}")
        early = need(values, prefix + "early")
        if early not in (-1, 0, 1):
            raise BenchError(f"{DECK}: run {stage} cycle {cycle} has early {early:g}")
        cycles.append({"code": int(code), "phase": need(values, prefix + "phase_ps"),
                       "charge": need(values, prefix + "charge_fc"), "early": int(early),
                       "reset": need(values, prefix + "reset_ps")})
    return cycles


def trials(values):
    count = need(values, "trials")
    if count < 1 or count != int(count):
        raise BenchError(f"{DECK}: {count:g} arbiter trials")
    found = []
    for trial in range(1, int(count) + 1):
        early = need(values, f"trial_{trial}_early")
        if early not in (-1, 0, 1):
            raise BenchError(f"{DECK}: arbiter trial {trial} has early {early:g}")
        found.append((need(values, f"trial_{trial}_phase_ps"), int(early)))
    return found


# TRIM SWEEP

def null_code(codes, charges):
    """Code at which the charge at zero phase error first changes sign, between the codes swept, or
    the end code nearer zero charge where it never does."""
    codes, charges = np.asarray(codes, dtype=float), np.asarray(charges, dtype=float)
    if codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise BenchError(f"{DECK}: the trim sweep's codes do not rise")
    for index in range(codes.size - 1):
        low, high = charges[index], charges[index + 1]
        if low <= 0 < high:
            return float(codes[index] + (codes[index + 1] - codes[index]) * -low / (high - low))
    return float(codes[0] if charges[0] > 0 else codes[-1])


# ZERO-CHARGE RUN

def memory_ratio(first, opposite, second, phase_slope=0.0, phase_gap=0.0):
    """The one-cycle memory m of Q[k] = T[k] - m (T[k] + Q[k-1]) from a phase error run twice around
    its opposite: the first run follows the cycle before (given as first = (charge, charge before)),
    the second follows the opposite. phase_slope times phase_gap takes out the small difference
    between the two runs' phase errors."""
    charge_first, before_first = first
    gap = opposite - before_first
    if abs(gap) < 1.0:
        raise BenchError(f"{DECK}: the memory cycles carry too little charge ({gap:.3g} fC)")
    return (charge_first - (second - phase_slope * phase_gap)) / gap


def table_charges(cycles, ratio):
    """Each cycle's charge as the pump would give it after a cycle of the opposite sign and equal size,
    T[k] = (Q[k] + m Q[k-1]) / (1 - m). A cycle that follows a code change comes after a spell
    without edges and takes Q[k-1] = 0."""
    table = []
    for index, cycle in enumerate(cycles):
        before = cycles[index - 1]["charge"] if index and cycles[index - 1]["code"] == cycle["code"] else 0.0
        table.append((cycle["charge"] + ratio * before) / (1 - ratio))
    return table


def zero_crossing(phase_low, charge_low, phase_high, charge_high):
    """Phase at which the straight line through two (phase, charge) points has zero charge."""
    if not phase_high > phase_low:
        raise BenchError(f"{DECK}: the zero-charge pair is not in phase order ({phase_low:g}, {phase_high:g} ps)")
    if not charge_high > charge_low:
        raise BenchError(f"{DECK}: the charge does not rise from {phase_low:g} to {phase_high:g} ps "
                         f"({charge_low:g} to {charge_high:g} fC)")
    return phase_low + (phase_high - phase_low) * -charge_low / (charge_high - charge_low)


def arbiter_flip(points):
    """Phase error at which early changes its decision, from (phase, early) points in any order: midway
    between the highest phase that left early low and the lowest that left it high, or an undecided
    point between them, which sits on the flip."""
    low = [phase for phase, early in points if early == 0]
    high = [phase for phase, early in points if early == 1]
    if not low or not high:
        raise BenchError(f"{DECK}: the arbiter's decisions do not bracket its flip")
    below, above = max(low), min(high)
    if not below < above:
        raise BenchError(f"{DECK}: early is high at {above:g} ps and low at {below:g} ps, so its flip is not one phase")
    undecided = [phase for phase, early in points if early == -1 and below < phase < above]
    if undecided:
        return float(np.mean(undecided))
    return 0.5 * (below + above)


def pump_kink(minus, plus):
    """The pump's kink from the reset's delay after the later edge on each side of it: the phase at
    which the reset would follow either edge at once, where the asymptotes of its delay meet."""
    (phase_minus, reset_minus), (phase_plus, reset_plus) = minus, plus
    if not phase_minus < 0 < phase_plus:
        raise BenchError(f"{DECK}: the kink cycles do not lie on both sides of zero ({phase_minus:g}, {phase_plus:g} ps)")
    return reset_minus - reset_plus


def curve_value(phases, charges, phase):
    """Piecewise-linear charge curve, extended by its end segments."""
    phases, charges = np.asarray(phases, dtype=float), np.asarray(charges, dtype=float)
    inside = np.interp(phase, phases, charges)
    low = charges[0] + (phase - phases[0]) * (charges[1] - charges[0]) / (phases[1] - phases[0])
    high = charges[-1] + (phase - phases[-1]) * (charges[-1] - charges[-2]) / (phases[-1] - phases[-2])
    return np.where(phase < phases[0], low, np.where(phase > phases[-1], high, inside))


def lock_phase(curve, offset, extra_slope, t, period_ps):
    """Mean phase error phi0 (ps) at which the mean charge over the quantizer's phase errors t (output
    periods) is zero, for the curve (phases, charges) moved by offset (fC) and by extra_slope (fC/ps)
    on the up side."""
    phases, charges = curve

    def mean_charge(phi):
        error = phi + np.asarray(t) * period_ps
        return float(np.mean(curve_value(phases, charges, error) + offset + extra_slope * np.maximum(error, 0.0)))

    low, high = -LOCK_SEARCH_PS, LOCK_SEARCH_PS
    if not mean_charge(low) < 0 < mean_charge(high):
        raise BenchError(f"{DECK}: the mean charge does not change sign within {LOCK_SEARCH_PS:g} ps")
    return bisect_rising(mean_charge, low, high)


def held_codes(codes, estimates, target, deadband, window):
    """Codes at which the trim can hold still: the estimate (tracker steps) within the deadband of the
    target, with the estimate's dither. The estimate rises with the code over the codes run, though
    the trim's binary cells can make one step fall under mismatch. Where no code lies inside, the trim
    hunts between the two codes of each step across the target. Where the target lies beyond every
    code measured, the trim rests at the end of its range. A result that may reach beyond the codes
    measured is undecided."""
    codes = list(codes)
    estimates = np.asarray(estimates, dtype=float)
    if len(codes) < 2 or not estimates[-1] > estimates[0]:
        raise BenchError(f"{DECK}: the breakpoint estimate does not rise with the trim code")
    reach = deadband + ESTIMATE_DITHER
    held = [code for code, estimate in zip(codes, estimates) if abs(estimate - target) <= reach]
    if not held:
        side = estimates > target
        crossings = [index for index in range(len(codes) - 1) if side[index] != side[index + 1]]
        if crossings:
            held = sorted({codes[index + step] for index in crossings for step in (0, 1)})
        elif side[0]:
            held = [codes[0]]
        else:
            held = [codes[-1]]
    first, last = window
    if (held[0] == codes[0] and first > 0) or (held[-1] == codes[-1] and last < CODES_TOP):
        raise BenchError(f"{DECK}: the trim can hold at code {held[0] if held[0] == codes[0] else held[-1]}, "
                         f"the end of the codes measured ({first} to {last}), so a code beyond may hold too")
    return held


def quantizer_errors(word):
    """The bit-true quantizer's accumulated error t (output periods) over a record from reset. The
    quantizer holds the mean of t at zero, and the record's own small mean is taken out."""
    _, accumulated, _ = Quantizer(word, 0).run(SEQUENCE_START + SEQUENCE_CYCLES)
    record = np.asarray(accumulated[SEQUENCE_START:])
    return record - record.mean()


# FIGURES

def analyse(values, target, deadband, sequences):
    """Figures of one bench log and a line for each code. sequences maps each word to its quantizer
    errors."""
    result = {name: need(values, name) for name in ("beta_low", "beta_high")}

    # TRIM SWEEP
    sweep = run_cycles(values, 1)
    found = null_code([cycle["code"] for cycle in sweep], [cycle["charge"] for cycle in sweep])
    if abs(found - need(values, "null_code")) > 1e-3:
        raise BenchError(f"{DECK}: the deck's null code {need(values, 'null_code'):g} is not the log's {found:g}")
    result["null_code"] = found

    # ZERO-CHARGE RUN
    cycles = run_cycles(values, 2)
    if len(cycles) < 2 + EXTRA_CYCLES:
        raise BenchError(f"{DECK}: run 2 has {len(cycles)} cycles")
    pairs, extra = cycles[:-EXTRA_CYCLES], cycles[-EXTRA_CYCLES:]
    if len(pairs) % 2:
        raise BenchError(f"{DECK}: run 2 has an odd number of zero-charge cycles")
    codes = [pairs[index]["code"] for index in range(0, len(pairs), 2)]
    if codes != list(range(codes[0], codes[0] + len(codes))) or any(
            pairs[index]["code"] != pairs[index + 1]["code"] for index in range(0, len(pairs), 2)):
        raise BenchError(f"{DECK}: run 2's codes are not consecutive pairs")
    kink_minus, kink_plus, near_first, near_opposite, near_second, far_plus, far_minus = extra
    if any(cycle["code"] != codes[-1] for cycle in extra):
        raise BenchError(f"{DECK}: run 2's outer cycles are not at its last code")

    slope_near = (near_first["charge"] - kink_plus["charge"]) / (near_first["phase"] - kink_plus["phase"])
    ratio = memory_ratio((near_first["charge"], kink_plus["charge"]), near_opposite["charge"], near_second["charge"],
                         slope_near, near_second["phase"] - near_first["phase"])
    if not -0.05 < ratio < 0.2:
        raise BenchError(f"{DECK}: the pump's one-cycle memory comes out at {ratio:.4g}")
    result["pump_memory_ratio"] = ratio
    table = table_charges(cycles, ratio)

    zero = {}
    charge_at_zero = {}
    for index, code in enumerate(codes):
        minus, plus = 2 * index, 2 * index + 1
        zero[code] = zero_crossing(pairs[minus]["phase"], table[minus], pairs[plus]["phase"], table[plus])
        charge_at_zero[code] = table[minus] + (table[plus] - table[minus]) * (0 - pairs[minus]["phase"]) / (
            pairs[plus]["phase"] - pairs[minus]["phase"])

    # ARBITER AND KINK
    points = [(cycle["phase"], cycle["early"]) for cycle in sweep + cycles] + trials(values)
    flip = arbiter_flip(points)
    kink = pump_kink((kink_minus["phase"], kink_minus["reset"]), (kink_plus["phase"], kink_plus["reset"]))
    result.update({"arbiter_flip_ps": flip, "pump_kink_ps": kink, "arbiter_offset_ps": flip - kink})

    # CURVE AT THE LAST CODE
    # The near phase runs twice, and its two table charges are averaged.
    last = len(pairs) - 2
    members = [(pairs[last]["phase"], table[last]), (pairs[last + 1]["phase"], table[last + 1])]
    members += [(cycle["phase"], table[len(pairs) + index]) for index, cycle in enumerate(extra)]
    grouped = {}
    for phase, charge in members:
        grouped.setdefault(round(phase / 5.0), []).append((phase, charge))
    points_curve = sorted((float(np.mean([phase for phase, _ in group])), float(np.mean([charge for _, charge in group])))
                          for group in grouped.values())
    curve = (np.array([phase for phase, _ in points_curve]), np.array([charge for _, charge in points_curve]))

    # LOCK PHASE AND THE TRIM'S ESTIMATE
    currents = {code: up_current(values, code, codes) for code in codes}
    lines, held_all, lock_worst = [], set(), 0.0
    for word, t in sequences.items():
        period_ps = 1e12 / ((NINT + word / (1 << 24)) * REFERENCE)
        locks, estimates = {}, []
        for code in codes:
            shift = charge_at_zero[code] - charge_at_zero[codes[-1]]
            extra_slope = (currents[code] - currents[codes[-1]]) * 1e-3
            locks[code] = lock_phase(curve, shift, extra_slope, t, period_ps)
            estimates.append((flip - locks[code]) / period_ps * ESTIMATE_LSB)
        held = held_codes(codes, estimates, target, deadband, (codes[0], codes[-1]))
        held_all.update(held)
        lock_worst = max(lock_worst, max(abs(locks[code]) for code in held))
        lines += [f"word 0x{word:06x} code {code}: zero-charge phase {zero[code]:.3f} ps, lock phase "
                  f"{locks[code]:.3f} ps, estimate {estimate:.2f} steps{' (held)' if code in held else ''}"
                  for code, estimate in zip(codes, estimates)]
    held = sorted(held_all)
    result.update({"trim_held_low": held[0], "trim_held_high": held[-1], "lock_phase_ps": lock_worst,
                   "deadband_lsb": deadband, "trim_target_lsb": target})
    result["phase_error_ps"] = max(abs(zero[code]) for code in held)
    return result, lines


def up_current(values, code, codes):
    """Up current (uA) at a code, linear between the two end codes of run 2, held at run 2's voltage."""
    first, last = codes[0], codes[-1]
    low, high = need(values, f"iup_code_{first}_ua"), need(values, f"iup_code_{last}_ua")
    if not high > low:
        raise BenchError(f"{DECK}: the up current does not rise from code {first} to {last} ({low:g}, {high:g} uA)")
    return low + (high - low) * (code - first) / (last - first)


# RUN

def standalone(name, seed, folder):
    """The corner outside signoff, with the kit's mismatch and a seed when one is given."""
    corner = Corner.standalone(name, folder or ROOT / "build/pfdcp" / (name if seed is None else f"{name}_{seed}"))
    if seed is not None:
        spec = importlib.util.spec_from_file_location("rundeck", ROOT / "scripts/rundeck.py")
        rundeck = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(rundeck)
        lines = rundeck.kit_header(name, mismatch=True) + [f".option seed={seed}", corner.header.read_text().splitlines()[-1]]
        corner.header.write_text("\n".join(lines) + "\n")
    return corner


def main():
    parser = argparse.ArgumentParser(description="PFD and pump bench: trim null, zero-charge phase and arbiter flip.")
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/pfdcp/CORNER")
    parser.add_argument("--seed", type=int, help="outside signoff: mismatch sample with this seed")
    parser.add_argument("--folder", help="outside signoff: run folder")
    args = parser.parse_args()
    started = time.time()
    try:
        corner = standalone(args.corner, args.seed, args.folder) if args.corner else Corner.from_environment()
        target, deadband = trim_settings(PUMP_TRIM.read_text(), LOGIC_TOP.read_text())
        below, above = zero_window(deadband)
        log = corner.simulate(DECK, bench_deck(corner, DECK, zero_below=below, zero_above=above))
        sequences = {word: quantizer_errors(word) for word in WORDS}
        result, lines = analyse(figures(log), target, deadband, sequences)
    except (BenchError, OSError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"# {line}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in corner.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
