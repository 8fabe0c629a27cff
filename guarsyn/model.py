"""Driver of the real-number model of the analog blocks around the logic (model/).

The model is a Verilator binary built into build/model/<logic>/. It reads a parameter file (the
format written by the fitting benches) and a scenario, and writes trace.bin and summary.txt into
its run folder.

Scenario files are plain text, one statement a line, '#' starts a comment:

    stop CYCLES              reference cycles to run (required)
    reset CYCLES             rst_n held low for this many reference edges (default 2)
    start_vctrl V            every filter node at rest at V at time 0 (default vset_mid_v)
    align                    first divider edge one reference period after time 0
    phase_error S            every reference edge delayed by S
    clock_delay S            the logic's div_clk later than the divider's edge by S, its clock tree (default 0,
                             below a quarter of the reference period)
    modulation HZ S          sinusoidal reference phase modulation, peak deviation S
    trace EVERY              one record every EVERY cycles, 0 for none (default 1)
    watch ADDR               register read into each record's state field
    status ADDR              register read at the last cycle into the summary's status
    set NAME NUMBERS...      replaces one parameter for this run (a band table substitute)
    at CYCLE phase_step S    reference edges from CYCLE on move by S (one step a run)
    at CYCLE beta X          up currents scaled by X from CYCLE on
    at CYCLE vco_offset_ppm X  oscillator frequency offset from CYCLE on
    at CYCLE write ADDR DATA register write taken by the rising edge of CYCLE
    at CYCLE read ADDR       register read at CYCLE into the summary as read_CYCLE_ADDR

Actions due at a cycle are applied at the falling reference edge before it. The logic holds its
registers in reset for two edges after rst_n rises, so the first write that is taken is at cycle
reset + 3; an earlier write, or two register accesses at one cycle, is refused. The summary gives
locked_since and cpu_locked_s when the run ends locked.
"""
import argparse
import fcntl
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
MODEL_SOURCES = ["guarsyn_model_pkg.sv", "reference.sv", "pfd.sv", "chargepump.sv", "loopfilter.sv", "vco.sv",
                 "divider.sv", "fcount.sv", "clock_tree.sv", "guarsyn_model.sv"]
STANDIN = ROOT / "benches" / "cosim" / "fixed_logic.sv"
STATUS_ADDRESS = 4                         # STATUS of rtl/regs.sv
TYPICAL_CASE = ROOT / "tests" / "cases" / "model_typical.params"

TRACE_MAGIC = b"guarsyn model trace 1:"
TRACE_DTYPE = np.dtype([("cycle", "<i8"), ("ref_time", "<f8"), ("div_time", "<f8"), ("vctrl", "<f8"),
                        ("frequency", "<f8"), ("modulus", "<i4"), ("band", "<i4"), ("gain", "<i4"),
                        ("trim", "<i4"), ("preset", "<i4"), ("flags", "<i4"), ("state", "<i4"),
                        ("count", "<i4")])
FLAG_LOCKED, FLAG_EARLY, FLAG_CP_EN, FLAG_BIAS_EN, FLAG_FCOUNT_EN, FLAG_RST_N = (1 << k for k in range(6))


class ModelError(RuntimeError):
    pass


# BUILD

def sources(logic):
    model = [ROOT / "model" / name for name in MODEL_SOURCES]
    if logic == "rtl":
        return model + sorted((ROOT / "rtl").glob("*.sv"))
    if logic == "standin":
        return model + [STANDIN, ROOT / "rtl" / "quantizer.sv", ROOT / "rtl" / "lock_detect.sv"]
    raise ModelError(f"unknown logic '{logic}': rtl or standin")


def binary_path(logic):
    return BUILD / logic / "obj" / "guarsyn_model"


def build(logic="rtl", jobs=2):
    """Build the model around the real logic (rtl) or the test stand-in; reuse a binary newer than its sources."""
    inputs = sources(logic) + [ROOT / "model" / "harness.cpp", ROOT / "rtl" / "quantizer_tables.svh"]
    missing = [str(path) for path in inputs if not path.exists()]
    if missing:
        raise ModelError("model sources missing: " + ", ".join(missing))
    folder = BUILD / logic
    folder.mkdir(parents=True, exist_ok=True)

    # Benches and tests may build at once; a second Verilator run in the same folder spoils the first.
    with open(folder / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return build_locked(logic, inputs, folder, jobs)


def build_locked(logic, inputs, folder, jobs):
    binary = binary_path(logic)
    newest = max(path.stat().st_mtime for path in inputs)
    if binary.exists() and binary.stat().st_mtime >= newest:
        return binary
    command = ["verilator", "--cc", "--exe", "--build", "-j", str(jobs), "-O3", "--assert", "-Wall", "-Wno-fatal",
               "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL", "-Wno-UNUSEDPARAM", "--top-module", "guarsyn_model",
               "-Mdir", str(folder / "obj"), "-o", "guarsyn_model", "-CFLAGS", "-O2", f"-I{ROOT / 'rtl'}"]
    command += [str(path) for path in sources(logic)] + [str(ROOT / "model" / "harness.cpp")]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("verilator is not on PATH") from None
    (folder / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.exists():
        raise ModelError(f"model build failed, see {folder / 'build.log'}:\n{done.stderr[-2000:]}")

    # The binary is dated by the sources it was built from, so an edit during the build makes it stale.
    os.utime(binary, (newest, newest))
    return binary


# SCENARIO

def scenario_text(stop, reset=2, start_vctrl=None, align=False, phase_error=None, clock_delay=None, modulation=None,
                  trace=1, watch=None, status=None, overrides=None, actions=()):
    """Scenario text; actions are (cycle, name, values...) tuples."""
    lines = [f"stop {int(stop)}", f"reset {int(reset)}", f"trace {int(trace)}"]
    if start_vctrl is not None:
        lines.append(f"start_vctrl {start_vctrl!r}")
    if align:
        lines.append("align")
    if phase_error is not None:
        lines.append(f"phase_error {phase_error!r}")
    if clock_delay is not None:
        lines.append(f"clock_delay {clock_delay!r}")
    if modulation is not None:
        lines.append(f"modulation {modulation[0]!r} {modulation[1]!r}")
    if watch is not None:
        lines.append(f"watch {int(watch)}")
    if status is not None:
        lines.append(f"status {int(status)}")
    for name, values in (overrides or {}).items():
        lines.append(f"set {name} " + " ".join(repr(float(value)) for value in np.atleast_1d(values)))
    for cycle, name, *values in actions:
        lines.append(f"at {int(cycle)} {name} " + " ".join(str(value) for value in values))
    return "\n".join(lines) + "\n"


# OUTPUTS

def read_trace(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path}: no trace")
    raw = path.read_bytes()
    end = raw.find(b"\n")
    if end < 0 or not raw.startswith(TRACE_MAGIC):
        raise ModelError(f"{path}: not a model trace (header missing)")
    body = raw[end + 1:]
    if len(body) % TRACE_DTYPE.itemsize:
        raise ModelError(f"{path}: truncated trace ({len(body)} bytes is not a whole number of records)")
    records = np.frombuffer(body, dtype=TRACE_DTYPE)
    if records.size and np.any(np.diff(records["cycle"]) <= 0):
        raise ModelError(f"{path}: trace cycles do not rise")
    return records


def read_summary(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path}: no summary")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, sep, value = line.partition(" = ")
        if not sep:
            raise ModelError(f"{path}:{number}: unparsed line '{line}'")
        try:
            values[name] = float(value) if name != "result" else value
        except ValueError:
            raise ModelError(f"{path}:{number}: '{value}' is not a number") from None
    for key in ("result", "cycles", "end_time_s", "cpu_s"):
        if key not in values:
            raise ModelError(f"{path}: no {key}")
    return values


class Result:
    def __init__(self, folder, trace, summary, stderr, stdout=""):
        self.folder = folder
        self.trace = trace
        self.summary = summary
        self.stderr = stderr
        self.stdout = stdout                # assertion messages of the models


def run(parameters, scenario, folder, logic="rtl", plusargs=(), check=True):
    """Run one scenario (text) with a parameter file; returns a Result with the trace and summary."""
    binary = build(logic)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    scenario_path = folder / "scenario.txt"
    scenario_path.write_text(scenario)
    for stale in ("trace.bin", "summary.txt"):
        (folder / stale).unlink(missing_ok=True)
    done = subprocess.run([str(binary), str(parameters), str(scenario_path), str(folder), *plusargs],
                          capture_output=True, text=True)
    if done.returncode not in (0, 3):
        raise ModelError(f"model run failed ({done.returncode}): {done.stderr.strip()}")
    summary = read_summary(folder / "summary.txt")
    trace = read_trace(folder / "trace.bin")
    if check and summary["result"] != "complete":
        raise ModelError(f"model run stopped on an assertion: {(done.stdout + done.stderr).strip()[:2000]}")
    return Result(folder, trace, summary, done.stderr, done.stdout)


def check_parameters(parameters, logic="rtl"):
    """Parse a parameter file with the model's own reader; raises ModelError naming the bad line."""
    done = subprocess.run([str(build(logic)), "--check", str(parameters)], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(done.stderr.strip())


# SPEED

def speed(cycles=1_000_000, logic="rtl"):
    """Cold start on the typical case, trace off; the rate counts only the cycles after locked rose."""
    text = scenario_text(cycles, trace=0)
    result = run(TYPICAL_CASE, text, BUILD / "speed", logic=logic)
    summary = result.summary
    if "locked_since" not in summary:
        raise ModelError(f"speed run did not end locked ({int(summary['cycles'])} cycles)")
    locked_cycles = summary["cycles"] - summary["locked_since"]
    if summary["cpu_locked_s"] <= 0 or locked_cycles < cycles // 2:
        raise ModelError(f"speed run locked for {int(locked_cycles)} of {int(summary['cycles'])} cycles")
    rate = locked_cycles / summary["cpu_locked_s"]
    print(f"model_logic = {logic}")
    print(f"model_cycles_locked = {int(locked_cycles)}")
    print(f"model_cpu_locked_s = {summary['cpu_locked_s']:.3f}")
    print(f"model_cycles_per_s = {rate:.0f}")
    print(f"model_speed_target_ratio = {rate / 1e6:.3f}")
    return rate


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guarsyn.model")
    parser.add_argument("command", choices=["build", "speed"])
    parser.add_argument("--logic", default="rtl", choices=["rtl", "standin"])
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            print(build(arguments.logic))
        else:
            speed(logic=arguments.logic)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
