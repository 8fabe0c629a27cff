import argparse
import re
import shutil
import subprocess
import sys
import tempfile
import traceback
from pathlib import Path

import numpy as np

from guarsyn import model

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = ROOT / "tests/bench"
RUN_TIMEOUT_S = 120

# Output bits of guarsyn_logic, in the order the reset bench prints them.
OUTPUTS = {
    "bias_en": 1, "cp_en": 1, "p": 4, "band": 5, "gain": 4, "trim_up": 5, "preset": 2,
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


# MODEL BENCH

PARAMETERS = model.TYPICAL_CASE
FOLDER = ROOT / "build" / "logicbench" / "run"

ADDRESS = {"ctrl": 0, "nint": 1, "frac_hi": 2, "frac_lo": 3, "status": 4, "band": 5, "gain": 6, "trim": 7}
STATE = {"idle": 0, "bias_up": 1, "search": 2, "gain": 3, "settle": 4, "acquire": 5, "track": 6, "locked": 7,
         "failed": 8}
CTRL_OVERRIDES = 0x1D                       # enable, tracking, band and gain overrides
FRAC_STEPS = 1 << 24

WRITE_CYCLE = 8                             # first write after the logic leaves reset
HOLD_CYCLES = 8000                          # least time in lock before the end, also the frequency window
ERROR_PPM = 10.0
TRIM_TOLERANCE = 1
RESTART_CYCLES = 8                          # commit to band search
RUN_CYCLES = 30000
TRIM_RUN_CYCLES = 50000
TRIM_HOLD_CYCLES = 200000                   # in lock after the trim's first done
FAIL_RUN_CYCLES = 8000

# The ss-like table runs 4.5 % below the typed-in one, about as far as the schematic's bands at ss
# run below those at tt.
SS_SCALE = 0.955
BAND_PAIR = (9, 10)
# Every band of this table runs above 2.34 GHz even at the bottom of the usable vctrl.
HIGH_SCALE = 1.10
DRIFT_PPM = 30000.0                         # beyond the reach of any band down to the rail
LOSS_CYCLES = 1000                          # a 3 % error slips a reference cycle in about 33 cycles
# Insertion delay of the logic's div_clk in the trim cases, at least the ss estimate of the clock tree.
CLOCK_TREE_S = 1e-9

# The hold cases put the null near the middle between two trim codes, where a deadband under half a
# code's breakpoint step plus the estimate's dither makes the trim step back and forth in lock. 550 ps
# is the longest reset overlap over the corners and crossings.
HOLD_RATIO = 24 + 0x004000 / (1 << 24)
HOLD_BETA = 0.995
LONGEST_OVERLAP_S = 550e-12


class CaseError(RuntimeError):
    pass


def read_parameters(path):
    """Name and numbers of every line of a parameter file."""
    path = Path(path)
    if not path.exists():
        raise CaseError(f"{path}: no parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] in values:
            raise CaseError(f"{path}:{number}: '{words[0]}' repeated")
        try:
            values[words[0]] = np.array([float(word) for word in words[1:]])
        except ValueError:
            raise CaseError(f"{path}:{number}: unparsed line '{line}'") from None
        if values[words[0]].size == 0:
            raise CaseError(f"{path}:{number}: '{words[0]}' has no value")
    return values


def band_tables(values):
    try:
        return np.array([values[f"vco_band_{band:02d}"] for band in range(32)])
    except KeyError as error:
        raise CaseError(f"band table incomplete: {error.args[0]} missing") from None


# RATIO WORDS

def ratio_words(ratio):
    nint = int(np.floor(ratio))
    frac = int(round((ratio - nint) * FRAC_STEPS))
    if frac == FRAC_STEPS:
        nint, frac = nint + 1, 0
    return nint, frac


def commanded_ratio(ratio):
    nint, frac = ratio_words(ratio)
    return nint + frac / FRAC_STEPS


def ratio_writes(commit, ratio):
    """NINT, FRAC_HI and FRAC_LO writes, the last one at the commit cycle."""
    nint, frac = ratio_words(ratio)
    return [(commit - 2, "write", ADDRESS["nint"], nint),
            (commit - 1, "write", ADDRESS["frac_hi"], frac >> 16),
            (commit, "write", ADDRESS["frac_lo"], frac & 0xFFFF)]


# JUDGES

def status_fields(word):
    word = np.asarray(word, dtype=np.int64)
    return {"locked": word & 1, "lost": (word >> 1) & 1, "cal_done": (word >> 2) & 1,
            "cal_fail": (word >> 3) & 1, "trim_done": (word >> 4) & 1, "state": (word >> 5) & 0xF,
            "band": (word >> 9) & 0x1F}


def lock_figures(cycles, locked):
    """First cycle with lock (None if never), lock held from then to the end, and the cycles held."""
    cycles = np.asarray(cycles)
    locked = np.asarray(locked).astype(bool)
    if cycles.size == 0 or cycles.size != locked.size:
        raise CaseError("lock judged on an empty or uneven trace")
    if not locked.any():
        return None, False, 0
    first = int(np.argmax(locked))
    return int(cycles[first]), bool(locked[first:].all()), int(cycles[-1] - cycles[first])


def frequency_error_ppm(trace, ratio, reference_hz, window):
    """Mean oscillator frequency over the last window cycles against ratio x reference, in ppm.

    The oscillator cycles counted up to each divider edge are fitted against the edge times, so the
    phase error's swing at the two ends of the window does not enter the figure.
    """
    if trace.size < window or window < 2:
        raise CaseError(f"frequency window of {window} cycles, trace of {trace.size}")
    part = trace[-window:]
    times = part["div_time"]
    if np.isnan(times).any():
        raise CaseError(f"divider edge missing in {int(np.isnan(times).sum())} of the last {window} cycles")
    counted = np.concatenate([[0.0], np.cumsum(part["modulus"][:-1], dtype=float)])
    centred = times - times.mean()
    slope = np.sum(centred * (counted - counted.mean())) / np.sum(centred ** 2)
    return (slope / (ratio * reference_hz) - 1.0) * 1e6


def pump_mismatch(values, gain, vctrl):
    """Up over down current of a gain code at vctrl, from the parameter file's tables."""
    points = values["vctrl_points"]
    up = np.interp(vctrl, points, values[f"pump_up_gain_{gain}"])
    down = np.interp(vctrl, points, values[f"pump_down_gain_{gain}"])
    return up / down


def nulling_code(trim_ratio, beta, mismatch=1.0):
    """Trim code whose up current, scaled by beta and the untrimmed mismatch, lies nearest the down current."""
    trim_ratio = np.asarray(trim_ratio, dtype=float)
    if trim_ratio.size != 32 or not np.all(np.isfinite(trim_ratio)) or np.any(trim_ratio <= 0):
        raise CaseError("pump_trim_ratio must hold 32 positive numbers")
    return int(np.argmin(np.abs(beta * mismatch * trim_ratio - 1.0)))


def nearest_band(tables, points, vctrl, target_hz):
    frequencies = np.array([np.interp(vctrl, points, row) for row in tables])
    return int(np.argmin(np.abs(frequencies - target_hz)))


def changes(values):
    values = np.asarray(values)
    return int(np.count_nonzero(np.diff(values))) if values.size > 1 else 0


def overlap_overrides(values, overlap):
    """Reset overlap and charge table of a parameter file moved to another overlap.

    Each tap's table gains the difference of the two sources at the table's codes times the change of
    overlap, so that the table's departure from current times width is kept.
    """
    try:
        old = float(values["pfd_reset_delay_s"][0])
        gain, trim = int(values["pump_charge_gain"][0]), int(values["pump_charge_trim"][0])
        points, taps, table = values["vctrl_points"], values["pump_charge_v"], values["pump_charge_c"]
        up_table, down_table = values[f"pump_up_gain_{gain}"], values[f"pump_down_gain_{gain}"]
        trim_ratio = values["pump_trim_ratio"][trim]
    except (KeyError, IndexError) as error:
        raise CaseError(f"cannot move the overlap: {error.args[0]} missing") from None
    if not overlap > 0 or table.size % taps.size:
        raise CaseError(f"cannot move the overlap to {overlap} s with a table of {table.size} points "
                        f"on {taps.size} taps")
    difference = trim_ratio * np.interp(taps, points, up_table) - np.interp(taps, points, down_table)
    moved = table.reshape(taps.size, -1) + (difference * (overlap - old))[:, None]
    return {"pfd_reset_delay_s": overlap, "pump_charge_c": moved.ravel()}


# RUNS

class Run:
    """A model run with STATUS watched every cycle and BAND, GAIN and TRIM read just before the end."""

    def __init__(self, result, stop, masked):
        self.trace = result.trace
        self.summary = result.summary
        self.stop = stop
        cycles = self.trace["cycle"]
        if self.trace.size != stop or cycles[0] != 1 or cycles[-1] != stop:
            raise CaseError(f"trace holds {self.trace.size} records, not cycles 1 to {stop}")
        self.status = self.trace["state"].astype(np.int64)
        for cycle in sorted(masked):
            # A register access in this cycle put another address on the read port.
            if 1 < cycle <= stop:
                self.status[cycle - 1] = self.status[cycle - 2]
        self.fields = status_fields(self.status)
        self.locked = (self.trace["flags"] & model.FLAG_LOCKED) != 0
        self.reads = {}
        for name, value in self.summary.items():
            found = re.fullmatch(r"read_(\d+)_(\d+)", name)
            if found:
                self.reads[int(found.group(2))] = (int(found.group(1)), int(value))

    def record(self, cycle):
        return self.trace[cycle - 1]

    def first(self, state, after=0):
        """First cycle after the given one in which STATUS shows the state, or None."""
        hits = np.nonzero((self.fields["state"] == STATE[state]) & (self.trace["cycle"] > after))[0]
        return int(self.trace["cycle"][hits[0]]) if hits.size else None


class Bench:
    def __init__(self, parameters=PARAMETERS, folder=FOLDER):
        self.parameters = Path(parameters)
        self.values = read_parameters(self.parameters)
        for name in ("reference_hz", "vctrl_points", "vset_mid_v", "pump_trim_ratio"):
            if name not in self.values:
                raise CaseError(f"{self.parameters}: no {name}")
        self.reference_hz = float(self.values["reference_hz"][0])
        self.points = self.values["vctrl_points"]
        self.tables = band_tables(self.values)
        self.folder = Path(folder)
        self.runs = {}

    def scaled_tables(self, scale):
        return {f"vco_band_{band:02d}": row * scale for band, row in enumerate(self.tables)}

    def run(self, name, stop, actions=(), overrides=None, **settings):
        if name in self.runs:
            return self.runs[name]
        stop = int(stop)
        reads = [(stop - 3, "read", ADDRESS["band"]), (stop - 2, "read", ADDRESS["gain"]),
                 (stop - 1, "read", ADDRESS["trim"])]
        actions = list(actions) + reads
        text = model.scenario_text(stop, watch=ADDRESS["status"], status=ADDRESS["status"], overrides=overrides,
                                   actions=actions, **settings)
        result = model.run(self.parameters, text, self.folder / name, logic="rtl", check=False)
        if result.summary["result"] != "complete":
            message = result.stderr.strip().splitlines()
            raise CaseError(f"model stopped at cycle {int(result.summary['cycles'])}: "
                            f"{message[0] if message else 'assertion'}")
        masked = {action[0] for action in actions if action[1] in ("write", "read")}
        self.runs[name] = Run(result, stop, masked)
        return self.runs[name]

    def cold_start(self, name, ratio, stop=RUN_CYCLES, beta=None, overrides=None, clock_delay=None):
        actions = ratio_writes(WRITE_CYCLE + 2, ratio)
        if beta is not None:
            actions.append((0, "beta", beta))
        return self.run(name, stop, actions, overrides, clock_delay=clock_delay)


# CHECKS SHARED BY THE CASES

def lock_checks(bench, run, ratio, checks, figures):
    """Lock reached and held to the end for HOLD_CYCLES at least, and the frequency over that time."""
    first, held, length = lock_figures(run.trace["cycle"], run.locked)
    checks["lock reached"] = first is not None
    checks["lock held"] = held
    checks[f"lock held {HOLD_CYCLES} cycles"] = held and length >= HOLD_CYCLES
    checks[f"frequency within {ERROR_PPM} ppm"] = False
    if first is not None:
        figures["lock_us"] = round(first / bench.reference_hz * 1e6, 2)
    if held and length >= HOLD_CYCLES:
        error = frequency_error_ppm(run.trace, commanded_ratio(ratio), bench.reference_hz, HOLD_CYCLES)
        figures["error_ppm"] = f"{round(error, 3) + 0.0:.3f}"
        checks[f"frequency within {ERROR_PPM} ppm"] = abs(error) <= ERROR_PPM
    return first


def register_checks(run, checks, figures):
    """BAND, GAIN and STATUS read back as the codes that the model ran."""
    agree = True
    for name in ("band", "gain"):
        cycle, value = run.reads.get(ADDRESS[name], (None, None))
        if cycle is None:
            raise CaseError(f"no read of {name.upper()} in the summary")
        agree &= value == int(run.record(cycle)[name])
    status = int(run.summary.get("status", -1))
    if status < 0:
        raise CaseError("no STATUS in the summary")
    fields = status_fields(status)
    last = run.record(run.stop)
    agree &= int(fields["band"]) == int(last["band"])
    agree &= int(fields["locked"]) == int(bool(last["flags"] & model.FLAG_LOCKED))
    figures["band"] = int(last["band"])
    figures["gain"] = int(last["gain"])
    checks["STATUS, BAND and GAIN as run"] = agree


def trim_checks(bench, run, beta, checks, figures):
    """Final trim within TRIM_TOLERANCE of the code that nulls beta and the pump's own mismatch."""
    last = run.trace[-HOLD_CYCLES:]
    vctrl = float(np.mean(last["vctrl"]))
    gain = int(last["gain"][-1])
    mismatch = pump_mismatch(bench.values, gain, vctrl)
    target = nulling_code(bench.values["pump_trim_ratio"], beta, mismatch)
    final = int(last["trim"][-1])
    figures["trim"] = final
    figures["nulling_trim"] = target
    checks[f"trim within {TRIM_TOLERANCE} code of nulling"] = abs(final - target) <= TRIM_TOLERANCE


def trim_hold_figures(cycles, locked, done, trim):
    """Cycle from which lock holds to the end and cycle of the trim's first done (None when absent), and the
    trim's steps from each of them to the end (None when absent)."""
    cycles, locked, done, trim = (np.asarray(values) for values in (cycles, locked, done, trim))
    if cycles.size == 0 or not cycles.size == locked.size == done.size == trim.size:
        raise CaseError("trim judged on an empty or uneven trace")
    locked, done = locked.astype(bool), done.astype(bool)
    lock_index = None
    if locked[-1]:
        unlocked = np.flatnonzero(~locked)
        lock_index = int(unlocked[-1]) + 1 if unlocked.size else 0
    done_index = int(np.argmax(done)) if done.any() else None
    return tuple(None if index is None else int(cycles[index]) for index in (lock_index, done_index)) + \
        tuple(None if index is None else changes(trim[index:]) for index in (lock_index, done_index))


def hold_checks(bench, run, checks, figures):
    """Lock held and the trim's code still from its first done to the end, over TRIM_HOLD_CYCLES at least."""
    locked_from, done_from, _, steps = trim_hold_figures(run.trace["cycle"], run.locked, run.fields["trim_done"],
                                                         run.trace["trim"])
    held = f"lock held {TRIM_HOLD_CYCLES} cycles after the trim's first done"
    checks[held] = False
    checks["no trim step after its first done"] = False
    if done_from is None:
        return
    figures["trim_done_us"] = round(done_from / bench.reference_hz * 1e6, 2)
    figures["trim_steps_locked"] = steps
    last = run.trace[-HOLD_CYCLES:]
    figures["static_phase_ps"] = f"{np.mean(last['div_time'] - last['ref_time']) * 1e12:.2f}"
    checks[held] = locked_from is not None and run.stop - max(done_from, locked_from) >= TRIM_HOLD_CYCLES
    checks["no trim step after its first done"] = steps == 0


def restart_checks(run, commit, checks, figures):
    search = run.first("search", after=commit)
    checks["band search after the commit"] = search is not None and search - commit <= RESTART_CYCLES
    if search is not None:
        figures["restart_cycles"] = search - commit
    before = run.locked[commit:search - 1] if search is not None else run.locked[commit:]
    checks["no lock before the restart"] = not before.any()


# CASES
# Each case returns its checks (name and passed) and its figures, and raises when its run cannot be judged.

def cold_start_case(ratio):
    def case(bench, name):
        run = bench.cold_start(name, ratio)
        checks, figures = {}, {}
        lock_checks(bench, run, ratio, checks, figures)
        register_checks(run, checks, figures)
        return checks, figures
    return case


def preset_error_case(clock_delay=0.0):
    def case(bench, name):
        return preset_error(bench, name, clock_delay)
    return case


def preset_error(bench, name, clock_delay):
    ratio, beta, band = 24.0, 1.10, 14
    target = ratio * bench.reference_hz
    vctrl = float(np.interp(target, bench.tables[band], bench.points))
    # The preset sits at the lock point and the held modulus equals the ratio, so the reference delay
    # is still the phase error at the release, give or take the quantizer's last steps.
    actions = [(WRITE_CYCLE, "write", ADDRESS["band"], band), (WRITE_CYCLE + 1, "write", ADDRESS["ctrl"], CTRL_OVERRIDES),
               (0, "beta", beta)]
    run = bench.run(name, TRIM_RUN_CYCLES + TRIM_HOLD_CYCLES, actions, overrides={"vset_mid_v": vctrl},
                    start_vctrl=vctrl, align=True, phase_error=1e-9, clock_delay=clock_delay)
    checks, figures = {}, {"clock_delay_ns": round(clock_delay * 1e9, 3)}
    release = np.nonzero(run.trace["preset"] == 0)[0]
    if release.size == 0:
        raise CaseError("the preset was never released")
    record = run.trace[release[0]]
    error = (record["div_time"] - record["ref_time"]) * 1e9
    figures["release_error_ns"] = f"{error:.3f}"
    checks["at least 1 ns of phase error at the release"] = abs(error) >= 1.0
    lock_checks(bench, run, ratio, checks, figures)
    acquire = run.first("acquire")
    checks["one acquisition"] = acquire is not None and run.first("search", after=acquire) is None
    trim_checks(bench, run, beta, checks, figures)
    hold_checks(bench, run, checks, figures)
    return checks, figures


def trim_hold_case(overlap=None):
    def case(bench, name):
        overrides = None if overlap is None else overlap_overrides(bench.values, overlap)
        beta = HOLD_BETA
        run = bench.cold_start(name, HOLD_RATIO, stop=TRIM_RUN_CYCLES + TRIM_HOLD_CYCLES, beta=beta,
                               overrides=overrides)
        used = overlap if overlap is not None else float(bench.values["pfd_reset_delay_s"][0])
        checks, figures = {}, {"overlap_ps": round(used * 1e12), "beta": beta}
        lock_checks(bench, run, HOLD_RATIO, checks, figures)
        trim_checks(bench, run, beta, checks, figures)
        hold_checks(bench, run, checks, figures)
        return checks, figures
    return case


def blind_word_case(ratio, clock_delay=0.0):
    def case(bench, name):
        beta = 1.10
        run = bench.cold_start(name, ratio, stop=TRIM_RUN_CYCLES, beta=beta, clock_delay=clock_delay)
        checks, figures = {}, {"clock_delay_ns": round(clock_delay * 1e9, 3)}
        first = lock_checks(bench, run, ratio, checks, figures)
        trim_checks(bench, run, beta, checks, figures)
        # The commanded word visits too few phases for the tracker, so the trim must stand still in lock.
        if first is not None:
            moves = changes(run.trace["trim"][first - 1:])
            figures["trim_moves_in_lock"] = moves
            checks["trim held in lock"] = moves == 0
        return checks, figures
    return case


def between_bands_case(share):
    def case(bench, name):
        overrides = bench.scaled_tables(SS_SCALE)
        vset = float(bench.values["vset_mid_v"][0])
        faster, slower = (float(np.interp(vset, bench.points, overrides[f"vco_band_{band:02d}"])) for band in BAND_PAIR)
        target = slower + share * (faster - slower)
        ratio = target / bench.reference_hz
        tables = np.array([overrides[f"vco_band_{band:02d}"] for band in range(32)])
        expected = nearest_band(tables, bench.points, vset, commanded_ratio(ratio) * bench.reference_hz)
        run = bench.cold_start(name, ratio, overrides=overrides)
        checks, figures = {"target between the pair": expected in BAND_PAIR}, {}
        figures["ratio"] = round(commanded_ratio(ratio), 6)
        figures["nearest_band"] = expected
        release = np.nonzero((run.trace["preset"] == 0) & (run.trace["cycle"] > WRITE_CYCLE))[0]
        if release.size == 0:
            checks["preset released"] = False
        else:
            picked = int(run.trace["band"][release[0]])
            figures["band"] = picked
            checks["nearest band picked"] = picked == expected
        first, _, _ = lock_figures(run.trace["cycle"], run.locked)
        checks["lock reached"] = first is not None
        return checks, figures
    return case


def drift_case(bench, name):
    base = bench.cold_start("cold_start_23_99", 23.99)
    first, _, _ = lock_figures(base.trace["cycle"], base.locked)
    if first is None:
        raise CaseError("the cold start at 23.99 never locked, so there is no lock to lose")
    onset = first + 2000
    actions = ratio_writes(WRITE_CYCLE + 2, 23.99) + [(onset, "vco_offset_ppm", DRIFT_PPM)]
    run = bench.run(name, onset + RUN_CYCLES, actions)
    checks, figures = {}, {}
    after = run.trace["cycle"] > onset
    dropped = np.nonzero(after & ~run.locked)[0]
    checks["loss of lock seen"] = dropped.size > 0 and bool(np.any(run.fields["lost"][after]))
    if dropped.size == 0:
        return checks, figures
    loss = int(run.trace["cycle"][dropped[0]])
    figures["loss_cycles"] = loss - onset
    checks[f"loss within {LOSS_CYCLES} cycles"] = loss - onset <= LOSS_CYCLES
    search = run.first("search", after=onset)
    checks["band search after the loss"] = search is not None
    band_before = int(run.record(onset)["band"])
    figures["band_before"] = band_before
    figures["band_after"] = int(run.trace["band"][-1])
    checks["band moved"] = figures["band_after"] != band_before
    relock = run.trace[loss - 1:]
    first_again, held, length = lock_figures(relock["cycle"], relock["flags"] & model.FLAG_LOCKED)
    checks["lock again"] = first_again is not None
    checks[f"lock held {HOLD_CYCLES} cycles"] = held and length >= HOLD_CYCLES
    checks[f"frequency within {ERROR_PPM} ppm"] = False
    if first_again is not None:
        figures["relock_us"] = round((first_again - loss) / bench.reference_hz * 1e6, 2)
    if held and length >= HOLD_CYCLES:
        error = frequency_error_ppm(run.trace, commanded_ratio(23.99), bench.reference_hz, HOLD_CYCLES)
        figures["error_ppm"] = f"{round(error, 3) + 0.0:.3f}"
        checks[f"frequency within {ERROR_PPM} ppm"] = abs(error) <= ERROR_PPM
    return checks, figures


def acquisition_write_case(bench, name):
    base = bench.cold_start("cold_start_23_4", 23.4)
    acquire = base.first("acquire")
    if acquire is None:
        raise CaseError("the cold start at 23.4 never reached acquisition")
    commit = acquire + 100
    if int(base.fields["state"][commit - 1]) != STATE["acquire"]:
        raise CaseError(f"the cold start at 23.4 left acquisition before cycle {commit}")
    ratio = 24.6
    actions = ratio_writes(WRITE_CYCLE + 2, 23.4) + ratio_writes(commit, ratio)
    run = bench.run(name, commit + RUN_CYCLES, actions)
    checks, figures = {}, {}
    restart_checks(run, commit, checks, figures)
    lock_checks(bench, run, ratio, checks, figures)
    return checks, figures


def failing_calibration(bench):
    return bench.cold_start("calibration_fail", 23.4, stop=FAIL_RUN_CYCLES, overrides=bench.scaled_tables(HIGH_SCALE))


def calibration_fail_case(bench, name):
    run = failing_calibration(bench)
    checks, figures = {}, {}
    failed = run.first("failed")
    checks["CAL_FAIL reached"] = failed is not None
    final = status_fields(int(run.summary.get("status", -1)))
    checks["CAL_FAIL set at the end"] = int(final["cal_fail"]) == 1
    checks["state failed at the end"] = int(final["state"]) == STATE["failed"]
    checks["never locked"] = not run.locked.any()
    if failed is not None:
        figures["fail_us"] = round(failed / bench.reference_hz * 1e6, 2)
        # Outputs leave a flop, so they follow the state a cycle later.
        held = run.trace[failed + 1:]
        checks["preset held at vset_mid"] = bool(np.all(held["preset"] == 2))
        checks["pump off"] = not np.any(held["flags"] & model.FLAG_CP_EN)
        checks["state held at failed"] = bool(np.all(run.fields["state"][failed - 1:] == STATE["failed"]))
    return checks, figures


def fail_write_case(bench, name):
    base = failing_calibration(bench)
    failed = base.first("failed")
    if failed is None:
        raise CaseError("the calibration that cannot succeed never reached CAL_FAIL")
    commit = failed + 100
    ratio = 24.0
    actions = ratio_writes(WRITE_CYCLE + 2, 23.4) + ratio_writes(commit, ratio)
    run = bench.run(name, commit + RUN_CYCLES, actions, bench.scaled_tables(HIGH_SCALE))
    checks, figures = {}, {}
    restart_checks(run, commit, checks, figures)
    lock_checks(bench, run, ratio, checks, figures)
    return checks, figures


CASES = {
    "cold_start_23_4": cold_start_case(23.4),
    "cold_start_23_99": cold_start_case(23.99),
    "cold_start_24_6": cold_start_case(24.6),
    "preset_error_beta_1_10": preset_error_case(),
    "preset_error_beta_1_10_clock_1ns": preset_error_case(CLOCK_TREE_S),
    "trim_hold": trim_hold_case(),
    "trim_hold_550ps": trim_hold_case(LONGEST_OVERLAP_S),
    "blind_word_24_0": blind_word_case(24.0),
    "blind_word_24_0_clock_1ns": blind_word_case(24.0, CLOCK_TREE_S),
    "blind_word_24_5": blind_word_case(24.5),
    "blind_word_24_5_clock_1ns": blind_word_case(24.5, CLOCK_TREE_S),
    "between_bands_lower": between_bands_case(0.3),
    "between_bands_upper": between_bands_case(0.7),
    "drift_relock": drift_case,
    "ratio_in_acquisition": acquisition_write_case,
    "calibration_fail": calibration_fail_case,
    "ratio_after_fail": fail_write_case,
}


# LONG HOLD RUN
# A cold start with tracking on and the trim free on any parameter file, long enough to show a trim
# that steps back and forth in lock. It runs outside the bench's cases.

HOLD_RUN_CYCLES = 600000
CTRL_TRACKING = 0x05                        # enable, tracking


def hold_run(parameters, folder, cycles=HOLD_RUN_CYCLES, nint=24, frac=0x004000, overlap=None):
    """Lines of the trim's steps after lock and after its first done in one long run, at the file's reset
    overlap or moved to another."""
    try:
        values = read_parameters(parameters)
        overrides = None if overlap is None else overlap_overrides(values, overlap)
    except CaseError as error:
        raise LogicError(str(error)) from None
    writes = [(ADDRESS["nint"], nint), (ADDRESS["frac_hi"], frac >> 16), (ADDRESS["frac_lo"], frac & 0xFFFF),
              (ADDRESS["ctrl"], CTRL_TRACKING)]
    actions = [(WRITE_CYCLE + 2 * index, "write", address, data) for index, (address, data) in enumerate(writes)]
    text = model.scenario_text(cycles, watch=ADDRESS["status"], overrides=overrides, actions=actions)
    try:
        result = model.run(parameters, text, folder, logic="rtl", check=False)
    except model.ModelError as error:
        raise LogicError(str(error)) from None
    if result.summary["result"] != "complete":
        raise LogicError(f"hold run stopped at cycle {int(result.summary['cycles'])} on an assertion")
    try:
        run = Run(result, cycles, {action[0] for action in actions})
        lock, done, steps_locked, steps_done = trim_hold_figures(run.trace["cycle"], run.locked,
                                                                 run.fields["trim_done"], run.trace["trim"])
    except CaseError as error:
        raise LogicError(str(error)) from None
    if lock is None or done is None:
        raise LogicError("hold run " + ("not locked at the end" if lock is None else "without the trim's done"))
    reference_hz = float(values["reference_hz"][0])
    used = overlap if overlap is not None else float(values["pfd_reset_delay_s"][0])
    codes = np.unique(run.trace["trim"][lock - 1:])
    last = run.trace[-HOLD_CYCLES:]
    static = np.mean(last["div_time"] - last["ref_time"]) * 1e12
    (Path(folder) / "trace.bin").unlink(missing_ok=True)
    return [f"hold_cycles = {cycles}", f"hold_nint = {nint}", f"hold_frac = 0x{frac:06X}",
            f"hold_overlap_ps = {used * 1e12:.1f}",
            f"hold_lock_us = {lock / reference_hz * 1e6:.2f}", f"hold_trim_done_us = {done / reference_hz * 1e6:.2f}",
            f"hold_trim_changes_locked = {steps_locked}", f"hold_trim_steps_after_done = {steps_done}",
            f"hold_trim_codes_locked = {','.join(str(code) for code in codes)}",
            f"hold_trim = {int(run.trace['trim'][-1])}", f"hold_static_phase_ps = {static:.2f}",
            f"hold_cpu_s = {float(result.summary['cpu_s']):.2f}"]


def model_ready():
    """Raise LogicError when the model cannot be built at all: no Verilator or no model sources."""
    if not shutil.which("verilator"):
        raise LogicError("verilator is not on PATH")
    missing = [str(path) for path in model.sources("rtl") + [ROOT / "model" / "harness.cpp"] if not path.exists()]
    if missing:
        raise LogicError("model sources missing: " + ", ".join(missing))


def report_model(parameters=PARAMETERS, folder=FOLDER, names=None):
    model_ready()
    try:
        bench = Bench(parameters, folder)
    except CaseError as error:
        raise LogicError(str(error)) from None
    try:
        model.build("rtl")
        build_error = None
    except model.ModelError as error:
        print(f"logicbench: {error}", file=sys.stderr)
        build_error = CaseError("the model did not build")
    lines, failures = [], 0
    for name, case in CASES.items():
        if names and name not in names:
            continue
        try:
            if build_error:
                raise build_error
            checks, figures = case(bench, name)
            missed = [check for check, passed in checks.items() if not passed]
            passed = bool(checks) and not missed
            if missed:
                print(f"logicbench: case {name} missed: {'; '.join(missed)}", file=sys.stderr)
        except (CaseError, model.ModelError) as error:
            passed, figures = False, {}
            reason = str(error).strip().splitlines()
            print(f"logicbench: case {name} did not run: {reason[0] if reason else type(error).__name__}",
                  file=sys.stderr)
        except Exception as error:
            passed, figures = False, {}
            where = traceback.extract_tb(error.__traceback__)[-1]
            print(f"logicbench: case {name} crashed: {type(error).__name__}: {error} (line {where.lineno})",
                  file=sys.stderr)
        failures += not passed
        lines.append(f"case_{name} = {int(passed)}")
        lines += [f"{name}_{figure} = {value}" for figure, value in figures.items()]
    lines.append(f"failures = {failures}")
    return lines


def main(argv=None):
    global HOLD_BETA
    parser = argparse.ArgumentParser(prog="python -m guarsyn.logicbench")
    parser.add_argument("--rtl", type=Path, default=RTL,
                        help="RTL folder for the reset test; the model is always built from this tree's rtl/")
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="run only this model case")
    parser.add_argument("--hold", type=Path, metavar="PARAMETERS",
                        help="only the long hold run on this parameter file, NINT 24, FRAC 0x004000, tracking on")
    parser.add_argument("--cycles", type=int, default=HOLD_RUN_CYCLES, help="length of the hold run")
    parser.add_argument("--overlap", type=float, help="reset overlap of the hold run in seconds, the file's if absent")
    parser.add_argument("--hold-beta", type=float, help=f"beta of the trim hold cases instead of {HOLD_BETA}")
    args = parser.parse_args(argv)
    if args.hold_beta is not None:
        HOLD_BETA = args.hold_beta

    if args.hold:
        try:
            model_ready()
            model.build("rtl")
            print("\n".join(hold_run(args.hold, FOLDER.parent / "hold", args.cycles, overlap=args.overlap)))
        except (LogicError, CaseError, model.ModelError) as error:
            print(f"logicbench: {error}", file=sys.stderr)
            return 1
        return 0

    # Each stage returns its printed lines, or raises so that nothing is printed. The quick reset test
    # runs first, and its lines are printed after the cases.
    try:
        reset = report_reset(args.rtl)
        cases = report_model(names=args.case)
    except LogicError as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1
    print("\n".join(cases + reset))
    return 0


if __name__ == "__main__":
    sys.exit(main())
