#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# RUN GROUPS
# Each run's name as the bench prints it (cpu_NAME_s), matched in this order.
GROUPS = (
    ("oscillator bench", r"^(vco|vco_survey|fit_vco_.*)$"),
    ("loaded oscillators", r"^fit_oscillator_p\d+$"),
    ("divider top frequency", r"^fit_divider$"),
    ("phase detector", r"^fit_pfd$"),
    ("pump charge curve", r"^fit_pump_charge_.*$"),
    ("pump memory stretch", r"^fit_pump_memory$"),
    ("pump and filter at DC", r"^fit_(pump|filter)$"),
    ("operating points and start values", r"^(op_.*|vset_mid|reference_delay|fit_.*_(bias|rest))$"),
    ("pre-rolls", r"^preroll.*$"),
    ("ten-cycle run", r"^tencycle$"),
    ("settling run", r"^settling$"),
    ("model runs", r"^model_.*$"),
)


def group_of(run):
    for name, pattern in GROUPS:
        if re.match(pattern, run):
            return name
    return "other"


def read_logs(folder):
    """{bench: {corner: {run: seconds}}} from the command logs of a sign-off run."""
    table = {}
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        runs = {}
        for run, seconds in re.findall(r"^cpu_(\w+?)_s = ([0-9.eE+-]+)\s*$", log.read_text(errors="replace"), re.M):
            if run != "total":
                runs[run] = float(seconds)
        if runs:
            table.setdefault(bench, {})[corner] = runs
    return table


def lines(table, total=None):
    corners = [corner for corner in CORNERS if any(corner in by_corner for by_corner in table.values())]
    out = ["| bench | run | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    listed = 0.0
    for bench in sorted(table):
        groups = {}
        for corner, runs in table[bench].items():
            for run, seconds in runs.items():
                groups.setdefault(group_of(run), {}).setdefault(corner, 0.0)
                groups[group_of(run)][corner] += seconds
        order = [name for name, _ in GROUPS] + ["other"]
        for name in sorted(groups, key=order.index):
            cells = [f"{groups[name][corner]:.0f}" if corner in groups[name] else "" for corner in corners]
            out.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
        sums = {corner: sum(runs.values()) for corner, runs in table[bench].items()}
        listed += sum(sums.values())
        out.append(f"| {bench} | in all | " + " | ".join(f"{sums[corner]:.0f}" if corner in sums else ""
                                                        for corner in corners) + " |")
    out.append(f"\nCPU printed by the command benches: {listed:.0f} s")
    if total is not None:
        out.append(f"CPU of the whole sign-off: {total:.0f} s, so the deck benches, the logic bench and "
                   f"sign-off itself took {total - listed:.0f} s")
    return out


def main():
    parser = argparse.ArgumentParser(description="CPU by bench and run of the last sign-off run.")
    parser.add_argument("--folder", default="build/signoff/guarsyn")
    parser.add_argument("--time", default="build/signoff.time", help="GNU time output of the sign-off run")
    args = parser.parse_args()
    table = read_logs(args.folder)
    if not table:
        sys.exit(f"cputable: no command log with cpu_ figures under {args.folder}/spec")
    total = None
    time_file = Path(args.time)
    if time_file.exists():
        match = re.search(r"^cpu_user_s = ([0-9.]+)\s+cpu_system_s = ([0-9.]+)", time_file.read_text(), re.M)
        if not match:
            sys.exit(f"cputable: {time_file} holds no line 'cpu_user_s = U cpu_system_s = S'")
        total = float(match.group(1)) + float(match.group(2))
    print("\n".join(lines(table, total)))


if __name__ == "__main__":
    main()
