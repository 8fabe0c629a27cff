#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "nom"),
    "ss": ("ss", 1.71, 105, "high", "high"),
    "ff": ("ff", 1.89, -40, "low", "low"),
    # corner crossings, for one-off runs
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot": ("ff", 1.71, 105, "low", "low"),
    "ss_lowrc": ("ss", 1.71, 105, "low", "low"),
    "ff_highrc": ("ff", 1.89, -40, "high", "high"),
    "tt_cold": ("tt", 1.8, -40, "nom", "nom"),
    "tt_hot": ("tt", 1.8, 105, "nom", "nom"),
}

RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def kit_header(corner, mismatch=False):
    process, vdd, temp, res, cap = CORNERS[corner]
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    mm = 1 if mismatch else 0
    lines = [
        f".param MC_MM_SWITCH={mm}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{name}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
        f".include {combined}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return lines


def prepare(deck, corner, out, params, seed=None):
    deck = Path(deck).resolve()
    text = deck.read_text().splitlines()
    body = []
    for line in text[1:]:
        match = re.match(r"^(\s*\.include\s+)(\S+)(.*)$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(2)):
            path = (deck.parent / match.group(2)).resolve()
            line = f"{match.group(1)}{path}{match.group(3)}"
        body.append(line)
    header = kit_header(corner, mismatch=seed is not None)
    if seed is not None:
        header.append(f".option seed={seed}")

    # Overrides go after the deck's own .param lines, because the last definition wins.
    overrides = [f".param {name}={value}" for name, value in params]
    place = next((index for index, line in enumerate(body) if re.match(r"^\s*\.(control|end)\b", line, re.IGNORECASE)),
                 len(body))
    body = body[:place] + overrides + body[place:]
    out.mkdir(parents=True, exist_ok=True)
    run = out / "run.sp"
    run.write_text("\n".join([text[0]] + header + body) + "\n")
    return run


def main():
    parser = argparse.ArgumentParser(description="Run a bench deck in plain ngspice with the kit's models at one corner.")
    parser.add_argument("deck")
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out")
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--mismatch", type=int, metavar="SEED", help="device mismatch on, with this seed")
    args = parser.parse_args()

    params = []
    for item in args.param:
        if "=" not in item:
            sys.exit(f"rundeck: bad --param {item!r}, expected NAME=VALUE")
        params.append(tuple(item.split("=", 1)))

    out = Path(args.out) if args.out else Path("build/bench") / f"{Path(args.deck).stem}-{args.corner}"
    run = prepare(args.deck, args.corner, out, params, args.mismatch)
    log = out / "run.log"
    with open(log, "w") as handle:
        status = subprocess.call(["ngspice", "-b", run.name], cwd=out, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if re.match(r"^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+0-9.eE]+\s*$", line):
            print(line.strip())
    if status == 0 and re.search(r"^(Error|.*failed!)", text, re.MULTILINE):
        status = 3
    if status:
        print(f"rundeck: {args.deck} at {args.corner} failed (status {status}), see {log}", file=sys.stderr)
    sys.exit(status)


if __name__ == "__main__":
    main()
