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
figures (`modelbench.py`) and the logic bench (`logicbench.py`). The quantizer's design is in
`doc/quantizer.md`, the review table in `doc/design_review.rst`, the corner crossings in
`doc/crossings.md`, the planted loop faults in `doc/loop-faults.md`, and each design failure met so
far has a note in `doc/failures/`.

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
| `make quantizer-spurs FRAC=0x000400` | the quantizer's spur scan without the loop |
| `make lint`, `make logic` | Verilator lint and Yosys synthesis of every module; the logic bench and the logic tests |
| `make model`, `make model-speed` | the model around the real logic; its speed in reference cycles a second |
| `make tables` | the quantizer's tables solved again (about an hour) |
| `make signoff` | the whole sign-off |

`make budget`, `make layout` and `make datasheet` stop with the pending item that they wait for.
The model bench runs outside sign-off as
`build/venv/bin/python -m guarsyn.loopbench model --corner C`: it fits the model at the corner in
`build/fit/C/`, writes `model_parameters.txt` there and prints the model's rows.
`build/venv/bin/python -m guarsyn.modelbench all --parameters FILE` runs the rows alone on a
parameter file.

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads) or from
the model, as the last column says. Nothing is drawn or extracted yet. The run column names the run
that made the figure. Rows of the specification that have no figure yet, or miss, are listed in
`signoff/pending`. The loop and model figures come from the sign-off run of `.ci/run` on a clean
clone of commit b542330 with an empty HOME (the run named "CI run" below). That run ended in SIGNOFF
FAIL only because the oscillator bench timed out beside the other benches
(`doc/failures/vco-bench-signoff-timeout.md`); its time-out was raised afterwards and the whole run
was not repeated. The oscillator rows therefore come from the last landing.

| figure | tt | ss | ff | limit | run | from |
|---|---|---|---|---|---|---|
| lowest frequency, lowest band (GHz) | 2.153 | 2.046 | 2.262 | at most 2.34 | `signoff sim signoff/guarsyn.toml vco --corner C` | schematic |
| highest frequency, highest band (GHz) | 2.630 | 2.524 | 2.734 | at least 2.46 | same | schematic |
| least overlap of adjacent bands (%) | 47.2 | 41.4 | 51.6 | at least 30 | same | schematic |
| output duty cycle (%) | 50.35 | 50.64 | 50.30 | 47 to 53 | `signoff sim signoff/guarsyn.toml buffer --corner tt`; ss and ff by `make bench DECK=benches/buffer.spice` | schematic |
| duty cycle, 20 mismatch samples at tt (%) | 49.91 to 50.88 | | | 47 to 53 | `signoff sim signoff/guarsyn.toml buffer --corner tt` | schematic |
| ten cycles: counts as commanded | 10 of 10 | 10 of 10 | 10 of 10 | every cycle | loop bench, CI run | schematic |
| ten cycles: up and down corrections judged, wrong | 2 and 2, none | 4 and 2, none | 2 and 2, none | at least 2 each, none wrong | same | schematic |
| ten cycles: start off the target (ppm) | -2.5 | 5.8 | -2.5 | within 50 | same | schematic |
| supply power in lock, analog blocks (mW) | 13.9 | 11.9 | 16.7 | at most 50 at tt | same | schematic |
| settling: band at vset_mid, start off the target (ppm) | 13, -2529 | 6, -1162 | 20, 2486 | | same | schematic, phase-domain oscillator and divider |
| settling: lock after release (us) | 10.88 | 10.88 | 10.88 | held to the end | same | same |
| settling: mean output frequency error (ppm) | 5.9 | 4.1 | 0.2 | within 10 | same | same |
| settling: spread of the mean phase error over the last three 2 us windows (ps) | 1.6 | 1.7 | 3.5 | within 10 | same | same |
| model against the settling run, 200 ps reference step (% of the step) | 9.9 | 10.7 | 11.6 | within 20 | the loop bench's comparison (`loop --with-model`) on those settling runs | schematic and model |
| closed-loop bandwidth, eight cases (MHz) | 0.829 to 0.975 | 0.740 to 0.951 | 0.901 to 1.021 | 0.7 to 1.4 | model bench, CI run (fit at the corner, then the model) | model |
| closed-loop peaking, eight cases (dB) | 1.09 to 1.27 | 0.94 to 1.10 | 1.34 to 1.43 | at most 2 | same | model |
| worst fractional spur of the sweep, untrimmed pump, tracking on (dBc) | -74.0 | -77.3 | -75.2 | at most -45 | same | model |
| cold start to lock, band search included (us) | 81.8 | 82.1 | 81.6 | at most 30 (stretch) | same | model |
| logic bench: failed cases of 12, unknown outputs after reset | 0, 0 | | | 0, 0 | `python -m guarsyn.logicbench` | model and RTL |
| untrimmed pump mismatch, worst over 0.45 to 1.25 V and every gain code | 0.0132 | 0.0195 | 0.0118 | 0.08 planned | `make bench DECK=benches/cp_dc.spice CORNER=C` | schematic |
| pump current at gain codes 0, 2, 7 (uA, up) | 80.0, 99.9, 149.6 | 80.1, 100.0, 149.6 | 79.9, 99.9, 149.6 | (0.8 + 0.1 code) x 100 | same | schematic |
| PFD reset overlap (ps) | 118 | 133 | 130 | 100 to 150 planned | `make bench DECK=benches/pfd_pulse.spice CORNER=C` | schematic |
| divider counts 16, 19, 24, 29, 31 at 2.4 GHz | exact | exact | exact | exact | `make bench DECK=benches/divider_counts.spice CORNER=C` | schematic |
| divider counts 16 and 31 at 2.75 GHz | | exact | | exact | same deck with fin = 2.75 GHz | schematic |
| divider counts 16 to 31 with ib_cml from the bias block, 2.75 GHz (ib_cml, uA) | exact at 2.4 GHz (20.0) | exact (16.1) | exact (25.2) | exact | `make bench DECK=benches/divider_bias.spice CORNER=C` with fin = 2.75 GHz at ss and ff | schematic |
| quantizer at FRAC 0x000400, designed breakpoint 3/32, beta 1.01 and 1.5: worst line over the local floor (dB) | 3.0 | | | no spur (under 10) | `make quantizer-spurs FRAC=0x000400 BREAKPOINT=3` | model |
| same, pump breakpoint moved to 11/32: first harmonic over the local floor (dB) | 23.6 | | | must show spurs | `make quantizer-spurs FRAC=0x000400 BREAKPOINT=3 KINK=0.34375` | model |
| beta 1.5 at FRAC 0x000400, first harmonic, tracking on and off (dBc) | -52.4, -27.6 | | | | `make spurs FRAC=0x000400` on the typed-in case | model |

The vco, buffer and quantizer rows are those of the last landing; those blocks are unchanged. The
model bench fits the model at the corner from the block benches (pump fed by the bias block, the
oscillator loaded by the real divider and buffer) and runs the model's rows on that file. The model's speed with
the real logic is 229,000 to 328,000 reference cycles a second in lock (`make model-speed` on a
loaded machine), 3 to 4 times short of the plan's million. Each cycle holds four events and two
evaluations of the Verilated model an event, and Verilator's own scheduling costs about 5,500
instructions a cycle, more than the budget of a million cycles a second allows.

Notes on the loop bench:

- The ten-cycle run forces the moduli 24, 24, 19, 29, 29, 19, 24, 23 and then 28. The ninth word
  gives a second designed up correction (+3 periods) inside the ten cycles; without it the list
  gives only one. The pump is enabled 1 ns after the first aligned reference edge, because the
  pre-roll holds the reference low and leaves the PFD's down flop set.
- The ten-cycle deck starts from the blocks' own operating points at the corner, computed in the
  same run, held through the operating point except the coil's inner node, with the tank balanced
  and kicked through the varactor gates. The pre-roll measures the tank load, and a second pre-roll
  runs in the new band when the band changes.
- The settling run starts from the vset_mid preset in the band whose frequency there lies nearest
  the target, releases the preset and enables the pump at 3 ns, with the reference 1 ns late. A
  200 ps reference step follows 5 us after the release. An acquisition with no cycle slip locks at
  the detector's floor of 1024 reference cycles, so the lock time is the same at every corner.
- The model's agreement (`python -m guarsyn.loopbench loop --with-model`, as sign-off runs it) runs
  the settling run again on the model, with the block fits at the
  corner, the oscillator bench's curve of the same band and the same fixed-code logic, and compares
  the output phase after the step. The output phase is the divider edge less the quantizer's own
  accumulated error, rebuilt from the moduli, so the quantization noise drops out.
- Pump current of the whole deck against the model bench's fit (L5): 80.6 and 77.1 uA (up, down)
  in the ten cycles at ss against 81.0 and 80.5 uA fitted at DC at the same vctrl, 0.5 and 4.2 %
  apart against 2 % asked. A probe of the bias, PFD and pump alone at ss, with the output held at
  0.675 V, gives 81.6 and 80.6 uA as the slope of output charge over 1 and 2 ns pulses, within
  0.7 % of the DC fit, so the gap lies between that probe and the whole deck, not between DC and
  pulses. The probe is a development run and is not kept. The ten-cycle figure is the slope of a switch's charge against its
  pulse width, which holds the switches' own transients. The fitted oscillator at the ten-cycle
  run's band and preset lies -86, +74 and -109 ppm from the pre-roll of the last clean-clone
  sign-off run at tt, ss and ff (0.05 % asked). Both come from sign-off runs: plain ngspice reads
  the same oscillator deck about 600 ppm apart, because sign-off starts ngspice with its own
  settings.

## Run time

The CI run (`.ci/run` on a clean clone of commit b542330, empty HOME, 8 cores with no other work
but a two-process probe of about two minutes) took 70 minutes of wall time: tests 1.3 minutes, the
sign-off run 68 minutes. CPU time a corner, one thread a ngspice run: the loop bench 4300 to 4920 s
(oscillator bench 554 to 606 s, ten-cycle run 990 to 1164 s, settling run 1946 to 2295 s, the rest
block operating points, pre-rolls and block fits), 52 to 56 minutes of wall time with its three runs
side by side; the model bench 2433 s at tt, about 2450 s at ss and 3290 s at ff, 23 to 28 minutes
of wall time with four ngspice runs at once. In all the sign-off run used about 24,000 s of CPU, so
on 2 cores it would take over three hours and the loop bench would run past its 90-minute time-out;
that is an estimate from the CPU time, not a run.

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
| gain2..gain0 | in | pump current (0.8 + 0.1 code) x 100 uA, code 2 nominal |
| preset1, preset0 | in | filter preset: released, vset_lo, vset_mid, vset_hi |
| fcount_en, fcount_clear | in | frequency counter window and clear |
| count11..count0 | out | frequency counter |
| div_clk | out | divided clock to the logic |
| early | out | 1 when the reference edge came first |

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
| 0x6 | GAIN | [2:0] | 2 | as BAND |
| 0x7 | TRIM | [4:0] | 16 | as BAND |
| 0x8 | BREAKPOINT | [9:0], signed | 0 | read only, the tracker's estimate in 1/256 period |

State codes: 0 idle, 1 bias wait, 2 band search, 3 gain calibration, 4 settle at vset_mid,
5 acquire, 6 tracking, 7 locked, 8 failed.
