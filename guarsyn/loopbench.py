import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from guarsyn import agreement, model
from guarsyn.benchkit import (BACKGROUND, FRAC, GAIN_CODE, NINT, REFERENCE, TRIM_CODE, VCTRL_POINTS, BenchError,
                              Corner, control_for, pick_band, vco_bands)
from guarsyn.fit import block_parameters, main_model, write_parameters
from guarsyn.settling import FREQUENCY_PPM, PHASE_ERROR, PHASE_SETTLE_PS, settling
from guarsyn.tencycle import reference_delay, ten_cycles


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
    """The fitted pump currents at the ten-cycle run's filter voltage against that run's own, at the
    nominal gain code: the fit's from the lines through the charge curve beyond the reset overlap,
    the run's from the slope of each switch's charge against its pulse width."""
    parameters, _ = blocks
    volts = ten["tencycle_pump_out_v"]
    fitted = {side: float(np.interp(volts, VCTRL_POINTS, parameters[f"pump_{side}_gain_{GAIN_CODE}"])) * 1e6
              for side in ("up", "down")}
    gaps = [abs(fitted[side] / ten[f"tencycle_pump_{side}_ua"] - 1) * 100 for side in ("up", "down")]
    return {"pump_fit_up_ua": fitted["up"], "pump_fit_down_ua": fitted["down"], "pump_fit_gap_pct": max(gaps)}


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
        results["pump comparison"] = pump_comparison(results["ten-cycle run"], blocks)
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
