#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guarsyn import fit  # noqa: E402
from guarsyn.benchkit import BenchError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="The middle tap's charge run and the model fit's memory stretch, "
                                                 "with the filter released as in the fit or with the pump node held "
                                                 "by 1 uF, to tell the pump's memory from the deck's correction "
                                                 "for the charge on the pump's output.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--hold", action="store_true", help="hold the pump node with 1 uF on the filter's input")
    parser.add_argument("--folder", default=str(ROOT / "build" / "pump_memory"))
    args = parser.parse_args()
    suffix = "_held" if args.hold else ""
    table_name, stretch_name = f"charge_mid{suffix}", f"memory{suffix}"
    try:
        corner = fit.fit_corner(args.corner, Path(args.folder) / args.corner)
        table_log = corner.simulate(table_name, fit.pump_charge_deck(corner, "mid", name=table_name, hold=args.hold))
        curve = fit.charge_figures(table_log, table_name)
        errors = fit.memory_errors(curve)
        table = {"pump_charge_error_s": curve["error"], "pump_charge_v": [curve["out_v"]],
                 "pump_charge_c": curve["charge"]}
        stretch_log = corner.simulate(stretch_name, fit.pump_charge_deck(corner, "mid", errors=errors,
                                                                         name=stretch_name, hold=args.hold))
        side, lines = fit.memory_figures(stretch_log, table, errors, run=stretch_name)
    except BenchError as problem:
        print(f"pump memory: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name, value in side.items():
        print(f"{name} = {value:.4f}")
    for name, seconds in corner.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
