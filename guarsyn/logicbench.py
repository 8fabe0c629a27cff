import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = ROOT / "tests/bench"
RUN_TIMEOUT_S = 120

# Output bits of guarsyn_logic, in the order the reset bench prints them.
OUTPUTS = {
    "bias_en": 1, "cp_en": 1, "p": 4, "band": 5, "gain": 3, "trim_up": 5, "preset": 2,
    "fcount_en": 1, "fcount_clear": 1, "locked": 1,
}
REGISTER_ADDRESSES = 16


class LogicError(RuntimeError):
    pass


def rtl_sources(rtl=RTL):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise LogicError(f"no SystemVerilog sources in {rtl}")
    return sources


def compile_bench(bench, binary, rtl=RTL, sources=None, defines=()):
    """Compile a testbench with the RTL in Icarus, raising LogicError on any failure."""
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise LogicError("iverilog is not on PATH")
    files = [Path(source) for source in (sources if sources is not None else rtl_sources(rtl))]
    command = [iverilog, "-g2012", "-Wno-sensitivity-entire-vector", "-I", str(rtl), "-o", str(binary)]
    command += [f"-D{define}" for define in defines]
    command += [str(path) for path in files] + [str(bench)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not Path(binary).exists():
        raise LogicError(f"compile of {Path(bench).name} failed:\n{result.stdout}{result.stderr}")
    return Path(binary)


def run_bench(binary, plusargs=(), timeout=RUN_TIMEOUT_S):
    """Run a compiled bench and return its output; a crash, a time-out or $fatal raises."""
    vvp = shutil.which("vvp")
    if not vvp:
        raise LogicError("vvp is not on PATH")
    try:
        result = subprocess.run([vvp, "-N", str(binary), *[f"+{arg}" for arg in plusargs]],
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{Path(binary).name} ran past {timeout} s") from error
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise LogicError(f"{Path(binary).name} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def figures(text, names):
    """Pick 'name value' lines; every name must appear exactly once."""
    found = {}
    for name, value in re.findall(r"^(\w+) (\S+)$", text, re.MULTILINE):
        if name in names:
            if name in found:
                raise LogicError(f"{name} printed twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"missing from the bench output: {', '.join(missing)}\n{text}")
    return found


# RESET TEST

def reset_test(rtl=RTL, folder=None):
    """Return (unknown bit count, {name: value}) for every output after reset."""
    with tempfile.TemporaryDirectory(dir=folder) as work:
        binary = compile_bench(BENCH / "guarsyn_reset_tb.sv", Path(work) / "reset.vvp", rtl=rtl)
        text = run_bench(binary)
    names = [f"{phase}_{name}" for phase in ("held", "released") for name in OUTPUTS]
    names += [f"{phase}_reg_rdata_{address:x}" for phase in ("held", "released")
              for address in range(REGISTER_ADDRESSES)]
    values = figures(text, names)
    for name, value in values.items():
        if not re.fullmatch(r"[01xz]+", value):
            raise LogicError(f"{name} has a garbled value {value!r}")
        width = 16 if "reg_rdata" in name else OUTPUTS[name.split("_", 1)[1]]
        if len(value) != width:
            raise LogicError(f"{name} has {len(value)} bits, expected {width}")
    unknowns = sum(value.count("x") + value.count("z") for value in values.values())
    return unknowns, values


def report_reset(rtl=RTL):
    unknowns, values = reset_test(rtl)
    lines = [f"reset_unknowns = {unknowns}"]
    lines += [f"reset_{name} = {value}" for name, value in values.items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m guarsyn.logicbench")
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the RTL under test")
    args = parser.parse_args(argv)

    # Each stage returns its printed lines, or raises so that nothing is printed.
    stages = [lambda: report_reset(args.rtl)]
    lines = []
    try:
        for stage in stages:
            lines += stage()
    except LogicError as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
