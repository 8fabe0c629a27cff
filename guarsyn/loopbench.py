import argparse
import importlib.util
import os
import shutil
import re
from concurrent.futures import ThreadPoolExecutor
import subprocess
import sys
import time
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
GAIN_CODE = 1
FORCED = [24, 24, 19, 29, 19, 24, 23]     # then the quantizer's own words
VCTRL_POINTS = np.round(np.arange(0.45, 1.2501, 0.1), 2)
LOGIC_SOURCES = ["rtl/quantizer.sv", "rtl/lock_detect.sv", "benches/cosim/loop_logic.sv"]

# ten-cycle run
PREROLL = 30e-9
PREROLL_VCTRL_V = 0.05                    # the pre-roll must hold vctrl this near its .ic value
PREROLL_FREQUENCY = 0.03                  # and run within this share of the bench's curve
TEN_CYCLES = 10
CHARGE_SIGN_MIN_PS = 30.0                 # phase errors smaller than this are not judged for sign
FILTER_CAPS = (50e-12, 1.5e-12, 1.0e-12)  # C1, C2, C3 with the varactor

# settling run
PHASE_ERROR = 1e-9
SETTLE_TIME = 13e-6
SETTLE_STEP = 1e-9                        # every settling figure holds at 1 ns; see doc/failures/loop-ci-timeout.md
WINDOW = 2e-6
FREQUENCY_PPM = 10.0
PHASE_SETTLE_PS = 10.0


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
    def standalone(cls, name):
        """The same corner outside signoff: the kit header from the block-bench runner and the
        library's schematics from the sign-off configuration, in build/loop/CORNER."""
        spec = importlib.util.spec_from_file_location("rundeck", ROOT / "scripts/rundeck.py")
        rundeck = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(rundeck)
        if name not in rundeck.CORNERS:
            raise BenchError(f"unknown corner {name!r}; known: {', '.join(sorted(rundeck.CORNERS))}")
        library = tomllib.loads((ROOT / "signoff/guarsyn.toml").read_text())["library"]
        folder = ROOT / "build/loop" / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        header = folder / "header.spice"
        header.write_text("\n".join(rundeck.kit_header(name)) + "\n")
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
        deck.write_text(text)
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
            _, code, usage = os.wait4(process.pid, 0)
        status = os.waitstatus_to_exitcode(code)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        output = log.read_text(errors="replace")
        if status != 0:
            raise BenchError(f"{name}: ngspice exited with {status}, see {log}")
        fatal = re.search(r"^(Error.*|.*failed!.*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*)$",
                          output, re.MULTILINE)
        if fatal:
            raise BenchError(f"{name}: {fatal.group(1).strip()} (see {log})")
        return output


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


# OSCILLATOR FIT

def vco_bands(corner):
    """Frequencies of every band at the nine control voltages, from the oscillator bench."""
    text = (ROOT / "benches/vco.spice").read_text().splitlines()
    body = [line for line in text[1:] if not re.match(r"^\s*\.include\s", line, re.IGNORECASE)]
    deck = "\n".join([text[0], corner.includes()] + body) + "\n"
    values = figures(corner.simulate("vco", deck))
    tables = {}
    for band in range(32):
        table = [values.get(f"f_b{band:02d}_p{point}_ghz") for point in range(len(VCTRL_POINTS))]
        if any(value is None for value in table):
            raise BenchError(f"oscillator bench gave no frequency table for band {band}")
        tables[band] = np.array(table) * 1e9
    return tables


def pick_band(tables, target, offset=0.0):
    """Band whose middle control voltage lies nearest the target, and its nine-point table."""
    tables = {code: table + offset for code, table in tables.items()}
    middle = len(VCTRL_POINTS) // 2
    band = min(tables, key=lambda code: abs(tables[code][middle] - target))
    table = tables[band]
    if not (table.min() < target < table.max()):
        raise BenchError(f"band {band} does not reach {target / 1e9:.4f} GHz inside the usable control range")
    return band, table


def control_for(table, target):
    """Control voltage at which the piecewise-linear table gives the target frequency."""
    order = np.argsort(table)
    return float(np.interp(target, table[order], VCTRL_POINTS[order]))


# LOGIC

def build_logic(corner, forced):
    defines = [f"-DNINT={NINT}", f"-DFRAC=24'h{FRAC:06x}", f"-DBREAKPOINT={BREAKPOINT}"]
    if forced:
        defines.append("-DFORCED")
        (corner.folder / "moduli.hex").write_text("\n".join(f"{value:02x}" for value in forced) + "\n")
    binary = corner.folder / ("logic_forced.vvp" if forced else "logic.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wno-sensitivity-entire-vector", "-I", str(ROOT / "rtl"), *defines,
                             "-o", str(binary), *[str(ROOT / source) for source in LOGIC_SOURCES]],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"logic did not compile: {result.stderr.strip()}")
    return binary


def logic_models(corner, binary):
    """d_cosim and its input bridge, shared by both closed-loop decks."""
    return "\n".join([
        "* LOGIC",
        "* One threshold on the bridges into the logic: a band between two would pass an unknown state,",
        "* which the logic takes as a second clock edge.",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{binary}"]',
        f".model to_logic adc_bridge in_low={0.5 * corner.vdd} in_high={0.5 * corner.vdd}",
        "abridge_in [ref_clk div_clk rst_src] [ref_d div_d rst_d] to_logic",
        "alogic [ref_d div_d rst_d] [p3_d p2_d p1_d p0_d locked_d lost_d] logic",
    ])


def codes(prefix, value, bits):
    return [(f"{prefix}{bit}", (value >> bit) & 1) for bit in reversed(range(bits))]


def level_sources(corner, band):
    lines = []
    for name, bit in codes("band", band, 5) + codes("trim_up", TRIM_CODE, 5) + codes("gain", GAIN_CODE, 2):
        lines.append(f"V{name} {name} 0 {corner.vdd if bit else 0}")
    lines += ["Vpreset1 preset1 0 0", "Vpreset0 preset0 0 0", f"Vbias_en bias_en 0 {corner.vdd}"]
    return "\n".join(lines)


DRIVERS = """
* BENCH DRIVERS AND LOADS ON THEIR OWN SUPPLY
.subckt bench_inverter in out aux
XMn out in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp out in aux aux sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
.subckt next_stage in aux
XMn out in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp out in aux aux sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_in in 0 50f
.ends
"""


# TEN CYCLES ON TRANSISTORS

def ten_cycle_deck(corner, band, vctrl, logic, preroll_only=False):
    stop_guess = PREROLL if preroll_only else PREROLL + (TEN_CYCLES + 3) / REFERENCE
    count_pins = " ".join(f"count{bit}" for bit in reversed(range(12)))
    return f"""Ten reference cycles of the whole loop on transistors, started in lock
{corner.includes(parents=("divider", "guarsyn"))}
.options method=trap
{DRIVERS}
* SUPPLIES
Vdd vdd 0 {corner.vdd}
Vaux aux 0 {corner.vdd}

* REFERENCE, HELD LOW UNTIL ALIGNED
Vref ref_src 0 PULSE(0 {corner.vdd} 1 40p 40p 4.96n 10n)
Xref1 ref_src ref_b aux bench_inverter
Xref2 ref_b ref_clk aux bench_inverter

* REGISTER LEVELS
{level_sources(corner, band)}
Vcp_en cp_en 0 PWL(0 0 1 0)
Vfcount_en fcount_en 0 0
Vfcount_clear fcount_clear 0 {corner.vdd}
Vrst rst_src 0 PWL(0 0 1 0)

{logic_models(corner, logic)}
.model from_logic dac_bridge out_low=0 out_high={corner.vdd} t_rise=50p t_fall=50p
abridge_out [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] from_logic

* SYNTHESIZER
Xtop vdd 0 ref_clk clk_out clk_outb bias_en cp_en p3 p2 p1 p0 band4 band3 band2 band1 band0
+ trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 gain1 gain0 preset1 preset0 fcount_en fcount_clear
+ {count_pins} div_clk early guarsyn
Xload_out clk_out aux next_stage
Xload_outb clk_outb aux next_stage
Cload_early early 0 5f

.ic v(xtop.vctrl)={vctrl:.4f} v(xtop.cp_out)={vctrl:.4f} v(xtop.xlf.c1_top)={vctrl:.4f}
.ic v(xtop.tankp)={corner.vdd / 2 + 0.2:.3f} v(xtop.tankn)={corner.vdd / 2 - 0.2:.3f}

.control
set num_threads=1
save time xtop.tankp xtop.tankn div_clk ref_clk xtop.cp_out xtop.vctrl xtop.xlf.c1_top vdd#branch
{'' if preroll_only else f'stop when time = {PREROLL}'}
* Should the stepping methods fail, the operating point by transient is kept short, so that a
* deck with no operating point stops in minutes; the pre-roll check then rejects its state.
optran 1 1 1 100p 60n 0
tran 1p {stop_guess:.4e} 0 5p

* OSCILLATOR AFTER THE PRE-ROLL
let vd = v(xtop.tankp) - v(xtop.tankn)
meas tran crossing_first WHEN vd=0 RISE=1 FROM={PREROLL - 6e-9}
meas tran crossing_last WHEN vd=0 RISE=11 FROM={PREROLL - 6e-9}
let vco_period = (crossing_last - crossing_first)/10
let vco_hz = 1/vco_period
meas tran vctrl_end AVG v(xtop.vctrl) FROM={PREROLL - 6e-9} TO={PREROLL}
echo "preroll_vco_hz = $&vco_hz"
echo "preroll_vctrl_v = $&vctrl_end"
{'quit 0' if preroll_only else ''}

* ALIGN THE REFERENCE WITH THE DIVIDER
meas tran divider_edge WHEN v(div_clk)={corner.vdd / 2} RISE=1 FROM={PREROLL - 12e-9}
let divider_period = {NINT}*vco_period
let reference_period = {1 / REFERENCE}
let aligned = divider_edge + ceil(({PREROLL} + 2n - divider_edge)/divider_period)*divider_period
let high_time = reference_period/2 - 40p
alter @vref[pulse] = [ 0 {corner.vdd} $&aligned 40p 40p $&high_time $&reference_period ]
let release = aligned - 3n
let release_end = release + 50p
alter @vrst[pwl] = [ 0 0 $&release 0 $&release_end {corner.vdd} ]
let enable = aligned - 2n
let enable_end = enable + 50p
alter @vcp_en[pwl] = [ 0 0 $&enable 0 $&enable_end {corner.vdd} ]
let finish = aligned + {TEN_CYCLES + 0.6}*reference_period
echo "ten-cycle start $&aligned s, reference period $&reference_period s"
stop when time = $&finish
resume

wrdata tencycle.txt v(xtop.tankp,xtop.tankn) v(div_clk) v(ref_clk) v(xtop.cp_out) v(xtop.vctrl) v(xtop.xlf.c1_top) i(vdd)
echo "aligned_s = $&aligned"
echo "reference_period_s = $&reference_period"
.endc
.end
"""


def ten_cycles(corner, tables, band, vctrl):
    logic = build_logic(corner, FORCED)

    # PRESET FROM A PRE-ROLL
    # The whole deck loads the tank more than the oscillator bench does, so a short pre-roll
    # measures the offset. The band and preset are then chosen again on the shifted curves, and
    # the small drift of vctrl during the pre-roll is taken off the preset.
    target = (NINT + FRAC / (1 << 24)) * REFERENCE
    first = figures(corner.simulate("preroll", ten_cycle_deck(corner, band, vctrl, logic, preroll_only=True)))
    if "preroll_vco_hz" not in first or "preroll_vctrl_v" not in first:
        raise BenchError("pre-roll printed no oscillator frequency or control voltage")
    end = first["preroll_vctrl_v"]
    expected = float(np.interp(end, VCTRL_POINTS, tables[band]))
    if abs(end - vctrl) > PREROLL_VCTRL_V or abs(first["preroll_vco_hz"] / expected - 1) > PREROLL_FREQUENCY:
        raise BenchError(f"pre-roll ended at vctrl {end:.3f} V for a preset of {vctrl:.3f} V and "
                         f"{first['preroll_vco_hz'] / 1e9:.4f} GHz against {expected / 1e9:.4f} GHz on the "
                         "bench's curve: the deck's operating point is not the preset one")
    offset = first["preroll_vco_hz"] - expected
    band, shifted = pick_band(tables, target, offset)
    corrected = control_for(shifted, target) - (end - vctrl)

    log = corner.simulate("tencycle", ten_cycle_deck(corner, band, corrected, logic))
    values = figures(log)
    for key in ("aligned_s", "reference_period_s", "preroll_vco_hz"):
        if key not in values:
            raise BenchError(f"ten-cycle run printed no {key}")
    names = ["tank", "div", "ref", "cp_out", "vctrl", "c1", "supply"]
    time_axis, wave = read_table(corner.folder / "tencycle.txt", names)
    start = values["aligned_s"] - 1e-9
    period = values["reference_period_s"]
    stop = start + TEN_CYCLES * period

    vco_edges = crossings(time_axis, wave["tank"], 0.0)
    div_edges = crossings(time_axis, wave["div"], corner.vdd / 2)
    ref_edges = crossings(time_axis, wave["ref"], corner.vdd / 2)
    div_edges = div_edges[(div_edges > start - period) & (div_edges < stop + period)]
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < stop)]
    if ref_edges.size < TEN_CYCLES:
        raise BenchError(f"ten-cycle run: {ref_edges.size} reference edges, expected {TEN_CYCLES}")

    # COUNTS
    # The first word goes out at the release, before the aligned edge, and is counted from that
    # edge on: the divider counts a word written after one edge in the cycle after the next.
    release = values["aligned_s"] - 3e-9
    edges = div_edges[div_edges > release]
    counts = [int(np.count_nonzero((vco_edges > a) & (vco_edges <= b))) for a, b in zip(edges[:-1], edges[1:])]
    expected = expected_moduli(len(counts))
    misses = sum(count != word for count, word in zip(counts, expected))

    # CORRECTION SIGN
    c1, c2, c3 = FILTER_CAPS
    charge_checked = 0
    charge_wrong = 0
    errors_ps = []
    for index, ref in enumerate(ref_edges[:TEN_CYCLES]):
        div = div_edges[np.argmin(np.abs(div_edges - ref))]
        error_ps = (div - ref) * 1e12
        errors_ps.append(error_ps)
        before, after = ref - 2e-9, ref + period - 2e-9
        charge = sum(cap * (np.interp(after, time_axis, wave[node]) - np.interp(before, time_axis, wave[node]))
                     for cap, node in zip((c1, c2, c3), ("c1", "cp_out", "vctrl")))
        if abs(error_ps) >= CHARGE_SIGN_MIN_PS:
            charge_checked += 1
            charge_wrong += int(np.sign(charge) != np.sign(error_ps))
    window = (time_axis >= ref_edges[0]) & (time_axis <= ref_edges[0] + TEN_CYCLES * period)
    supply = -np.trapezoid(wave["supply"][window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0])
    return {
        "deck_offset_ppm": offset / target * 1e6,
        "preroll_drift_v": end - vctrl,
        "tencycle_band": band,
        "preset_v": corrected,
        "start_error_ppm": (values["preroll_vco_hz"] / target - 1) * 1e6,
        "count_cycles": len(counts),
        "count_errors": misses,
        "charge_checked": charge_checked,
        "charge_sign_errors": charge_wrong,
        "phase_error_max_ps": float(np.max(np.abs(errors_ps))),
        "power_mw": supply * corner.vdd * 1e3,
        "vco_ghz": 1e-9 / ((vco_edges[-1] - vco_edges[-41]) / 40),
    }


def expected_moduli(count):
    from guarsyn.quantizer import Quantizer
    steps, _, _ = Quantizer(FRAC, BREAKPOINT).run(count + len(FORCED))
    # After the list runs out the word in force is the quantizer's latest, one step behind the edge count.
    first = len(FORCED) - 1
    return FORCED + [int(NINT + step) for step in steps[first: first + count - len(FORCED)]]




# SETTLING RUN WITH THE PHASE-DOMAIN OSCILLATOR AND DIVIDER

def settling_deck(corner, band, table, vctrl, logic):
    period = 1 / REFERENCE
    # The model starts at phase 0 and its first edge comes half a cycle later.
    first_edge = 0.5 * NINT / (np.interp(vctrl, VCTRL_POINTS, table))
    # Outside the fitted range the end segments are extended, so the model keeps its gain there.
    low_slope = (table[1] - table[0]) / (VCTRL_POINTS[1] - VCTRL_POINTS[0])
    high_slope = (table[-1] - table[-2]) / (VCTRL_POINTS[-1] - VCTRL_POINTS[-2])
    volts = [0.0] + list(VCTRL_POINTS) + [corner.vdd]
    freqs = [table[0] - low_slope * VCTRL_POINTS[0]] + list(table) + [table[-1] + high_slope * (corner.vdd - VCTRL_POINTS[-1])]
    points = ", ".join(f"{v:.3f}, {f:.6e}" for v, f in zip(volts, freqs))
    return f"""Settling of the loop with transistor PFD, pump, filter and bias, and a phase-domain oscillator and divider
{corner.includes()}
.options method=trap klu
{DRIVERS}
* SUPPLIES
Vdd vdd 0 {corner.vdd}
Vaux aux 0 {corner.vdd}

* REFERENCE WITH AN INITIAL PHASE ERROR
Vref ref_src 0 PULSE(0 {corner.vdd} {first_edge + PHASE_ERROR:.4e} 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
Xref1 ref_src ref_b aux bench_inverter
Xref2 ref_b ref_clk aux bench_inverter

* REGISTER LEVELS
{level_sources(corner, 0)}
Vcp_en cp_en 0 {corner.vdd}
Vrst rst_src 0 PWL(0 0 2n 0 2.05n {corner.vdd})

* BLOCKS ON TRANSISTORS
Xbias vdd 0 bias_en ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias
Xpfd vdd 0 ref_clk div_clk up upb dn dnb early pfd
Xcp vdd 0 cp_en up upb dn dnb cp_out ib_cp ib_amp trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 gain1 gain0 chargepump
Xlf vdd 0 cp_out vctrl preset1 preset0 vset_lo vset_mid vset_hi loopfilter
Cw_cp_out cp_out 0 6f
Cw_vctrl vctrl 0 8f
Cload_early early 0 5f
{receivers()}
{varactor_load(corner, band)}

* PHASE-DOMAIN OSCILLATOR AND DIVIDER
* The divider's output frequency is the fitted oscillator frequency over the modulus in force.
Bfreq divider_rate 0 V = pwl(v(vctrl), {points}) / (16 + 8*v(m3) + 4*v(m2) + 2*v(m1) + v(m0))
.model phase_domain d_osc cntl_array=[0 1e12] freq_array=[0 1e12] duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13
aosc divider_rate div_model phase_domain
* The modulus changes on the model's own edge. A flop of the event simulator does this with no
* delay; the logic's outputs arrive later, as from real flops, and are settled by then.
{modulus_flops()}
.model model_bits dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
abits [m3_d m2_d m1_d m0_d] [m3 m2 m1 m0] model_bits
.model divider_edge dac_bridge out_low=0 out_high={corner.vdd} t_rise=40p t_fall=40p
aedge [div_model] [div_drive] divider_edge
Xdiv1 div_drive div_b vdd bench_inverter
Xdiv2 div_b div_clk vdd bench_inverter
Cw_div_clk div_clk 0 10f

{logic_models(corner, logic)}
.model lock_level dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
alock [locked_d lost_d] [locked lost] lock_level

.ic v(vctrl)={vctrl:.4f} v(cp_out)={vctrl:.4f} v(xlf.c1_top)={vctrl:.4f}

.control
set num_threads=1
* XSPICE would force trtol to 1 and double the time points; the analog default serves here.
set xtrtol=7
save time vctrl ref_clk div_clk locked lost m3 m2 m1 m0
tran 10p {SETTLE_TIME:.4e} 0 {SETTLE_STEP:.1e}
wrdata settling.txt v(vctrl) v(ref_clk) v(div_clk) v(locked) v(lost) v(m3) v(m2) v(m1) v(m0)
.endc
.end
"""


def modulus_flops():
    """Flops that give the phase-domain divider its modulus on its own edge, starting at NINT."""
    lines = []
    for bit in reversed(range(4)):
        start = ((NINT - 16) >> bit) & 1
        lines.append(f".model modulus_flop{bit} d_dff clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 ic={start}")
        lines.append(f"aflop{bit} p{bit}_d div_model null null m{bit}_d m{bit}_n modulus_flop{bit}")
    return "\n".join(lines)


def receivers():
    """Diode loads for the bias outputs that feed blocks outside this run."""
    return """XMrx_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 m=5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMrx_cml ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 m=2 ad=1.16 as=1.16 pd=5.16 ps=5.16"""


def varactor_load(corner, band):
    """The oscillator block with its tail off, so that vctrl sees the varactors of the band in use."""
    bits = " ".join(f"{corner.vdd if (band >> bit) & 1 else 0}" for bit in reversed(range(5)))
    return "\n".join([
        "* VARACTOR LOAD",
        "* The oscillator block is placed with no tail current and its tank held at mid-rail, so vctrl",
        "* carries the varactors' small-signal load while the phase-domain model stands in for the tank.",
        f"Vtank_mid tank_mid 0 {corner.vdd / 2}",
        "Vvco_off vco_off 0 {}".format(corner.vdd),
        "Xvco_load vdd 0 vctrl band_load4 band_load3 band_load2 band_load1 band_load0 tank_mid tank_mid vco_off vco",
    ] + [f"Vband_load{bit} band_load{bit} 0 {value}" for bit, value in zip(reversed(range(5)), bits.split())])


def settling(corner, band, table, vctrl):
    logic = build_logic(corner, None)
    corner.simulate("settling", settling_deck(corner, band, table, vctrl, logic))
    names = ["vctrl", "ref", "div", "locked", "lost", "m3", "m2", "m1", "m0"]
    time_axis, wave = read_table(corner.folder / "settling.txt", names)
    ref_edges = crossings(time_axis, wave["ref"], corner.vdd / 2)
    div_edges = crossings(time_axis, wave["div"], corner.vdd / 2)
    lock_rise = crossings(time_axis, wave["locked"], 0.5)
    lock_fall = crossings(time_axis, wave["locked"], 0.5, rising=False)
    locked_at_end = wave["locked"][-1] > 0.5
    lock_time = float(lock_rise[0]) if lock_rise.size else np.nan
    held = locked_at_end and lock_rise.size == 1 and lock_fall.size == 0

    # MEAN OUTPUT FREQUENCY
    # Oscillator cycles between two divider edges are the moduli in force, so the output frequency
    # over the last window is their sum over the time between the edges.
    end = time_axis[-1]
    target = (NINT + FRAC / (1 << 24)) * REFERENCE
    edges = div_edges[div_edges >= end - WINDOW]
    if edges.size < 50:
        raise BenchError(f"settling run: {edges.size} divider edges in the last window")
    modulus = 16 + sum(weight * (wave[f"m{bit}"] > 0.5) for bit, weight in zip((3, 2, 1, 0), (8, 4, 2, 1)))
    in_force = np.interp(edges[:-1] + 2e-9, time_axis, modulus)
    cycles = float(np.sum(np.round(in_force)))
    frequency_ppm = (cycles / (edges[-1] - edges[0]) / target - 1) * 1e6

    # MODEL AGAINST ITS FITTED CURVE
    # The same mean taken from vctrl through the fitted curve shows the phase-domain model's own
    # integration error, which moves the locked vctrl slightly off the curve.
    order = np.argsort(VCTRL_POINTS)
    mask = time_axis >= edges[0]
    curve = np.interp(wave["vctrl"][mask], VCTRL_POINTS[order], table[order])
    curve_ppm = (np.trapezoid(curve, time_axis[mask]) / (time_axis[-1] - edges[0]) / target - 1) * 1e6

    # MEAN PHASE ERROR IN THE LAST THREE WINDOWS
    means = []
    for index in range(3):
        low, high = end - (index + 1) * WINDOW, end - index * WINDOW
        refs = ref_edges[(ref_edges > low) & (ref_edges <= high)]
        divs = np.array([div_edges[np.argmin(np.abs(div_edges - ref))] for ref in refs])
        means.append(np.mean(divs - refs) * 1e12)
    phase_spread = float(np.ptp(means))
    return {
        "lock_time_us": lock_time * 1e6,
        "lock_held": int(held),
        "frequency_error_ppm": frequency_ppm,
        "model_curve_error_ppm": curve_ppm,
        "phase_mean_ps": means[0],
        "phase_settle_ps": phase_spread,
    }


def main():
    parser = argparse.ArgumentParser(description="Closed-loop bench: ten cycles on transistors and the settling run.")
    parser.add_argument("mode", choices=["loop"])
    parser.add_argument("--corner", help="run outside signoff at this corner, in build/loop/CORNER")
    args = parser.parse_args()
    started = time.time()
    try:
        corner = Corner.standalone(args.corner) if args.corner else Corner.from_environment()
        target = (NINT + FRAC / (1 << 24)) * REFERENCE
        tables = vco_bands(corner)
        band, table = pick_band(tables, target)
        vctrl = control_for(table, target)
        print(f"fitted band {band}, control {vctrl:.4f} V for {target / 1e9:.6f} GHz")

        # The two runs are independent, so they run side by side. Each one's figures are printed
        # even when the other fails.
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {"ten-cycle run": pool.submit(ten_cycles, corner, tables, band, vctrl),
                    "settling run": pool.submit(settling, corner, band, table, vctrl)}
        results, failures = {}, []
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except BenchError as error:
                failures.append(f"{name}: {error}")
    except BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    for figures_of_run in results.values():
        for key, value in figures_of_run.items():
            print(f"{key} = {value:.6g}")
    for name, seconds in corner.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"wall_s = {time.time() - started:.0f}")
    if failures:
        for failure in failures:
            print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1
    ten, settle = results["ten-cycle run"], results["settling run"]
    ten_ok = (ten["count_cycles"] >= TEN_CYCLES and ten["count_errors"] == 0 and ten["charge_sign_errors"] == 0
              and ten["charge_checked"] > 0)
    settle_ok = (settle["lock_held"] == 1 and abs(settle["frequency_error_ppm"]) <= FREQUENCY_PPM
                 and settle["phase_settle_ps"] <= PHASE_SETTLE_PS)
    print(f"locked = {int(ten_ok and settle_ok)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
