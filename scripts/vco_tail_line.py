#!/usr/bin/env python3

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guarsyn import budget  # noqa: E402
from guarsyn.benchkit import BenchError, Corner  # noqa: E402


def tail_referred(curve, grid, tail, mirror_gain, bias):
    """The budget's vco_bias curve with the bias current's density replaced by the tail's own, over the
    mirror's DC gain. tail and bias are (frequencies, density) pairs in A^2/Hz."""
    if not mirror_gain > 0:
        raise budget.BudgetError(f"the mirror gain {mirror_gain} is not positive")
    for name, (frequencies, density) in (("tail", tail), ("bias", bias)):
        if len(frequencies) < 2 or len(frequencies) != len(density) or np.any(np.asarray(density) <= 0):
            raise budget.BudgetError(f"the {name} density is empty or not positive")
    ratio = (budget.log_interpolate(grid, *tail) / mirror_gain ** 2) / budget.log_interpolate(grid, *bias)
    return np.asarray(curve) * ratio


def figure(text, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise budget.BudgetError(f"vco_tail_noise printed no {name}")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="The jitter budget at a corner, then its line for the bias block "
                                                 "through the oscillator's pushing again, with the noise of the "
                                                 "oscillator's tail current (benches/vco_tail_noise.spice, referred "
                                                 "to the bias current by the mirror's gain) in place of the bias "
                                                 "current's noise into a bench receiver.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parameters", required=True, help="fitted parameter file")
    parser.add_argument("--folder", default=str(ROOT / "build" / "vco_tail_line"))
    args = parser.parse_args()
    folder = Path(args.folder) / args.corner
    try:
        corner = Corner.standalone(args.corner, folder / "budget")
        lines, figures, curves = budget.budget(corner, Path(args.parameters).resolve())
        run = subprocess.run([sys.executable, str(ROOT / "scripts/rundeck.py"), str(ROOT / "benches/vco_tail_noise.spice"),
                              args.corner, "--out", str(folder / "tail"),
                              "--param", f"band={int(figures['budget_band'])}",
                              "--param", f"vlock={figures['budget_vctrl_v']:.4f}"], capture_output=True, text=True)
        if run.returncode:
            raise budget.BudgetError(f"vco_tail_noise failed: {run.stderr.strip()}")
        gain = figure(run.stdout, "mirror_gain")
        tail_grid, tail_devices, _ = budget.device_densities(folder / "tail/vco_tail_noise.raw")
        bias_grid, bias_devices, _ = budget.device_densities(folder / "budget/noise_pump_vco.raw")
        tail = (tail_grid, sum(tail_devices.values()))
        curve = tail_referred(curves["vco_bias"], budget.GRID, tail, gain, (bias_grid, sum(bias_devices.values())))
        line = budget.integrate(budget.GRID, curve) * 1e12
    except (budget.BudgetError, BenchError) as problem:
        print(f"vco tail line: {problem}", file=sys.stderr)
        return 1
    others = [value for name, value in figures.items()
              if name.startswith("jitter_") and name.endswith("_ps") and name not in ("jitter_ps", "jitter_vco_bias_ps")]
    for name in ("jitter_ps", "jitter_vco_bias_ps", "vco_pushing_mhz_per_ua", "vco_bias_current_pa_100khz"):
        print(f"{name} = {figures[name]:.4g}")
    print(run.stdout.strip())
    print(f"tail_referred_pa_100khz = {np.sqrt(budget.log_interpolate(100e3, *tail)) / gain * 1e12:.4g}")
    print(f"jitter_vco_tail_ps = {line:.4g}")
    print(f"jitter_with_tail_ps = {np.sqrt(line ** 2 + sum(value ** 2 for value in others)):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
