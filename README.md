# Guarsyn

Guarsyn is a fractional-N clock synthesizer IP for the PHY of a wide stacked-memory interface, on
SKY130 at 1.8 V. It makes 2.34 to 2.46 GHz from a 100 MHz reference, with a divide ratio of 23.4 to
24.6. Its quantizer keeps the ensemble means of the accumulated error and of the pump's
piecewise-linear mismatch term constant over the fractional phase, so that a mismatch between the
charge pump's up and down currents adds no fractional spur.

```
 ref_clk --> PFD --up/dn--> charge pump --> loop filter --vctrl--> LC oscillator --tank--> output buffer --> clk_out
              ^  \early       ^ gain, trim      ^ preset            |   band[4:0]
              |   \           |                 |                   v
           div_clk  +--> logic: quantizer, tracker, sequencer,   divider 16..31 --half--> fcount
              ^         band search, gain cal, trim, lock, regs     |                        |
              |                 |  p[3:0] (one cycle ahead)        |                        |
              +-----------------+----------------------------------+----- count[11:0] ------+
   bias: beta multiplier, pump reference over res_high_po, vset ladder --> every block
```

Every block is a hand-written SPICE subcircuit on the kit's devices in `blocks/`, one block a file,
with its own bench in `benches/`. The logic is SystemVerilog in `rtl/`, one module a file under the
top `guarsyn_logic`. A real-number SystemVerilog model of the analog blocks in `model/` wraps the
real logic and runs in Verilator. The Python in `guarsyn/` holds the quantizer's bit-true model and
table generator, the loop bench (`loopbench.py` with `tencycle.py`, `settling.py` and
`agreement.py`), the fits of the model's parameters at a corner (`fit.py`), the model bench's
figures (`modelbench.py`) with the exact linear loop of a parameter file (`linearloop.py`) and the
logic bench (`logicbench.py`). The quantizer's design is in `doc/quantizer.md`, the review table
in `doc/design_review.rst`, the corner crossings in `doc/crossings.md`, the planted loop faults in
`doc/loop-faults.md`, the pump faults tried on the model in `doc/pump-faults.md`, and each design
failure met so far has a note in `doc/failures/`.

## Getting started

The project needs `signoff`, the sign-off command, on the PATH, and ngspice, Icarus Verilog,
Verilator, Yosys with read_slang, and the SKY130 kit under `PDK_ROOT`. Only a run of
`signoff run signoff/guarsyn.toml` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands do the whole set-up and run:

```
make loop CORNER=tt     # installs what is missing, then runs the closed loop on transistors at tt
make test               # lint, synthesis check and the unit and known-answer tests
```

Other targets:

| command | what it does |
|---|---|
| `make loop CORNER=ss` | the loop bench at one corner outside sign-off, in `build/loop/CORNER` |
| `make bench DECK=benches/cp_dc.spice CORNER=ff` | one block bench in plain ngspice |
| `make spurs FRAC=0x000400` | the model's spur lines for one word, with the fitted pump and then beta 1.5 with tracking on and off; the typed-in case unless `PARAMS=` names a fitted file |
| `make budget CORNER=tt PARAMS=FILE` | the jitter budget by source on a fitted parameter file (`build/fit/CORNER/model_parameters.txt` unless `PARAMS=` is given), and `doc/plots/phase_noise_CORNER.png`; estimates from simulated sensitivities and device noise |
| `signoff sim signoff/guarsyn.toml pfdcp --corner tt --samples 20` | the PFD and pump bench: trim null, arbiter flip, zero-charge and lock phase, untrimmed beta |
| `make quantizer-spurs FRAC=0x000400` | the quantizer's spur scan without the loop |
| `make lint`, `make logic` | Verilator lint and Yosys synthesis of every module; the logic bench and the logic tests |
| `make model`, `make model-speed` | the model around the real logic; its speed in reference cycles a second |
| `make tables` | the quantizer's tables solved again (about an hour) |
| `make signoff` | the whole sign-off, with its CPU time in `build/signoff.time` |
| `make cpu` | CPU time by bench, run and corner of the last sign-off run, from the figures the benches print |
| `build/venv/bin/python scripts/early_delays.py` | runs the PFD fit deck at ss and ff and writes the arbiter's decision delays for the flow's input delays of early (`flow/early_delays.tcl`) |
| `build/venv/bin/python scripts/pump_memory.py --corner tt [--hold]` | the middle tap's charge run and the fit's memory stretch of the quantizer's own phase errors, with the filter released or the pump node held by 1 uF, and the memory figures |
| `build/venv/bin/python scripts/pump_charge_order.py --corner tt` | the pump charge deck run in the ten-cycle run's order of phase errors and alternating out to 2.1 ns, to show the pump's memory of earlier cycles |
| `build/venv/bin/python scripts/vco_tail_line.py --corner tt --parameters FILE` | the budget's oscillator bias line taken again from the tail current's own noise (`benches/vco_tail_noise.spice`), for filters inside the oscillator that the budget cannot see |

`make layout` and `make datasheet` stop with the pending item that they wait for.
The model bench runs outside sign-off as
`build/venv/bin/python -m guarsyn.loopbench model --corner C`: it fits the model at the corner in
`build/fit/C/`, writes `model_parameters.txt` there and prints the model's rows.
`build/venv/bin/python -m guarsyn.modelbench all --parameters FILE` runs the rows alone on a
parameter file.

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads) or from
the model, as the last column says. Nothing is drawn or extracted yet. The run column names the run
that made the figure. Rows of the specification that have no figure yet, or miss, are listed in
`signoff/pending`. The loop, model, oscillator and buffer figures come from the sign-off run of
`.ci/run` on a clean clone of commit 2ad2d13 with an empty HOME, on 8 cores (the run named "CI run"
below; the run of 5300b80 printed the same figures). It ended SIGNOFF OPEN, with only the pending rows open, and caught both planted faults (the
logic fault and the pump slip `pump_units_on_switch_node` on the spur row); 457 tests passed. The
pump in that run has its cascoded up side and four gain bits (40 to 190 uA), the PFD's reset
overlap outlasts the turn-on, and the model's pump carries the measured charge curve, scaled to the
code in force, and the one-cycle memory fitted from a stretch of the quantizer's own phase errors. Every deck runs on ngspice's KLU solver.

| figure | tt | ss | ff | limit | run | from |
|---|---|---|---|---|---|---|
| lowest frequency, lowest band (GHz) | 2.153 | 2.046 | 2.262 | at most 2.34 | oscillator bench, CI run (`signoff sim signoff/guarsyn.toml vco --corner C` alone) | schematic |
| highest frequency, highest band (GHz) | 2.630 | 2.524 | 2.734 | at least 2.46 | same | schematic |
| least overlap of adjacent bands (%) | 47.2 | 41.4 | 51.6 | at least 30 | same | schematic |
| output duty cycle (%) | 50.35 | 50.60 | 50.06 | 47 to 53 | buffer bench, CI run | schematic |
| duty cycle, 20 mismatch samples at tt (%) | 49.91 to 50.88 | | | 47 to 53 | buffer bench, CI run | schematic |
| ten cycles: counts as commanded | 10 of 10 | 10 of 10 | 10 of 10 | every cycle | loop bench, CI run | schematic |
| ten cycles: up and down corrections judged, wrong | 2 and 2, none | 3 and 2, none | 2 and 2, none | at least 2 each, none wrong | same | schematic |
| ten cycles: start off the target (ppm) | 1.5 | 3.9 | -5.7 | within 50 | same | schematic |
| supply power in lock, analog blocks (mW) | 14.1 | 12.0 | 16.9 | at most 50 at tt | same | schematic |
| settling: band at vset_mid, start off the target (ppm) | 13, -2525 | 6, -1160 | 20, 2488 | | same | schematic, phase-domain oscillator and divider |
| settling: lock after release (us) | 10.88 | 10.88 | 10.88 | held to the end | same | same |
| settling: mean output frequency error (ppm) | 0.0 | 3.4 | 4.0 | within 10 | same | same |
| settling: spread of the mean phase error over the last three 2 us windows (ps) | 5.9 | 6.0 | 3.1 | within 10 | same | same |
| model against the settling run, 200 ps reference step (% of the step) | 7.6 | 8.1 | 5.5 | within 20 | the loop bench's comparison (`loop --with-model`) on those settling runs | schematic and model |
| ten cycles: whole deck's oscillator gain against the table's slope over the same two control voltages (MHz/V, gap) | 35.58 against 36.70, 3.04 % | 36.78 against 38.91, 5.47 % | 32.32 against 33.60, 3.81 % | gap within 10 % (project row `kvco_gap`, M2) | loop bench, CI run | schematic against the oscillator bench |
| ten cycles: counter over 8 reference periods against the half-rate clock's edges | 93 of 93 | 93 of 93 | 93 of 93 | within 1 (project row `fcount`, M4) | same | schematic |
| closed-loop bandwidth, eight cases (MHz) | 0.803 to 1.022 | 0.764 to 0.985 | 0.836 to 1.007 | 0.7 to 1.4 | model bench, CI run | model |
| closed-loop peaking, eight cases (dB) | 1.22 to 1.39 | 1.09 to 1.21 | 1.48 to 1.63 | at most 2 | same | model |
| bandwidth and peaking against the exact linear loop of the same file and lock point, eight cases (%, dB) | -0.8 to 0.1, within 0.01 | -3.8 to -0.1, within 0.04 (one case beyond 3 %: the up source's compliance above 1.25 V at code 13, named and tested) | -0.0 to 0.8, within 0.02 | within 3 and 0.1 (M5) | same | model and linear loop |
| gain codes chosen by the calibration, eight cases | 10, 9, 4, 4, 10, 10, 4, 4 | 11, 12, 5, 5, 12, 13, 5, 6 | 8, 8, 3, 3, 9, 8, 3, 4 | 0 to 15, one to spare at each end (M6) | same | model |
| worst fractional spur of the sweep, untrimmed pump on its measured charge curve, tracking on (dBc) | -47.2 (0x004000, harmonic 1) | -45.2 (0x004000, harmonic 1) | -48.4 (0x004000, harmonic 1) | at most -45 (met; 0.2 dB to spare at ss) | same | model |
| pump charge curve: untrimmed beta (up line over down line) at the taps lo, mid, hi; largest residual from the two lines (fC); step between the outer lines at zero phase error, lines from 350 ps to 1.5 ns (`pump_line_gap_fc`, fC) | 0.964, 0.983, 0.990; 0.16; -0.10, 0.02, 0.87 | 0.974, 0.992, 0.993; 0.11; 0.44, 0.66, 0.99 | 0.957, 0.977, 0.999; 0.42; -1.05, -1.35, 0.15 | | model fit in the model bench, CI run | schematic |
| pump memory, middle tap, 48 cycles of the quantizer's own phase errors at 0x004000: rms departure from the table (`pump_memory_fc`, fC); fitted one-cycle memory ratio m and the rms it leaves (fC) | 0.499; 0.0178, 0.161 | 0.474; 0.0208, 0.137 | 0.443; 0.0103, 0.290 | | model fit in the model bench, CI run | schematic |
| pump net charge per cycle, model against the ten-cycle run, windows of 1 ns or more, with the pump's one-cycle memory (largest difference, %) | 1.29 | 1.65 | 0.69 | within 2 % (L5) | loop bench, CI run | model fit and schematic |
| cold start to lock, band search included (us) | 101.8 | 126.0 | 111.6 | at most 30 (stretch) | model bench, CI run | model |
| logic bench: failed cases of 15, unknown outputs after reset | 0, 0 | | | 0, 0 | `python -m guarsyn.logicbench` at commit 684394f | model and RTL |
| untrimmed pump mismatch, worst over 0.45 to 1.25 V and every gain code | 0.0132 | 0.0487 | 0.0107 | 0.08 planned | `make bench DECK=benches/cp_dc.spice CORNER=C` on commit 8a0f5e4 | schematic |
| pump current at gain codes 0, 6, 15 (uA, up, 0.85 V); gain steps (%) | 40.1, 99.9, 189.2; 9.95 to 10.00 | 40.3, 100.3, 189.4; 9.90 to 10.00 | 39.9, 99.6, 188.7; 9.96 to 10.00 | (0.4 + 0.1 code) x 100 | same | schematic |
| PFD reset overlap (ps) | 269.6 | 261.1 | 334.2 | long enough for the charge curve's outer lines to meet (P1; the plan's 100 to 150 ps is withdrawn) | `make bench DECK=benches/pfd_pulse.spice CORNER=C` on commit 535e007 | schematic |
| divider counts 16, 19, 24, 29, 31 at 2.4 GHz | exact | exact | exact | exact | `make bench DECK=benches/divider_counts.spice CORNER=C` | schematic |
| divider counts 16 and 31 at 2.75 GHz | | exact | | exact | same deck with fin = 2.75 GHz | schematic |
| divider counts 16 to 31 with ib_cml from the bias block, 2.75 GHz (ib_cml, uA) | exact at 2.4 GHz (20.0) | exact (16.1) | exact (25.2) | exact | `make bench DECK=benches/divider_bias.spice CORNER=C` with fin = 2.75 GHz at ss and ff | schematic |
| quantizer at FRAC 0x000400, designed breakpoint 3/32, beta 1.01 and 1.5: worst line over the local floor (dB) | 3.0 | | | no spur (under 10) | `make quantizer-spurs FRAC=0x000400 BREAKPOINT=3` | model |
| same, pump breakpoint moved to 11/32: first harmonic over the local floor (dB) | 23.6 | | | must show spurs | `make quantizer-spurs FRAC=0x000400 BREAKPOINT=3 KINK=0.34375` | model |
| beta 1.5 at FRAC 0x000400, first harmonic, tracking on and off (dBc) | -52.4, -27.6 | | | | `make spurs FRAC=0x000400` on the typed-in case | model |

Notes on the model and loop benches, with the runs behind them, are in `doc/loop-and-model.md`.

## Run time

The CI run (`.ci/run` on a clean clone of commit 2ad2d13, empty HOME, 8 cores with no other work)
took 39 minutes of sign-off (2,337 s of wall time) and 12,991 s of CPU in all, by GNU time around
`signoff run`, and ended SIGNOFF OPEN. The tests ran beside it (457 passed), and the two planted
faults were caught in 529 s of wall time. Its figures are those of the clean-clone run of 5300b80
an hour earlier (2ad2d13 computes the model pump's departure once a cycle instead of twice and
moves no figure), which took 37 minutes and 12,578 s. Earlier clean-clone runs on this machine
varied by about 20 % from run to run (10,755 s for b643ac0 and 13,101 s for 563536c). CPU by bench
and run from the run of 2ad2d13 (`make cpu`, seconds, one thread a ngspice run):

| bench | run | tt | ss | ff |
|---|---|---|---|---|
| loop | oscillator bench | 59 | 52 | 61 |
| loop | phase detector fit | 70 | 72 | 78 |
| loop | pump charge curve (three runs) | 147 | 156 | 158 |
| loop | pump memory stretch | 122 | 125 | 136 |
| loop | pump and filter at DC | 170 | 145 | 245 |
| loop | operating points and start values | 12 | 12 | 15 |
| loop | three pre-rolls (the first, then the gain pair) | 237 | 226 | 282 |
| loop | ten-cycle run | 306 | 279 | 329 |
| loop | settling run (17.4 us simulated) | 972 | 882 | 1378 |
| loop | in all | 2096 | 1949 | 2680 |
| model | oscillator bench (end bands at nine points, the rest at three) | 130 | 119 | 141 |
| model | loaded oscillators | 82 | 91 | 139 |
| model | divider top frequency | 70 | 64 | 81 |
| model | phase detector fit | 61 | 62 | 73 |
| model | pump charge curve (three runs) | 178 | 178 | 189 |
| model | pump memory stretch | 134 | 139 | 136 |
| model | pump and filter at DC | 180 | 154 | 254 |
| model | operating points and start values | 9 | 9 | 8 |
| model | the model's own runs (transfer, spurs, cold start) | 16 | 15 | 18 |
| model | in all | 860 | 831 | 1040 |
| vco, buffer, logic, the two fault runs and sign-off itself | | | | 3,535 in all |

What the pump's memory stretch adds: 122 to 139 s of CPU a corner in each of the loop and model
benches, 792 s in all in this run (731 s in that of 5300b80), and the pump fault's rerun of the
model bench carries it too. On the slower machine seen, at its ratio of 2.2, that is about 1,600 to
1,900 s more.

What the four gain bits and the pump fault added (clean-clone run of b643ac0 against that of
8006dc2 on the same kind of machine): the pump's DC sweep now covers 16 gain codes instead of 8, which took "pump and filter at DC" from 97,
84 and 142 s to 150, 126 and 212 s in the loop bench and from 122, 102 and 166 s to 177, 144 and
246 s in the model bench (180 to 279 s in the run of 563536c), about 300 to 500 s in all. The pump
fault reruns the model bench in a patched copy; its runs are not broken down in the table, and the
last row grew from 1,055 to 2,681 s (3,220 s in the run of 563536c), mostly by them. Sign-off's
wall time grew from 29 to 32 minutes (39 in the run of 563536c).

The clean-clone run of cf09194, whose tree differs only in the digits of one printed figure, took
27 minutes and 9,158 s on the same machine an hour earlier, so the same work varied by about 16 %
from run to run there.

Before and after, CPU a corner at tt (clean-clone runs):

| run | 95485cf | 8006dc2 |
|---|---|---|
| loop bench's block fits (phase detector, pump at DC and in the filter, filter) | 695 | 360 |
| operating points and pre-rolls | 722 | 313 |
| ten-cycle run | 967 | 471 |
| settling run | 1,826 | 1,090 |
| loop bench in all | 4,329 | 2,296 |
| model bench in all | 1,540 | 800 |
| sign-off in all | 20,393 | 10,667 |
| sign-off's wall time | 51 min | 29 min |

The two runs were made on different machines, and most of the difference is the machine's. Side by
side on one machine, KLU takes a tenth to a fifth off the large transient decks
(`doc/failures/signoff-cpu-oversubscription.md`), and the tree of 7a1b595 took 22,120 s on the
machine of its landing against 10,061 s on another. The runs of b643ac0, 563536c, 5300b80 and
2ad2d13 on this machine stay inside 14,000 s of CPU (10,755, 13,101, 12,578 and 12,991 s); only the
first stays inside 35 minutes (32, 39, 37 and 39). The same tree on the slower machine would take about twice as long. The budget holds on the slower machine, so it stays open (`cpu_budget` in
`signoff/pending`). The earlier attempts are in `doc/failures/signoff-cpu-oversubscription.md` and
`doc/failures/loop-settling-span.md`.

## Interfaces

The analog top `blocks/guarsyn.spice` brings out the logic's interface as pins. The logic joins it
through d_cosim in the loop bench, and through the model in `model/guarsyn_model.sv`.

| pin | direction | function |
|---|---|---|
| ref_clk | in | 100 MHz reference, CMOS |
| clk_out, clk_outb | out | complementary output, CMOS |
| bias_en | in | bias enable, active high |
| cp_en | in | pump enable; low steers both currents into the dummy branch |
| p3..p0 | in | divider word, modulus 16 + p |
| band4..band0 | in | capacitor bank code; a higher code gives a lower frequency |
| trim_up4..trim_up0 | in | up-current trim, code 16 nominal, about 1 % a step |
| gain3..gain0 | in | pump current (0.4 + 0.1 code) x 100 uA, code 6 nominal |
| preset1, preset0 | in | filter preset: released, vset_lo, vset_mid, vset_hi |
| fcount_en, fcount_clear | in | frequency counter window and clear |
| count11..count0 | out | frequency counter |
| div_clk | out | divided clock to the logic |
| early | out | 1 when the reference edge came first; settles 0.37 ns (ff) to 1.02 ns (ss) after the later edge, PFD fit deck |

The logic's top `guarsyn_logic` has the register port (reg_addr[3:0], reg_wdata[15:0], reg_write,
reg_rdata[15:0], on ref_clk), rst_n and locked. After reset the sequence starts by itself at NINT 24
and FRAC 0. Writes in the first two reference cycles after rst_n rises are lost in its reset
synchronizer.

| address | register | bits | reset | function |
|---|---|---|---|---|
| 0x0 | CTRL | [0] enable, [1] start, [2] tracking enable, [3] band override, [4] gain override, [5] trim override | 0x0005 | start restarts from band search and reads 0; enable 0 stops the sequence with the bias off |
| 0x1 | NINT | [4:0] | 24 | buffered, clamped to 20..26 at commit |
| 0x2 | FRAC_HI | [7:0], FRAC[23:16] | 0 | buffered |
| 0x3 | FRAC_LO | [15:0], FRAC[15:0] | 0 | the write commits NINT, FRAC_HI and FRAC_LO and restarts from band search |
| 0x4 | STATUS | [0] locked, [1] lost lock, [2] calibration done, [3] CAL_FAIL, [4] trim done, [8:5] state, [13:9] band | 0x2020 | read only; lost lock is sticky, cleared by writing 1 to bit 1 or by a restart |
| 0x5 | BAND | [4:0] | 16 | the write sets the override value; the read gives the band in use |
| 0x6 | GAIN | [3:0] | 6 | as BAND |
| 0x7 | TRIM | [4:0] | 16 | as BAND |
| 0x8 | BREAKPOINT | [9:0], signed | 0 | read only, the tracker's estimate in 1/256 period |

State codes: 0 idle, 1 bias wait, 2 band search, 3 gain calibration, 4 settle at vset_mid,
5 acquire, 6 tracking, 7 locked, 8 failed.
