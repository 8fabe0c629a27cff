#!/usr/bin/env python3
"""Pump charge runs at other gain codes against the model's pump (the review's P2), outside sign-off.

The middle tap's charge deck (benches/pump_charge.spice) runs at each gain code given, and each
cycle's net charge is printed beside the charge that the model's pump gives at the same phase error,
pump node voltage and code, from a parameter file that the model fit wrote at the same corner: with
the table's departure scaled to the code, as the model does, and unscaled, as it did before.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guarsyn import benchkit, fit, loopbench, modelbench  # noqa: E402
from guarsyn.benchkit import BenchError  # noqa: E402


def cycles(log, run):
    values = benchkit.figures(log)
    count = int(values.get("cycles", -1))
    if count != len(fit.CHARGE_ERRORS):
        raise BenchError(f"{run}: {count} cycles in the log, expected {len(fit.CHARGE_ERRORS)}")
    names = [(f"cycle_{k}_error_s", f"cycle_{k}_charge_c", f"cycle_{k}_out_v") for k in range(1, count + 1)]
    missing = [name for triple in names for name in triple if name not in values]
    if missing:
        raise BenchError(f"{run}: no figure {missing[0]}")
    return [tuple(values[name] for name in triple) for triple in names]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--parameters", required=True, help="model_parameters.txt of the model fit at the corner")
    parser.add_argument("--gain", type=int, action="append", required=True)
    parser.add_argument("--folder", required=True)
    args = parser.parse_args()
    try:
        parameters = modelbench.read_parameters(Path(args.parameters))
        corner = fit.fit_corner(args.corner, Path(args.folder))
        for gain in args.gain:
            if not 0 <= gain < fit.GAIN_CODES:
                raise BenchError(f"gain code {gain} lies outside 0 to {fit.GAIN_CODES - 1}")
            run = f"charge_gain_{gain}"
            rows = cycles(corner.simulate(run, fit.pump_charge_deck(corner, "mid", gain=gain)), run)
            scaled_gaps, plain_gaps = [], []
            print(f"# {args.corner}, middle tap, gain code {gain}: error (ps), deck, model scaled, model unscaled (fC)")
            for error, charge, volts in sorted(rows):
                scaled = float(np.squeeze(loopbench.model_charge(parameters, error, volts, gain=gain)))
                overlap = float(parameters["pfd_reset_delay_s"][0])
                bend = float(np.squeeze(loopbench.departure(parameters, error, overlap, volts)))
                scale = loopbench.linearloop.code_scale(parameters, gain, fit.TRIM_CODE, volts)
                nominal = scaled - (scale - 1.0) * bend
                print(f"# {error * 1e12:8.1f} {charge * 1e15:9.3f} {scaled * 1e15:9.3f} {nominal * 1e15:9.3f}")
                scaled_gaps.append(scaled - charge)
                plain_gaps.append(nominal - charge)
            print(f"gain_{gain}_model_gap_fc = {np.max(np.abs(scaled_gaps)) * 1e15:.3f}")
            print(f"gain_{gain}_unscaled_gap_fc = {np.max(np.abs(plain_gaps)) * 1e15:.3f}")
            print(f"cpu_{run}_s = {corner.cpu[run]:.1f}")
    except (BenchError, OSError) as error:
        print(f"charge_codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
