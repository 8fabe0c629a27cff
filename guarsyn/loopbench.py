import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from guarsyn.benchkit import FRAC, NINT, REFERENCE, BenchError, Corner, control_for, pick_band, vco_bands
from guarsyn.settling import FREQUENCY_PPM, PHASE_SETTLE_PS, settling
from guarsyn.tencycle import TEN_CYCLES, ten_cycles


def main():
    parser = argparse.ArgumentParser(description="Closed-loop bench: ten cycles on transistors and the settling run.")
    parser.add_argument("mode", choices=["loop"])
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/loop/CORNER")
    args = parser.parse_args()
    started = time.time()
    try:
        corner = Corner.standalone(args.corner) if args.corner else Corner.from_environment()
        target = (NINT + FRAC / (1 << 24)) * REFERENCE
        tables = vco_bands(corner)
        band, table = pick_band(tables, target)
        vctrl = control_for(table, target)
        print(f"fitted band {band}, control {vctrl:.4f} V for {target / 1e9:.6f} GHz")

        # The two runs are independent, so they run side by side. Each one's figures are printed
        # even when the other fails.
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {"ten-cycle run": pool.submit(ten_cycles, corner, tables, band, vctrl),
                    "settling run": pool.submit(settling, corner, band, table, vctrl)}
        results, failures = {}, []
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except BenchError as error:
                failures.append(f"{name}: {error}")
    except BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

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
    ten_ok = (ten["count_cycles"] >= TEN_CYCLES and ten["count_errors"] == 0 and ten["charge_sign_errors"] == 0
              and ten["charge_checked"] > 0)
    settle_ok = (settle["lock_held"] == 1 and abs(settle["frequency_error_ppm"]) <= FREQUENCY_PPM
                 and settle["phase_settle_ps"] <= PHASE_SETTLE_PS)
    print(f"locked = {int(ten_ok and settle_ok)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
