import importlib.util
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = 100e6
NINT = 24
FRAC = 0x000400
BREAKPOINT = 0
TRIM_CODE = 16
GAIN_BITS = 4
GAIN_CODE = 6
VCTRL_POINTS = np.round(np.arange(0.45, 1.2501, 0.1), 2)
BACKGROUND = 10                           # niceness of runs off the sign-off's longest path
SURVEY_BELOW = 2                          # faster bands run after the survey; the whole deck runs slower
SURVEY_ABOVE = 1
LOGIC_SOURCES = ["rtl/quantizer.sv", "rtl/lock_detect.sv", "benches/cosim/loop_logic.sv"]


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    cpu: dict = field(default_factory=dict)
    niceness: int = 0

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise BenchError(f"run under signoff: {', '.join(missing)} not set")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]))

    @classmethod
    def standalone(cls, name, folder=None):
        """The same corner outside signoff: the kit header from the block-bench runner and the
        library's schematics from the sign-off configuration, in build/loop/CORNER unless a folder
        is given. The folder is emptied, so one that holds another run's files is refused."""
        spec = importlib.util.spec_from_file_location("rundeck", ROOT / "scripts/rundeck.py")
        rundeck = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(rundeck)
        if name not in rundeck.CORNERS:
            raise BenchError(f"unknown corner {name!r}; known: {', '.join(sorted(rundeck.CORNERS))}")
        library = signoff_configuration()["library"]
        folder = Path(folder).resolve() if folder else ROOT / "build/loop" / name
        if folder.is_dir() and any(folder.iterdir()) and not (folder / "header.spice").exists():
            raise BenchError(f"{folder} holds files of another run; the run empties its folder, so give a new one")
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        header = folder / "header.spice"
        header.write_text("\n".join(rundeck.kit_header(name) + [f".options {spice_options()}"]) + "\n")
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f".include {ROOT / library['schematic'].format(cell=cell)}\n"
                                   for cell in library["cells"]))
        _, vdd, temp, _, _ = rundeck.CORNERS[name]
        return cls(name, vdd, temp, header, netlist, folder)

    def includes(self, parents=()):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'blocks' / name}.spice" for name in parents]
        return "\n".join(lines)

    def simulate(self, name, text):
        """Run one deck in this corner's folder and return its log; any error is fatal."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        errors = self.folder / f"{name}.err"
        deck.write_text(text)

        # Standard error goes to a file of its own, because its notes can land in the middle of a
        # printed figure's line when both share one file.
        with open(log, "w") as handle, open(errors, "w") as error_handle:
            process = subprocess.Popen(["nice", "-n", str(self.niceness), "ngspice", "-b", deck.name],
                                       cwd=self.folder, stdout=handle, stderr=error_handle)
            _, code, usage = os.wait4(process.pid, 0)
        status = os.waitstatus_to_exitcode(code)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        output = log.read_text(errors="replace")
        if status != 0:
            raise BenchError(f"{name}: ngspice exited with {status}, see {log} and {errors}")
        fatal = re.search(r"^(Error.*|.*failed!.*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*)$",
                          output + "\n" + errors.read_text(errors="replace"), re.MULTILINE)
        if fatal:
            raise BenchError(f"{name}: {fatal.group(1).strip()} (see {log})")
        return output


def bisect_rising(function, low, high, steps=60):
    """Where a function that is negative at low and positive at high crosses zero, by bisection."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def figures(text):
    values = {}
    for name, value in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        values[name] = float(value)
    return values


def read_table(path, names):
    """Columns written by wrdata, one time column for each vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise BenchError(f"{path.name}: expected {2 * len(names)} columns")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time_axis, signal, level, rising=True):
    """Interpolated times at which a signal crosses a level in one direction."""
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time_axis[index] + share * (time_axis[index + 1] - time_axis[index])


# DECKS OF THE BENCHES FOLDER

def bench_deck(corner, name, run_files=None, **values):
    """A deck of benches/ at the corner, each named .param set to the value given.

    The deck's includes of library cells give way to the corner's netlist, and its other includes
    (parent blocks, shared bench parts) are made absolute. run_files maps an include's name in the
    deck to a file that the run writes for itself, such as a start file."""
    path = ROOT / "benches" / f"{name}.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"bench deck {name}: {error}") from None
    cells = {ROOT / "blocks" / f"{cell}.spice" for cell in _library_cells()}
    run_files = dict(run_files or {})
    body = []
    for line in lines[1:]:
        match = re.match(r"^(\s*\.include\s+)(\S+)(.*)$", line, re.IGNORECASE)
        if match:
            if match.group(2) in run_files:
                target = Path(run_files.pop(match.group(2))).resolve()
            else:
                target = (path.parent / match.group(2)).resolve()
            if target in cells:
                continue
            line = f"{match.group(1)}{target}{match.group(3)}"
        body.append(line)
    if run_files:
        raise BenchError(f"bench deck {name}: no include of {', '.join(run_files)}")
    text = "\n".join([lines[0], corner.includes()] + body) + "\n"
    for key, value in values.items():
        pattern = re.compile(rf"^(\.param\b[^\n]*?\s){key}=\S+", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{key}={value}", text, count=1)
        if count != 1:
            raise BenchError(f"bench deck {name}: no .param {key} to set")
    return text


def signoff_configuration():
    return tomllib.loads((ROOT / "signoff/guarsyn.toml").read_text())


def spice_options():
    """The solver options that sign-off puts in every header, for runs outside it."""
    return signoff_configuration()["spice"]["options"]


def _library_cells():
    return signoff_configuration()["library"]["cells"]


# OSCILLATOR FIT

def vco_frequencies(log, bands, points, run):
    """Frequencies (Hz) of the oscillator bench's log, one array a band over the points asked."""
    values = figures(log)
    tables = {}
    for band in bands:
        names = [f"f_b{band:02d}_p{point}_ghz" for point in points]
        missing = [name for name in names if name not in values]
        if missing:
            raise BenchError(f"{run}: no figure {missing[0]} in the log")
        tables[band] = np.array([values[name] for name in names]) * 1e9
    return tables


def vco_bands(corner):
    """Nine-point tables of the bands near the loop's target, from the oscillator bench.

    A first run of the middle control voltage alone over every band finds the band nearest the
    target; a second run gives every point of it and its neighbours."""
    target = (NINT + FRAC / (1 << 24)) * REFERENCE
    middle = len(VCTRL_POINTS) // 2
    survey = vco_frequencies(corner.simulate("vco_survey", bench_deck(corner, "vco_middle")),
                             range(32), [middle], "vco_survey")
    nearest = min(survey, key=lambda band: abs(survey[band][0] - target))
    first, last = max(nearest - SURVEY_BELOW, 0), min(nearest + SURVEY_ABOVE, 31)
    log = corner.simulate("vco", bench_deck(corner, "vco", band_first=first, band_last=last))
    return vco_frequencies(log, range(first, last + 1), range(len(VCTRL_POINTS)), "vco")


def pick_band(tables, target, offset=0.0):
    """Band whose middle control voltage lies nearest the target, and its nine-point table."""
    tables = {code: table + offset for code, table in tables.items()}
    middle = len(VCTRL_POINTS) // 2
    band = min(tables, key=lambda code: abs(tables[code][middle] - target))
    table = tables[band]
    if band in (min(tables), max(tables)) and band not in (0, 31):
        raise BenchError(f"band {band} is the last of the bands measured, so a better one may lie beyond it")
    if not (table.min() < target < table.max()):
        raise BenchError(f"band {band} does not reach {target / 1e9:.4f} GHz inside the usable control range")
    return band, table


def control_for(table, target):
    """Control voltage at which the piecewise-linear table gives the target frequency."""
    order = np.argsort(table)
    return float(np.interp(target, table[order], VCTRL_POINTS[order]))


# LOGIC

def build_logic(corner, forced, name):
    """The closed-loop logic built by Icarus into the run folder under name, the file that the deck's
    d_cosim model loads; forced lists the moduli of a run that forces them."""
    defines = [f"-DNINT={NINT}", f"-DFRAC=24'h{FRAC:06x}", f"-DBREAKPOINT={BREAKPOINT}"]
    if forced:
        defines.append("-DFORCED")
        (corner.folder / "moduli.hex").write_text("\n".join(f"{value:02x}" for value in forced) + "\n")
    binary = corner.folder / name
    result = subprocess.run(["iverilog", "-g2012", "-Wno-sensitivity-entire-vector", "-I", str(ROOT / "rtl"), *defines,
                             "-o", str(binary), *[str(ROOT / source) for source in LOGIC_SOURCES]],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"logic did not compile: {result.stderr.strip()}")
    return binary


def codes(prefix, value, bits):
    return [(f"{prefix}{bit}", (value >> bit) & 1) for bit in reversed(range(bits))]


def level_sources(corner, band, preset_released=True):
    lines = []
    for name, bit in codes("band", band, 5) + codes("trim_up", TRIM_CODE, 5) + codes("gain", GAIN_CODE, GAIN_BITS):
        lines.append(f"V{name} {name} 0 {corner.vdd if bit else 0}")
    if preset_released:
        lines += ["Vpreset1 preset1 0 0", "Vpreset0 preset0 0 0"]
    lines.append(f"Vbias_en bias_en 0 {corner.vdd}")
    return "\n".join(lines)


DRIVERS = (ROOT / "benches/bench_drivers.spice").read_text()


def pins(prefix, bits):
    """Bus pins, most significant first, as the subcircuits list them."""
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(bits)))


PUMP_CODES = f"{pins('trim_up', 5)} {pins('gain', GAIN_BITS)}"
