#!/usr/bin/env python3

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guarsyn import fit  # noqa: E402
from guarsyn.benchkit import BenchError, figures  # noqa: E402

# The ten-cycle run's windows 1 to 9 at tt (build/l5-pump/tt), in its order.
LOOP_PS = (0.9, 1.5, -2081.3, 7.6, 2101.0, 21.2, 21.7, -395.1, 1270.9)
EXTENDED_PS = (0, 50, -50, 100, -100, 150, -150, 200, -200, 350, -350, 600, -600, 900, -900, 1500, -1500, 2100,
               -2100)


def loop_order(errors_ps):
    """The errors in their order, twice, and a last cycle at zero, as the charge deck's cycles (s)."""
    errors = list(errors_ps) * 2 + [0.0]
    if len(errors) != fit.CHARGE_POINTS:
        raise BenchError(f"{len(errors)} errors for the charge deck's {fit.CHARGE_POINTS} cycles")
    return tuple(error * 1e-12 for error in errors)


def main():
    parser = argparse.ArgumentParser(description="Charge runs of one tap in the ten-cycle run's order of phase "
                                                 "errors and out to 2.1 ns alternating, to show the pump's memory.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tap", default="mid", choices=list(fit.CHARGE_TAPS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "pump_charge_order"))
    args = parser.parse_args()
    try:
        corner = fit.fit_corner(args.corner, Path(args.folder) / args.corner)
        runs = {"charge_extended": tuple(error * 1e-12 for error in EXTENDED_PS),
                "charge_loop_order": loop_order(LOOP_PS)}
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(corner.simulate, name, fit.pump_charge_deck(corner, args.tap, errors=errors))
                    for name, errors in runs.items()}
            logs = {name: job.result() for name, job in jobs.items()}
        for name, log in logs.items():
            values = figures(log)
            print(f"{name}: cycle, phase error (ps), net charge (fC), pump node (V)")
            for cycle in range(1, fit.CHARGE_POINTS + 1):
                error, charge, volts = fit.require(
                    values, [f"cycle_{cycle}_error_s", f"cycle_{cycle}_charge_c", f"cycle_{cycle}_out_v"], name)
                print(f"{cycle:3d} {error * 1e12:9.1f} {charge * 1e15:9.3f} {volts:7.4f}")
    except BenchError as problem:
        print(f"pump charge order: {problem}", file=sys.stderr)
        return 1
    for name, seconds in corner.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
