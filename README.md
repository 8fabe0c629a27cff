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
`signoff/pending`. The oscillator, buffer, loop, model, pfdcp and logic figures come from the
sign-off run of `.ci/run` on a clean clone of commit c83245b with an empty HOME, on 8 cores (the
run named "CI run" below). It ended SIGNOFF OPEN, with only the pending rows open, and caught both
planted faults (the logic fault and `pump_gain_bits_swapped` on the bandwidth row); 548 tests passed, and the 2 listed misses xfailed.
In that run the PFD's reset overlap is about 270 ps, the pump trim settles within a deadband of
4 estimate steps (1/256 of the output period, 1.63 ps at 2.4 GHz) and holds until a pair of
readings passes 7 (`doc/trim.md`), and the model's pump carries the charge table rebuilt from its
run order with the one-cycle memory refitted on it (`doc/pump-charge.md`). Jitter and phase noise
are estimates from simulated sensitivities and device noise (`doc/jitter.md`). Every deck but the
.noise decks runs on ngspice's KLU solver.

| figure | tt | ss | ff | limit | run | from |
|---|---|---|---|---|---|---|
| lowest frequency, lowest band (GHz) | 2.153 | 2.046 | 2.262 | at most 2.34 | oscillator bench, CI run | schematic |
| highest frequency, highest band (GHz) | 2.630 | 2.524 | 2.734 | at least 2.46 | same | schematic |
| least overlap of adjacent bands (%) | 47.2 | 41.4 | 51.6 | at least 30 | same | schematic |
| output duty cycle (%) | 50.35 | 50.60 | 50.06 | 47 to 53 | buffer bench, CI run | schematic |
| duty cycle, 20 mismatch samples at tt (%) | 49.91 to 50.88 | | | 47 to 53 | same | schematic |
| ten cycles: counts as commanded | 10 of 10 | 10 of 10 | 10 of 10 | every cycle | loop bench, CI run | schematic |
| ten cycles: up and down corrections judged, wrong | 2 and 2, none | 3 and 2, none | 2 and 2, none | at least 2 each, none wrong | same | schematic |
| ten cycles: start off the target (ppm) | 1.5 | 3.9 | -5.7 | within 50 | same | schematic |
| supply power in lock, analog blocks (mW) | 14.1 | 12.0 | 16.9 | at most 50 at tt | same | schematic |
| settling: band at vset_mid, start off the target (ppm) | 13, -2525 | 6, -1160 | 20, 2488 |  | same | schematic, phase-domain oscillator and divider |
| settling: lock after release (us) | 10.88 | 10.88 | 10.88 | held to the end | same | same |
| settling: mean output frequency error (ppm) | 0.0 | 3.4 | 4.0 | within 10 | same | same |
| settling: spread of the mean phase error over the last three 2 us windows (ps) | 5.9 | 6.0 | 3.1 | within 10 | same | same |
| model against the settling run, 200 ps reference step (% of the step) | 7.6 | 8.1 | 5.5 | within 20 | the loop bench's comparison (`loop --with-model`) on those settling runs | schematic and model |
| ten cycles: whole deck's oscillator gain against the table's slope (MHz/V, gap) | 35.58 against 36.70, 3.04 % | 36.78 against 38.91, 5.47 % | 32.32 against 33.60, 3.81 % | gap within 10 % (project row `kvco_gap`, M2) | loop bench, same run | schematic against the oscillator bench |
| ten cycles: counter over 8 reference periods against the half-rate clock's edges | 93 of 93 | 93 of 93 | 93 of 93 | within 1 (project row `fcount`, M4) | same | schematic |
| locked: ten cycles and the settling run | 1 | 1 | 1 | 1 | same | schematic |
| closed-loop bandwidth, eight cases (MHz) | 0.803 to 1.022 | 0.763 to 0.985 | 0.836 to 1.007 | 0.7 to 1.4 | model bench, CI run | model |
| closed-loop peaking, eight cases (dB) | 1.22 to 1.39 | 1.09 to 1.21 | 1.48 to 1.64 | at most 2 | same | model |
| bandwidth and peaking against the exact linear loop of the same file and lock point, eight cases (%, dB) | -0.9 to 0.2, within 0.01 | -3.7 to -0.0, within 0.04 | 0.2 to 1.0, within 0.02 | within 3 and 0.1 (M5; the ss case beyond 3 % is the up source's compliance above 1.25 V) | same | model and linear loop |
| gain codes chosen by the calibration, eight cases | 10, 9, 4, 4, 10, 10, 4, 4 | 11, 12, 5, 5, 12, 13, 5, 6 | 8, 8, 3, 3, 9, 8, 3, 4 | 0 to 15, one to spare at each end (M6) | same | model |
| worst fractional spur, worst word 0x004000, locked where the band search lands and at 0.45 and 1.25 V (dBc) | -48.1 at 0.88 V; -51.6 at 0.45 V; -53.3 at 1.25 V | -46.0 at 0.67 V; -45.0 at 0.45 V; -46.3 at 1.25 V | -48.9 at 0.71 V; -49.0 at 0.45 V (harmonic 3); -50.8 at 1.25 V (harmonic 2) | at most -45 | same | model |
| `spur_dbc`, worst of every case (dBc) | -48.1 | -45.0 | -48.9 | at most -45 | same | model |
| pump charge curve, table as run against rebuilt from its run order (T2): largest `pump_line_gap_fc`, largest `pump_bend_fc` (fC) | 0.87 against 1.16; -0.78 against -0.99 | 0.99 against 1.26; -0.70 against -0.90 | -1.35 against -1.15; -1.33 against -1.34 |  | model fit in the model bench, same run | schematic |
| rebuilt table, taps lo, mid, hi: `pump_line_gap_fc`; `pump_bend_fc` (fC) | 0.18, 0.31, 1.16; -0.52, -0.47, -0.99 | 0.72, 0.93, 1.26; -0.51, -0.64, -0.90 | -0.85, -1.15, 0.34; -0.70, -1.34, -1.09 |  | same | schematic |
| pump memory, 48 cycles of the quantizer's own phase errors: `pump_memory_fc`; m as run and rebuilt; rms left (fC) | 0.564; 0.0178 and 0.0197; 0.211 | 0.525; 0.0208 and 0.0230; 0.146 | 0.497; 0.0103 and 0.0114; 0.331 |  | same | schematic |
| pump net charge per cycle, model against the ten-cycle run, windows of 1 ns or more (largest difference, %) | 0.95 | 1.29 | 0.63 | within 2 % (L5) | loop bench, CI run | model fit and schematic |
| integrated jitter 10 kHz to 50 MHz, estimate (`jitter_ps`, ps) | 8.18 | 7.64 | 9.17 | at most 2.0 (stretch 1.5) | budget in the model bench, CI run | model loop, schematic noise and sensitivities |
| jitter by source: quantization (ps) | 0.658 | 0.504 | 0.840 |  | same | same |
| jitter by source: folded (ps) | 0.454 | 0.574 | 0.699 |  | same | same |
| jitter by source: pump's own devices, switched (ps) | 0.316 | 0.354 | 0.323 |  | same | same |
| jitter by source: bias block through the pump (ps) | 0.006 | 0.005 | 0.004 |  | same | same |
| jitter by source: filter resistors (ps) | 0.100 | 0.130 | 0.074 |  | same | same |
| jitter by source: oscillator's own devices (ps) | 0.418 | 0.374 | 0.529 |  | same | same |
| jitter by source: bias block through the oscillator's pushing (ps) | 8.119 | 7.587 | 9.085 |  | same | same |
| jitter by source: reference floor, assumed -150 dBc/Hz (ps) | 0.078 | 0.078 | 0.078 |  | same | same |
| pump on-time a cycle, up and down: overlap plus its part of abs(t) at 0x004000 (ps) | 417, 426 | 414, 415 | 490, 482 |  | same | model and schematic |
| quantization and folded lines against the model with the quantizer alone (`quantization_gap_pct`) | 1.58 | 1.79 | 1.63 | within 10 (project row `quantization_gap`, R9) | same | model |
| static phase error after trim, nominal devices (`phase_error_ps`, ps) | 5.22 | 7.51 | 5.60 | at most 20 | pfdcp bench, CI run | schematic |
| same, 20 mismatch samples at tt (ps) | 3.73 to 13.18 | | | at most 20 | same | schematic |
| loop's mean phase error at the codes the trim can hold (`lock_phase_ps`, ps) | 7.10 | 7.62 | 8.22 | at most 20 (project rows `lock_phase`, `lock_phase_corners`) | same | schematic and the quantizer's sequence |
| same, 20 mismatch samples at tt (ps) | 3.18 to 14.33 | | | at most 20 | same | same |
| arbiter's offset against the pump's kink (ps); codes the trim can hold | 0.53; 13 to 16 | 0.60; 11 to 14 | 0.33; 13 to 16 |  | same | schematic |
| same, 20 mismatch samples at tt (ps) | -5.62 to 3.10 | | | | same | schematic |
| untrimmed beta at 0.45 and 1.25 V, code 16 | 1.000, 0.994 | 1.007, 0.995 | 0.995, 0.991 | abs(beta - 1) at most 0.08 planned (R2) | same | schematic |
| same, 20 mismatch samples at tt | 0.822 to 1.122, 8 beyond 0.08 | | | 0.08 planned (`review_r2`) | same | schematic |
| cold start to lock, band search included (us) | 116.8 | 146.0 | 96.7 | at most 30 (stretch) | model bench, CI run | model |
| logic bench: failed cases of 17, unknown outputs after reset | 0, 0 | | | 0, 0 | logic bench, CI run | model and RTL |
| trim steps after the trim's first done, 200,000 cycles locked with tracking on (`trim_steps_locked`) | 0 (preset_error_beta_1_10), 0 (preset_error_beta_1_10_clock_1ns), 0 (trim_hold), 0 (trim_hold_550ps) | | | 0 | same | model and RTL |
| worst spur with the table as run, where the band search lands and at 0.45 and 1.25 V (dBc) | -46.8, -49.7, -52.1 | -45.3, -44.8, -45.5 | -48.4, -49.2, -51.8 | | model bench outside sign-off on commit 49ef75f (ff under `signoff sim`), sweep of `modelbench spurs` at b9260a2 (`doc/failures/model-spur-across-vctrl.md`) | model |
| untrimmed pump mismatch, worst over 0.45 to 1.25 V and every gain code | 0.0132 | 0.0487 | 0.0107 | 0.08 planned | `make bench DECK=benches/cp_dc.spice CORNER=C` on commit 8a0f5e4 | schematic |
| pump current at gain codes 0, 6, 15 (uA, up, 0.85 V); gain steps (%) | 40.1, 99.9, 189.2; 9.95 to 10.00 | 40.3, 100.3, 189.4; 9.90 to 10.00 | 39.9, 99.6, 188.7; 9.96 to 10.00 | (0.4 + 0.1 code) x 100 | same | schematic |
| PFD reset overlap (ps) | 269.6 | 261.1 | 334.2 | long enough for the charge curve's outer lines to meet (P1) | `make bench DECK=benches/pfd_pulse.spice CORNER=C` on commit 535e007 | schematic |
| divider counts 16, 19, 24, 29, 31 at 2.4 GHz | exact | exact | exact | exact | `make bench DECK=benches/divider_counts.spice CORNER=C` | schematic |
| divider counts 16 and 31 at 2.75 GHz | | exact | | exact | same deck with fin = 2.75 GHz | schematic |
| divider counts 16 to 31 with ib_cml from the bias block, 2.75 GHz (ib_cml, uA) | exact at 2.4 GHz (20.0) | exact (16.1) | exact (25.2) | exact | `make bench DECK=benches/divider_bias.spice CORNER=C` with fin = 2.75 GHz at ss and ff | schematic |
| quantizer at FRAC 0x000400, designed breakpoint 3/32, beta 1.01 and 1.5: worst line over the local floor (dB) | 3.0 | | | no spur (under 10) | `make quantizer-spurs FRAC=0x000400 BREAKPOINT=3` | model |
| same, pump breakpoint moved to 11/32: first harmonic over the local floor (dB) | 23.6 | | | must show spurs | `make quantizer-spurs FRAC=0x000400 BREAKPOINT=3 KINK=0.34375` | model |
| beta 1.5 at FRAC 0x000400 on the typed-in case with 270 ps of overlap, first harmonic, tracking on and off (dBc) | -42.6, -25.9 | | | | `make spurs FRAC=0x000400` on commit c882f76 (-34.3 and -27.6 on 49ef75f at 120 ps) | model |

Notes on the model and loop benches, with the runs behind them, are in `doc/loop-and-model.md`.

### Open items

- Jitter. The budget misses the 2.0 ps row at every corner. Nearly all of it is the bias block's
  ib_vco noise, copied 60 times by the oscillator's tail mirror and turned into frequency by its
  pushing (`doc/failures/jitter-oscillator-bias-noise.md`). Three attempts filtered that bias
  (`doc/failures/vco-tail-noise-filter.md`). The best met the row (1.68, 1.62 and 1.93 ps in the
  model bench of the clean-clone run of d1498e4, which was stopped before it ended) but was taken out, because
  its tail current takes about 340 us to settle after the bias is enabled, against the sequencer's
  2.56 us wait, and because with it the ten-cycle run at ss judged one up correction of the wrong
  sign, which the pump's one-cycle memory after a 2.1 ns window explains.
- Spur at ss. The row is met at every lock point, with no margin at ss at 0.45 V. A change of the
  charge runs' step control that moved the tables by less than their own numerical error moved that
  case by 1.7 dB (`doc/failures/model-spur-across-vctrl.md`).
- Untrimmed beta under mismatch. Over the pfdcp bench's 20 samples at tt, 8 lie beyond the plan's
  0.08, and in one no trim code nulls the charge, so the trim rests at code 0 (`review_r2`). The static phase
  error rows are met, because the trim reads the arbiter.
- The CPU budget (below), the drawn PFD and pump, the flow, the datasheet, the second circuit
  fault and the layout fault, the crossings and the review items P4 to P7 and M3 stand in
  `signoff/pending` with their reasons.

## Run time

The CI run (`.ci/run` on a clean clone of commit c83245b, empty HOME, 8 cores with no other work)
took 47 minutes of sign-off (2,835 s of wall time) and 16,557 s of CPU in all, by GNU time
around `signoff run`, and ended SIGNOFF OPEN. The tests ran beside it (548 passed and the 2 listed misses of `tests/test_logic_sequence.py` xfailed), and the two
planted faults were caught. CPU by bench and run (`make cpu`, seconds, one thread a ngspice run;
the model bench's "jitter budget" row and the pfdcp rows are the runs added here):

| bench | run | tt | ss | ff |
|---|---|---|---|---|
| loop | oscillator bench | 66 | 58 | 64 |
| loop | phase detector | 76 | 78 | 85 |
| loop | pump charge curve | 155 | 166 | 161 |
| loop | pump memory stretch | 131 | 130 | 139 |
| loop | pump and filter at DC | 190 | 157 | 254 |
| loop | operating points and start values | 11 | 11 | 19 |
| loop | pre-rolls | 285 | 276 | 322 |
| loop | ten-cycle run | 383 | 363 | 390 |
| loop | settling run | 1089 | 1023 | 1415 |
| loop | in all | 2387 | 2262 | 2849 |
| model | oscillator bench | 127 | 131 | 134 |
| model | loaded oscillators | 97 | 114 | 180 |
| model | divider top frequency | 88 | 80 | 105 |
| model | phase detector | 75 | 80 | 92 |
| model | pump charge curve | 188 | 189 | 184 |
| model | pump memory stretch | 177 | 170 | 173 |
| model | pump and filter at DC | 189 | 162 | 272 |
| model | operating points and start values | 10 | 9 | 10 |
| model | model runs | 22 | 22 | 26 |
| model | jitter budget | 106 | 103 | 118 |
| model | in all | 1079 | 1061 | 1293 |
| pfdcp | one run a corner, nominal devices | 91 | 92 | 96 |
| pfdcp | 20 mismatch samples at tt | 1,753 in all | | |
| vco, buffer, logic, the two fault runs and sign-off itself | | | | 3,595 in all |

What the runs added here cost, against the clean-clone run of 2ad2d13 on the same kind of machine
(12,991 s and 39 minutes):

- the pfdcp bench, 91 to 96 s a corner and 1,753 s for its 20 samples (72 to 103 s a sample, with
  the rest of the sign-off beside them; 1,273 s for the samples alone on the machine);
- the jitter budget in the model bench, 103 to 118 s a corner, and again in each corner of the
  pump fault's rerun of the model bench;
- the spur sweep's two lock points at the ends of the usable vctrl, about 3 s of model CPU a corner,
  in both runs of the model bench;
- the logic bench's two trim cases and the longer preset-error cases, about 3 s.

That is about 2,700 s of the 3,566 s that the whole run grew by, the rest being the machine's load,
and no saving paid for it. The one tried, a time step set by
truncation error in the pump charge runs (about 750 s), moved the model's spur at ss at the 0.45 V
end from -45.0 to -43.3 dBc and was taken back (`doc/failures/signoff-cpu-oversubscription.md`,
fifth try). The tree of 49ef75f took 108 of CI's 120 minutes on two cores of the faster machine,
so at that rate this tree would need about 130 to 140 minutes there, past CI's window. The budget stays open
(`cpu_budget` in `signoff/pending`).

## Interfaces

The analog top `blocks/guarsyn.spice` brings out the logic's interface as pins. The logic joins it
through d_cosim in the loop bench, and through the model in `model/guarsyn_model.sv`.

| pin | direction | function |
|---|---|---|
| ref_clk | in | 100 MHz reference, CMOS |
| clk_out, clk_outb | out | complementary output, CMOS, for a load of one inverter (nfet 4 um, pfet 8 um) and 50 fF of wire on each output, the load of the duty-cycle row; a much heavier load fails that row |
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
synchronizer. The band is chosen at the temperature of the band search, and one band's tuning does
not cover the oscillator's drift over the temperature range. A large temperature change after lock
therefore loses lock, which sets lost lock (STATUS bit 1), and the sequencer searches the band
again with the gain code kept.

| address | register | bits | reset | function |
|---|---|---|---|---|
| 0x0 | CTRL | [0] enable, [1] start, [2] tracking enable, [3] band override, [4] gain override, [5] trim override | 0x0005 | start restarts from band search and reads 0; enable 0 stops the sequence with the bias off |
| 0x1 | NINT | [4:0] | 24 | buffered, clamped to 20..26 at commit |
| 0x2 | FRAC_HI | [7:0], FRAC[23:16] | 0 | buffered |
| 0x3 | FRAC_LO | [15:0], FRAC[15:0] | 0 | the write commits NINT, FRAC_HI and FRAC_LO and restarts from band search |
| 0x4 | STATUS | [0] locked, [1] lost lock, [2] calibration done, [3] CAL_FAIL, [4] trim done (0 in lock at a word that leaves the tracker blind, where the trim holds its code), [8:5] state, [13:9] band | 0x2020 | read only; lost lock is sticky, cleared by writing 1 to bit 1 or by a restart |
| 0x5 | BAND | [4:0] | 16 | the write sets the override value; the read gives the band in use |
| 0x6 | GAIN | [3:0] | 6 | as BAND |
| 0x7 | TRIM | [4:0] | 16 | as BAND |
| 0x8 | BREAKPOINT | [9:0], signed | 0 | read only, the tracker's estimate in 1/256 period |

State codes: 0 idle, 1 bias wait, 2 band search, 3 gain calibration, 4 settle at vset_mid,
5 acquire, 6 tracking, 7 locked, 8 failed.
