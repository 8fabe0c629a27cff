import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from guarsyn import agreement, linearloop, model
from guarsyn.benchkit import (BACKGROUND, FRAC, GAIN_CODE, NINT, REFERENCE, TRIM_CODE, VCTRL_POINTS, BenchError,
                              Corner, control_for, pick_band, vco_bands)
from guarsyn.fit import block_parameters, main_model, table_charge, write_parameters
from guarsyn.settling import FREQUENCY_PPM, PHASE_ERROR, PHASE_SETTLE_PS, settling
from guarsyn.tencycle import CHARGE_SIGN_MIN_PS, TEN_CYCLES, reference_delay, ten_cycles

# Pump windows are judged from 1 ns of phase error on, either sign. There they carry 95 fC or more,
# against the few fC by which the run's windows near zero error depart from the table.
PUMP_JUDGED_PS = 1000.0
PUMP_WINDOWS_MIN = 1                      # on each side
PUMP_PARAMETERS = ("pfd_reset_delay_s", "pump_trim_ratio", f"pump_up_gain_{GAIN_CODE}", f"pump_down_gain_{GAIN_CODE}",
                   "pump_charge_error_s", "pump_charge_v", "pump_charge_c", "pump_memory_ratio")


def model_agreement(corner, tables, blocks, settled):
    """The settling run again on the model fitted at the corner, compared on the reference step."""
    parameters, _ = blocks
    parameters = {**parameters, **every_band(tables)}
    # The settling run's phase-domain divider reaches the PFD through the bench's two inverters, the
    # same pair that buffers the reference, so their delay at the corner is the model's divider delay.
    parameters["divider_delay_s"] = reference_delay(corner)

    # That divider never drops a count, so the model's top frequency is put out of the run's reach.
    parameters["divider_top_hz"] = 2 * float(max(table.max() for table in tables.values()))
    parameters.update({"vdd": corner.vdd, "temperature": corner.temp, "reference_hz": REFERENCE,
                       "vctrl_points": VCTRL_POINTS})
    path = corner.folder / "agreement_parameters.txt"
    write_parameters(path, parameters, comment=f"corner {corner.name}: block fits and the oscillator bench's "
                                               f"curves of bands {min(tables)} to {max(tables)}, the other "
                                               "bands repeating the nearest of them, for the model of the "
                                               "settling run, which holds its band")
    try:
        response, summary = agreement.model_settling(
            path, corner.folder / "agreement_model", settled["band"], settled["table"], settled["vset_mid"],
            PHASE_ERROR, settled["step_cycle"], NINT, FRAC, GAIN_CODE, TRIM_CODE, 1 / REFERENCE)
        error = agreement.step_error_pct(settled["response"], response)
    except (agreement.AgreementError, model.ModelError) as problem:
        raise BenchError(f"model agreement: {problem}") from None
    return {"step_error_pct": error, "model_step_final_ps": float(response[1][-50:].mean()) * 1e12,
            "model_locked_since_cycle": summary.get("locked_since", -1)}


def every_band(tables):
    """Parameter lines of all 32 bands from the bands that the oscillator bench ran. The model of the
    settling run holds that run's band, so the other bands, which the file format needs, repeat the
    nearest band run."""
    if not tables:
        raise BenchError("no oscillator band was run")
    return {f"vco_band_{band:02d}": tables[min(tables, key=lambda measured: abs(measured - band))]
            for band in range(32)}


def pump_comparison(ten, blocks):
    """The model's net charge per cycle against the ten-cycle run's, window by window.

    The run's charge is the up output switch's charge less the down switch's over one reference
    period around each edge, at the phase error between ref_clk and div_clk at the PFD's pins. The
    model's comes from the fitted parameters at that phase error and the window's mean pump node
    voltage, as model_charge computes it, with the pump's one-cycle memory of the window before.
    Windows with the pump enabled and at least PUMP_JUDGED_PS of phase error are judged, and
    pump_fit_gap_pct is the largest difference there as a share of the run's charge. Windows near
    zero error depart from the table by a few fC in the run, so a percentage on a shorter pulse
    would measure that departure and not the pump's current. The largest of those departures is
    printed as pump_fit_zero_fc. The fitted sources at the run's mean pump node voltage are printed
    for the run's own per-switch currents."""
    parameters, _ = blocks
    missing = [name for name in PUMP_PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"pump comparison: no fitted {missing[0]}")
    windows = ten_cycle_windows(ten)
    judged = [window for window in windows if abs(window[1]) >= PUMP_JUDGED_PS * 1e-12]
    for name, sign in (("up", 1), ("down", -1)):
        count = sum(1 for window in judged if np.sign(window[1]) == sign)
        if count < PUMP_WINDOWS_MIN:
            raise BenchError(f"pump comparison: {count} {name} windows beyond {PUMP_JUDGED_PS:.0f} ps of phase "
                             f"error, at least {PUMP_WINDOWS_MIN} needed")

    if "tencycle_pump_out_v" not in ten:
        raise BenchError("pump comparison: the ten-cycle run printed no tencycle_pump_out_v")
    result = {}
    for side in ("up", "down"):
        table = parameters[f"pump_{side}_gain_{GAIN_CODE}"]
        result[f"pump_fit_{side}_ua"] = float(np.interp(ten["tencycle_pump_out_v"], VCTRL_POINTS, table)) * 1e6
    gaps, offsets = [], []
    # The windows are consecutive cycles, so each takes the one-cycle memory of the window before, as
    # the model's pump does; the first follows quiet cycles.
    memory = float(np.atleast_1d(parameters["pump_memory_ratio"])[0])
    before = 0.0
    for number, error, charge, volts in windows:
        expected = model_charge(parameters, error, volts)
        fitted = expected - memory * (expected + before)
        before = fitted
        result[f"pump_fit_window_{number}_fc"] = fitted * 1e15
        if abs(error) >= PUMP_JUDGED_PS * 1e-12:
            gaps.append(abs(fitted - charge) / abs(charge) * 100 if charge else float("inf"))
        elif abs(error) < CHARGE_SIGN_MIN_PS * 1e-12:
            offsets.append((charge - fitted) * 1e15)
    result["pump_fit_gap_pct"] = max(gaps)
    if offsets:
        result["pump_fit_zero_fc"] = max(offsets, key=abs)
    return result


def ten_cycle_windows(ten):
    """Window number, phase error (s), net charge (C) and pump node voltage of every enabled window."""
    windows = []
    for number in range(1, TEN_CYCLES):
        names = [f"tencycle_window_{number}_{name}" for name in ("error_ps", "charge_fc", "pump_v")]
        missing = [name for name in names if name not in ten]
        if missing:
            raise BenchError(f"pump comparison: the ten-cycle run printed no {missing[0]}")
        error, charge, volts = (ten[name] for name in names)
        if not all(np.isfinite(value) for value in (error, charge, volts)):
            raise BenchError(f"pump comparison: window {number} has a figure that is not a number")
        windows.append((number, error * 1e-12, charge * 1e-15, volts))
    return windows


# MODEL PUMP

def model_charge(parameters, error, vout, gain=GAIN_CODE, trim=TRIM_CODE):
    """Net charge of one cycle from the model's pump at a gain and trim code, the nominal ones unless
    given: the sources' current times width, plus the table's departure from it in the reset overlap,
    scaled to the code as the model's pump scales it."""
    if not VCTRL_POINTS[0] <= vout <= VCTRL_POINTS[-1]:
        raise BenchError(f"pump comparison: pump node at {vout:.3f} V lies outside the fitted points")
    overlap = parameters["pfd_reset_delay_s"]
    up_width = overlap + max(error, 0.0)
    down_width = overlap + max(-error, 0.0)
    sources = (trim_ratio(parameters, trim) * source_current(parameters, "up", vout, gain) * up_width
               - source_current(parameters, "down", vout, gain) * down_width)
    scale = 1.0 if (gain, trim) == (GAIN_CODE, TRIM_CODE) else linearloop.code_scale(parameters, gain, trim, vout)
    return sources + scale * departure(parameters, error, overlap, vout)


def departure(parameters, error, overlap, vout):
    """The table's charge less the nominal codes' current times width, held at the table's ends."""
    points = np.asarray(parameters["pump_charge_error_s"], dtype=float)
    taps = np.asarray(parameters["pump_charge_v"], dtype=float)
    held = float(np.clip(error, points[0], points[-1]))
    tap_v = float(np.clip(vout, taps[0], taps[-1]))
    up_width = overlap + max(held, 0.0)
    down_width = overlap + max(-held, 0.0)
    return (table_charge(parameters, held, tap_v)
            - trim_ratio(parameters) * source_current(parameters, "up", tap_v) * up_width
            + source_current(parameters, "down", tap_v) * down_width)


def source_current(parameters, side, volts, gain=GAIN_CODE):
    return float(np.interp(volts, VCTRL_POINTS, parameters[f"pump_{side}_gain_{gain}"]))


def trim_ratio(parameters, trim=TRIM_CODE):
    return float(np.asarray(parameters["pump_trim_ratio"], dtype=float)[trim])


def main():
    parser = argparse.ArgumentParser(description="Closed-loop bench: ten cycles on transistors and the settling run.")
    parser.add_argument("mode", choices=["loop", "model"])
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/loop/CORNER")
    parser.add_argument("--folder", help="model: run folder outside signoff, build/fit/CORNER unless given")
    parser.add_argument("--band", type=int, help="model: print the fitted frequency of this band at --vctrl")
    parser.add_argument("--vctrl", type=float, help="model: control voltage for --band")
    parser.add_argument("--with-model", action="store_true",
                        help="loop: also fit the blocks and run the settling case on the model (step_error_pct)")
    args = parser.parse_args()
    if args.mode == "model":
        return main_model(args.corner, args.folder, args.band, args.vctrl)
    started = time.time()
    try:
        corner = Corner.standalone(args.corner) if args.corner else Corner.from_environment()
        target = (NINT + FRAC / (1 << 24)) * REFERENCE
        tables = vco_bands(corner)
        band, table = pick_band(tables, target)
        vctrl = control_for(table, target)
        print(f"fitted band {band}, control {vctrl:.4f} V for {target / 1e9:.6f} GHz")

        # The runs are independent, so they run side by side, with the block fits for the model
        # beside them when asked. The settling run and the ten-cycle run set the sign-off's length,
        # so the block fits run at a lower priority and take only the cores that are left over.
        # Each run's figures are printed even when another fails.
        with ThreadPoolExecutor(max_workers=3) as pool:
            jobs = {"ten-cycle run": pool.submit(ten_cycles, corner, tables, band, vctrl),
                    "settling run": pool.submit(settling, corner, tables)}
            if args.with_model:
                jobs["block fits"] = pool.submit(block_parameters, replace(corner, niceness=BACKGROUND))
        results, failures = {}, []
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except BenchError as error:
                failures.append(f"{name}: {error}")
    except BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    settled = None
    if "settling run" in results:
        results["settling run"], settled = results["settling run"]
    blocks = results.pop("block fits", None)
    if blocks is not None and "ten-cycle run" in results:
        try:
            results["pump comparison"] = pump_comparison(results["ten-cycle run"], blocks)
        except BenchError as error:
            failures.append(str(error))
    if settled is not None and blocks is not None:
        try:
            results["model agreement"] = model_agreement(corner, tables, blocks, settled)
        except BenchError as error:
            failures.append(str(error))

    for figures_of_run in results.values():
        for key, value in figures_of_run.items():
            print(f"{key} = {value:.6g}")
    for name, seconds in corner.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"wall_s = {time.time() - started:.0f}")
    if failures:
        for failure in failures:
            print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1
    ten, settle = results["ten-cycle run"], results["settling run"]
    ten_ok = ten["tencycle_ok"] == 1
    settle_ok = (settle["lock_held"] == 1 and abs(settle["frequency_error_ppm"]) <= FREQUENCY_PPM
                 and settle["phase_settle_ps"] <= PHASE_SETTLE_PS)
    print(f"locked = {int(ten_ok and settle_ok)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
