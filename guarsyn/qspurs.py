import argparse
import sys

import numpy as np

from guarsyn import spurs
from guarsyn.quantizer import ONE, Quantizer


def scan(frac, breakpoint_code, beta, kink, count, harmonics=8):
    """Quantizer output through the pump term, with the kink at `kink` periods."""
    quantizer = Quantizer(frac, breakpoint_code)
    _, accumulated, phase = quantizer.run(count)
    mapped = spurs.pump_term(accumulated, kink, beta)
    rows = spurs.spur_scan(mapped, frac / ONE, harmonics)
    mean_spread = spurs.ensemble_spread(accumulated, phase)
    hinge_spread = spurs.ensemble_spread(np.maximum(accumulated - kink, 0), phase)
    return rows, mean_spread, hinge_spread


def main():
    parser = argparse.ArgumentParser(description="Fractional spurs of the quantizer alone through the pump's piecewise-linear term.")
    parser.add_argument("--frac", type=lambda text: int(text, 0), required=True)
    parser.add_argument("--breakpoint", type=int, default=0, help="table code, 1/32 period")
    parser.add_argument("--kink", type=float, default=None, help="breakpoint of the pump term in periods (default: the table's)")
    parser.add_argument("--beta", type=float, action="append", help="up/down ratio, may repeat (default 1.01 and 1.5)")
    parser.add_argument("--count", type=int, default=1 << 20)
    args = parser.parse_args()

    if not 0 < args.frac < ONE:
        parser.error("--frac must be a nonzero 24-bit word")
    kink = args.breakpoint / 32 if args.kink is None else args.kink
    for beta in args.beta or [1.01, 1.5]:
        rows, mean_spread, hinge_spread = scan(args.frac, args.breakpoint, beta, kink, args.count)
        harmonic, offset, _, ratio = spurs.worst_spur(rows)
        print(f"beta {beta}: worst line at harmonic {harmonic} (offset {offset * 100:.4f} MHz at 100 MHz), "
              f"{ratio:.1f} dB over the local floor; {'spur' if ratio > spurs.DETECT_DB else 'no spur'}")
    print(f"ensemble mean spread over 16 phase bins: t {mean_spread:.5f}, max(t - b, 0) {hinge_spread:.5f} (record of {args.count} cycles)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
