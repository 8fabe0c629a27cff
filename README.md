# Guarsyn

Guarsyn is a fractional-N clock synthesizer IP for the PHY of a wide stacked-memory interface, on
SKY130 at 1.8 V. It makes 2.34 to 2.46 GHz from a 100 MHz reference, with a divide ratio of 23.4 to
24.6. Its quantizer keeps the ensemble means of the accumulated error and of the pump's
piecewise-linear mismatch term constant over the fractional phase, so that a mismatch between the
charge pump's up and down currents adds no fractional spur.

```
 ref_clk --> PFD --up/dn--> charge pump --> loop filter --vctrl--> LC oscillator --tank--> output buffer --> clk_out
              ^  \early                                              |   band[4:0]
              |   \                                                  v
           div_clk  +--> logic: quantizer, lock detect        divider 16..31 --half--> fcount
              ^                 |  p[3:0] (one cycle ahead)        |
              +-----------------+----------------------------------+
   bias: beta multiplier, pump reference over res_high_po, vset ladder --> every block
```

Every block is a hand-written SPICE subcircuit on the kit's devices in `blocks/`, one block a file,
with its own bench in `benches/`. The logic is SystemVerilog in `rtl/`. The quantizer has a bit-true
Python model in `guarsyn/`, and the loop bench that joins the transistors and the logic is
`guarsyn/loopbench.py`. The quantizer's design is in `doc/quantizer.md`, the review of the plan in
`doc/design_review.rst`, and each design failure met so far has a note in `doc/failures/`.

## Getting started

The project needs `signoff`, the sign-off command, on the PATH, and ngspice, Icarus Verilog and
the SKY130 kit under `PDK_ROOT`. Only a run of `signoff run signoff/guarsyn.toml` whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

On a fresh machine, two commands do the whole set-up and run:

```
make loop CORNER=tt     # installs what is missing, then runs the closed loop on transistors at tt
make test               # the unit and known-answer tests
```

Other targets: `make loop CORNER=ss`, `make bench DECK=benches/cp_dc.spice CORNER=ff` for one block
bench, `make quantizer-spurs FRAC=0x000400` for the quantizer's spur scan, `make tables` to solve the
quantizer's tables again (about an hour), and `make signoff`. `make spurs`, `make budget`,
`make layout` and `make datasheet` stop with the pending item that they wait for.

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads) or from
the model, as the last column says. Nothing is drawn or extracted yet. The run column names the
command that made the figure. Rows of the specification that have no figure yet are listed in
`signoff/pending`.

| figure | tt | ss | ff | limit | run | from |
|---|---|---|---|---|---|---|
| lowest frequency, lowest band (GHz) | 2.153 | 2.046 | 2.262 | at most 2.34 | `signoff sim signoff/guarsyn.toml vco --corner C` | schematic |
| highest frequency, highest band (GHz) | 2.630 | 2.524 | 2.734 | at least 2.46 | same | schematic |
| least overlap of adjacent bands (%) | 47.2 | 41.4 | 51.6 | at least 30 | same | schematic |
| local Kvco over all bands (MHz/V) | 24.7 to 47.9 | | | 25 to 45 planned | same | schematic |
| output duty cycle (%) | 50.35 | 50.64 | 50.30 | 47 to 53 | `signoff sim signoff/guarsyn.toml buffer --corner tt`; ss and ff by `make bench DECK=benches/buffer.spice` | schematic |
| duty cycle, 20 mismatch samples at tt (%) | 49.91 to 50.88 | | | 47 to 53 | `signoff sim signoff/guarsyn.toml buffer --corner tt` | schematic |
| loop locked (ten cycles and settling) | 1 | 1 | no value (ten-cycle run: no operating point) | 1 | tt: `make loop CORNER=tt`; ss: `signoff sim signoff/guarsyn.toml loop --corner ss`; ff: `make loop CORNER=ff` | schematic, settling with phase-domain oscillator and divider |
| supply power in lock, analog blocks (mW) | 14.0 | 12.3 | | at most 50 at tt | same | schematic |
| ten cycles: counts as commanded | 10 of 10 | 10 of 10 | not run | every cycle | same | schematic |
| ten cycles: pump charge of the right sign | 10 of 10 | 10 of 10 | not run | every cycle over 30 ps | same | schematic |
| ten cycles: start from the preset, off the target (ppm) | -2.5 | -6.7 | not run | | same | schematic |
| settling: lock detector high from (us) | 10.88 | 10.88 | 10.88 | held to the end | same | schematic and model |
| settling: mean output frequency error (ppm) | -0.38 | -1.10 | -1.21 | within 10 | same | schematic and model |
| settling: spread of the mean phase error over the last three 2 us windows (ps) | 4.3 | 8.9 | 6.3 | within 10 | same | schematic and model |
| untrimmed pump mismatch, worst over 0.45 to 1.25 V | 0.0115 | 0.0146 | 0.0108 | 0.08 planned | `make bench DECK=benches/cp_dc.spice CORNER=C` | schematic |
| PFD reset overlap (ps) | 121 | 137 | 132 | 100 to 150 planned | `make bench DECK=benches/pfd_pulse.spice CORNER=C` | schematic |
| divider counts 16, 19, 24, 29, 31 at 2.4 GHz | exact | exact | exact | exact | `make bench DECK=benches/divider_counts.spice CORNER=C` | schematic |
| pulses on half a division cycle at 16, 19, 24, 29, 31 (frequency counter input) | 8, 9, 12, 14, 15 | | | floor(N/2) | `make bench DECK=benches/divider_counts.spice CORNER=tt` | schematic |
| divider counts 16 and 31 at 2.75 GHz | | exact | | exact | same deck with fin = 2.75 GHz | schematic |
| filter transimpedance against the planned values, 100 kHz to 3 MHz (%) | within 0.004 | | | | `tests/test_filter.py` (filter_ac at tt) | schematic |
| closed-loop bandwidth and peaking from that filter, Kvco x gain 35 MHz/V | 1.02 MHz, 1.14 dB | | | 0.7 to 1.4 MHz, 2 dB | `tests/test_filter.py` | schematic filter, linear loop |
| quantizer at FRAC 0x000400, designed breakpoint 3/32, beta 1.01 and 1.5: worst line over the local floor (dB) | 3.0 | | | no spur (under 10) | `make quantizer-spurs FRAC=0x000400 BREAKPOINT=3` | model |
| same, pump breakpoint moved to 11/32: first harmonic over the local floor (dB) | 23.6 | | | must show spurs | `make quantizer-spurs FRAC=0x000400 BREAKPOINT=3 KINK=0.34375` | model |

The lock detector raises locked at the end of its sixteenth 64-cycle window without a slip, so
the settling runs, whose phase error stays inside a cycle from the start, all lock at the same
instant. The power figure is the whole analog deck in the ten locked cycles: bias, PFD, pump,
filter, oscillator, divider, counter and output buffer. It does not hold the logic, whose power
comes with the flow.

At ff the ten-cycle run stops: the whole transistor deck finds no operating point there, and the
pre-roll's check (vctrl within 50 mV of its preset, oscillator within 3 % of the bench's curve)
rejects the state that the bounded transient search leaves. The settling run, which has no divider
or buffer on transistors, runs at ff; its figures are above. The row lock stands in
`signoff/pending` for ff, and `doc/failures/loop-ff-operating-point.md` records what was tried.

At tt the whole deck runs 0.42 % below the oscillator bench's curve at the same vctrl, because the
divider's and buffer's inputs load the tank more than the bench's copies of them. The ten-cycle run
measures that offset in a pre-roll and picks its band and preset from the shifted curves. The
oscillator bench itself moves by about 0.07 % with the order of the subcircuits in its netlist
(band 13 at tt: 2.3814 GHz at 0.45 V in `make loop`, 2.3798 GHz under `signoff sim`), a
difference of the order of the trapezoidal integration's phase error at the bench's 7 ps step.
The pre-roll measures the deck as it is run, so the start stays within a few ppm either way.

## Run time

CPU time of the loop bench at tt, one thread a ngspice run (`make loop CORNER=tt`): oscillator bench
152 s, pre-roll 122 s, ten cycles 503 s, settling 749 s; the ten cycles and the settling run side by
side, and the corner took 907 s of wall time. ss took about the same (`signoff sim`, 1060 s of wall
time). The whole of `.ci/run` on a clean clone with an empty HOME, on 8 cores, took 23.7 minutes
of wall time and 100 minutes of CPU, most of it the three loop corners, which signoff runs side by
side. On 2 cores it would take about 50 minutes; that figure is an estimate from the CPU time, not
a run.

## Interfaces

The analog top `blocks/guarsyn.spice` brings out the logic's interface as pins. The logic joins it
through d_cosim in the loop bench.

| pin | direction | function |
|---|---|---|
| ref_clk | in | 100 MHz reference, CMOS |
| clk_out, clk_outb | out | complementary output, CMOS |
| bias_en | in | bias enable, active high |
| cp_en | in | pump enable; low steers both currents into the dummy branch |
| p3..p0 | in | divider word, modulus 16 + p |
| band4..band0 | in | capacitor bank code; a higher code gives a lower frequency |
| trim_up4..trim_up0 | in | up-current trim, code 16 nominal, about 1 % a step |
| gain1, gain0 | in | pump gain 0.75, 1, 1.25, 1.5 times 100 uA |
| preset1, preset0 | in | filter preset: released, vset_lo, vset_mid, vset_hi |
| fcount_en, fcount_clear | in | frequency counter window and clear |
| count11..count0 | out | frequency counter |
| div_clk | out | divided clock to the logic |
| early | out | 1 when the reference edge came first |
