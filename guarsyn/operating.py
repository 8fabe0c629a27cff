import re

from guarsyn.benchkit import DRIVERS, PUMP_CODES, BenchError, level_sources

VARACTOR_KICK_V = 0.05                    # on each varactor gate, opposite signs
BIAS_CORE_MIN_UA = 2.5                    # a started bias carries about 10 uA in its core branch

# Nets inside the analog top, as the decks below name them, and the pins that blocks drive
INTERNAL_NETS = {"ib_cp", "ib_vco", "ib_cml", "ib_amp", "vset_lo", "vset_mid", "vset_hi", "up", "upb", "dn", "dnb",
                 "cp_out", "vctrl", "tankp", "tankn", "half"}
DRIVEN_PINS = {"div_clk", "early", "clk_out", "clk_outb"} | {f"count{bit}" for bit in range(12)}

# Each deck gives the start of its own blocks and nets only
OWNERS = {
    "op_pump": ({"xbias", "xcp", "xlf"}, {"ib_cp", "ib_amp", "vset_lo", "vset_mid", "vset_hi"}),
    "op_oscillator": ({"xvco"}, {"ib_vco", "tankp", "tankn"}),
    "op_divider": ({"xdiv", "xfcount"}, {"ib_cml", "half", "div_clk"} | {f"count{bit}" for bit in range(12)}),
    "op_pfd_buffer": ({"xpfd", "xbuf"}, {"up", "upb", "dn", "dnb", "early", "clk_out", "clk_outb"}),
}


# OPERATING POINT DECKS

def bias_line():
    return "Xbias vdd 0 bias_en ib_cp ib_vco ib_cml ib_amp vset_lo vset_mid vset_hi bias"


def diode(name, net, multiplier):
    return (f"XMrx_{name} {net} {net} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 m={multiplier} "
            "ad=1.16 as=1.16 pd=5.16 ps=5.16")


def control(name, *extra):
    lines = "".join(line + "\n" for line in extra)
    return f""".control
set num_threads=1
op
let bias_core_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "bias_core_ua = $&bias_core_ua"
{lines}set filetype=ascii
write {name}.raw
.endc
.end
"""


def pump_deck(corner, band, vctrl):
    return f"""Operating point of the bias, pump and filter with the pump disabled and the filter at its preset
{corner.includes()}
Vdd vdd 0 {corner.vdd}
{level_sources(corner, band)}
Vcp_en cp_en 0 0

* PHASE DETECTOR AT REST
Vup up 0 0
Vupb upb 0 {corner.vdd}
Vdn dn 0 0
Vdnb dnb 0 {corner.vdd}

* FILTER PRESET
Vpreset_hold cp_out 0 {vctrl:.4f}

{bias_line()}
Xcp vdd 0 cp_en up upb dn dnb cp_out ib_cp ib_amp {PUMP_CODES} chargepump
Xlf vdd 0 cp_out vctrl preset1 preset0 vset_lo vset_mid vset_hi loopfilter
{diode("vco", "ib_vco", 5)}
{diode("cml", "ib_cml", 2)}
{control("op_pump")}"""


def oscillator_deck(corner, band, vctrl):
    return f"""Operating point of the bias and the oscillator at the preset control voltage
{corner.includes()}
Vdd vdd 0 {corner.vdd}
{level_sources(corner, band)}
Vpreset_hold vctrl 0 {vctrl:.4f}
{bias_line()}
Xvco vdd 0 vctrl band4 band3 band2 band1 band0 tankp tankn ib_vco vco
Xcoil tankp tankn coil
Cw_tankp tankp 0 20f
Cw_tankn tankn 0 20f
{diode("cp", "ib_cp", 1)}
{diode("amp", "ib_amp", 1)}
{diode("cml", "ib_cml", 2)}
{control("op_oscillator", "let tank_mid = (v(tankp) + v(tankn))/2", 'echo "tank_mid_v = $&tank_mid"')}"""


def divider_deck(corner, band, tank_mid, word):
    bits = "\n".join(f"Vp{bit} p{bit} 0 {corner.vdd if (word - 16) >> bit & 1 else 0}" for bit in range(4))
    count_pins = " ".join(f"count{bit}" for bit in reversed(range(12)))
    return f"""Operating point of the bias, divider and counter on a still tank
{corner.includes(parents=("divider",))}
* The TSPC flops' dynamic nodes have no DC path with the clock still.
.options rshunt=1e10
Vdd vdd 0 {corner.vdd}
{level_sources(corner, band)}
Vfcount_en fcount_en 0 0
Vfcount_clear fcount_clear 0 {corner.vdd}
{bits}
Vtank_hold_p tankp 0 {tank_mid:.4f}
Vtank_hold_n tankn 0 {tank_mid:.4f}
{bias_line()}
Xdiv vdd 0 tankp tankn ib_cml p3 p2 p1 p0 div_clk half divider
Xfcount vdd 0 half fcount_en fcount_clear {count_pins} fcount
Cw_div_clk div_clk 0 10f
{diode("cp", "ib_cp", 1)}
{diode("amp", "ib_amp", 1)}
{diode("vco", "ib_vco", 5)}
{control("op_divider")}"""


def pfd_buffer_deck(corner, band, tank_mid):
    return f"""Operating point of the phase detector with both clocks low and the output buffer on a still tank
{corner.includes()}
{DRIVERS}
Vdd vdd 0 {corner.vdd}
Vaux aux 0 {corner.vdd}
{level_sources(corner, band)}
Vref_hold ref_clk 0 0
Vdiv_hold div_clk 0 0
Vtank_hold_p tankp 0 {tank_mid:.4f}
Vtank_hold_n tankn 0 {tank_mid:.4f}
{bias_line()}
Xpfd vdd 0 ref_clk div_clk up upb dn dnb early pfd
Xbuf vdd 0 tankp tankn clk_out clk_outb outbuf
Xload_out clk_out aux next_stage
Xload_outb clk_outb aux next_stage
Cload_early early 0 5f
{diode("cp", "ib_cp", 1)}
{diode("amp", "ib_amp", 1)}
{diode("vco", "ib_vco", 5)}
{diode("cml", "ib_cml", 2)}
{control("op_pfd_buffer")}"""


# READING THE RESULTS

def read_operating_point(path):
    """Node voltages of an ASCII raw file written after op."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"operating point {path.name} not written: {error}") from None
    head, separator, tail = text.partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.MULTILINE)
    if not separator or not count or "Plotname: Operating Point" not in head:
        raise BenchError(f"{path.name} is not an operating point")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)\s*$", head.split("Variables:", 1)[1], re.MULTILINE)
    numbers = tail.split()
    if len(names) != int(count.group(1)) or not numbers or numbers[0] != "0" or len(numbers) != len(names) + 1:
        raise BenchError(f"{path.name}: {len(names)} names and {len(numbers) - 1} values "
                         f"for {count.group(1)} variables")
    voltages = {}
    for (name, kind), number in zip(names, numbers[1:]):
        if kind != "voltage":
            continue
        match = re.fullmatch(r"v\((.+)\)", name)
        voltages[match.group(1) if match else name] = float(number)
    return voltages


def top_name(node, instances, nets):
    """Name of a deck node in the loop deck, where the analog top is placed as Xtop; None if not owned."""
    first = node.split(".", 1)[0]
    if "." in node:
        return f"xtop.{node}" if first in instances else None
    if node not in nets:
        return None
    return f"xtop.{node}" if node in INTERNAL_NETS else node if node in DRIVEN_PINS else None


def initial_conditions(points, vctrl):
    """.ic values for the loop deck: every owned node, the filter at the preset and kicked varactor gates."""
    values = {}
    for deck, (instances, nets) in OWNERS.items():
        if deck not in points:
            raise BenchError(f"no operating point from {deck}")
        for node, volts in points[deck].items():
            name = top_name(node, instances, nets)
            if name is not None:
                values[name] = volts
    for node, sign in (("xtop.xvco.gatelp", 1), ("xtop.xvco.gateln", -1), ("xtop.xvco.gatehp", 1),
                       ("xtop.xvco.gatehn", -1)):
        if node not in values:
            raise BenchError(f"op_oscillator gave no {node[5:]}")
        values[node] += sign * VARACTOR_KICK_V
    for node in ("xtop.vctrl", "xtop.cp_out", "xtop.xlf.c1_top"):
        values[node] = vctrl
    return values


def ic_lines(values, per_line=6):
    items = [f"v({name})={volts:.5f}" for name, volts in sorted(values.items())]
    lines = []
    for index in range(0, len(items), per_line):
        lines.append((".ic " if index == 0 else "+ ") + " ".join(items[index:index + per_line]))
    return "\n".join(lines)


def block_operating_points(corner, band, vctrl, word):
    """Operating points of the block groups at this corner, through the corner's own includes."""
    points = {}

    def run(name, deck):
        log = corner.simulate(name, deck)
        core = re.search(r"^bias_core_ua = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if not core:
            raise BenchError(f"{name}: no bias core current printed")
        if float(core.group(1)) < BIAS_CORE_MIN_UA:
            raise BenchError(f"{name}: the bias sits in its off state ({float(core.group(1)):.3g} uA in the core)")
        points[name] = read_operating_point(corner.folder / f"{name}.raw")
        return log

    run("op_pump", pump_deck(corner, band, vctrl))
    log = run("op_oscillator", oscillator_deck(corner, band, vctrl))
    middle = re.search(r"^tank_mid_v = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not middle:
        raise BenchError("op_oscillator: no tank common mode printed")
    tank_mid = float(middle.group(1))
    run("op_divider", divider_deck(corner, band, tank_mid, word))
    run("op_pfd_buffer", pfd_buffer_deck(corner, band, tank_mid))
    return points
