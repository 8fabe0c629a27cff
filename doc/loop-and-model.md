# Loop and model benches

These notes go with the results table of `README.md`. Each figure names the run that made it.

## Model bench

The quantizer rows are those of the last landing; the quantizer is unchanged. The model bench fits
the model at the corner from the block benches and runs the model's rows on that file. The pump is
fed by the bias block, measured at DC, and scaled on each side by its current into the loop filter
(`doc/failures/loop-pump-current-filter-ripple.md`). That current is the slope of a straight line
through the pump's charge curve beyond the reset overlap, on each side. The curve is the net charge
of each reference cycle against its phase error, 19 errors from -1.5 to +1.5 ns with the PFD
driving the pump into the released filter (`benches/pump_charge.spice`), from three runs that start
at the three preset taps. It counts the charge left on the pump's own output capacitance, which the
filter fit counts in C2. The model's pump delivers the curve's charge each cycle, read from the
table at the cycle's phase error and pump node voltage. Its gain and trim codes move the straight
part of the curve by their DC tables and scale the table's departure from current times width by
the mean of the two sides' current ratios to the codes of the charge runs, which the parameter
file names (P2). The rows of the README's table on the pump pulse come from the pulse
runs that the charge runs replaced. With the curve the spur row missed at tt and ss
(`doc/failures/model-spur-pump-charge-curve.md`) until the PFD's reset overlap was lengthened so
that it outlasts the turn-on of the PFD's outputs and of the pump's up side: beyond it the curve
is two lines, and the fit prints `pump_line_gap_fc`, their step at zero phase error, from lines
fitted between 350 ps and 1.5 ns on each side (failure note "Pump up side: turn-on charge that
outlasted the reset overlap", attempt 8).

The table's runs take each phase error after one of the opposite sign, so the fit also runs 52
cycles of the quantizer's own phase errors at lock (word 0x004000, the lock offset solved from the
middle tap's curve) and prints each cycle's departure from the table and `pump_memory_fc`, their
rms (P3, `doc/pump-charge.md`, section Memory). A cycle after one of the same sign carries less
charge: 0.44 to 0.50 fC rms at tt, ss and ff, more than the step between the lines at tt. With the
pump node held by 1 uF the departure falls to 0.13 fC with no pattern, and counting each cycle
over other windows moves it by 0.06 fC rms, so it is the pump's response to its node's motion,
not the deck's correction. It is linear in the charges, and the model's pump carries it as
Q[k] = T[k] - m (T[k] + Q[k-1]) with m fitted at the corner (`pump_memory_ratio`, 0.010 to 0.021);
the linear loop takes the same factor. A linear term adds no spur line: in the clean-clone run of 2ad2d13 the worst
spur stays -47.2, -45.2 and -48.4 dBc at tt, ss and ff, while the bandwidth falls by about 3 %
(0.803 to 1.022, 0.764 to 0.985 and 0.836 to 1.007 MHz, model). The loop bench's block fits run the
same stretch, and its pump comparison (L5) takes each window's memory of the window before: the
largest difference fell from 2.15, 2.66 and 1.74 % to 1.29, 1.65 and 0.69 % at tt, ss and ff (clean-clone run
of 2ad2d13). The stretch costs 116 to 130 s of CPU a corner in each of the two benches.

The oscillator bench gives the two end bands at all nine control voltages and every other band at 0.45, 0.85 and
1.25 V. Because the bank adds a fixed capacitance, 1/f^2 moves over vctrl by about the same
amount in every band, so each band's other six points follow from the end bands' curve, fitted
to its own three (`fit.shape_tables`). On the nine-point run of every band at tt, three points a
band rebuilt the other six within 17 ppm and each 0.1 V segment's slope within 1.2 %. The
oscillator loaded by the real divider and buffer runs at the same three voltages on the two bands
nearest the target, and its load factor over vctrl is the parabola through them
(`doc/failures/model-fit-oscillator-cost.md`). With the pump scaled so, the up and down currents in the model differ
by up to 8 % at the ends of the usable vctrl, as in the loop. Against the CI run of b542330, whose
fit took the DC currents, the spur rose from -74 to -77 dBc to -56 to -60 dBc (worst at words near
one half), the slowest bandwidth fell from 0.740 to 0.720 MHz at ss, and the cold start grew from
about 82 us to 112 to 132 us: the trim calibration steps one code at a time, about 1,250
reference cycles a code, and at ss at N 24.0 it stepped from code 16 to 11 (model trace of that
run). The model's speed with
the real logic is 229,000 to 328,000 reference cycles a second in lock (`make model-speed` on a
loaded machine), 3 to 4 times short of the plan's million. Each cycle holds four events and two
evaluations of the Verilated model an event, and Verilator's own scheduling costs about 5,500
instructions a cycle, more than the budget of a million cycles a second allows.

Beside each bandwidth case the model bench prints the exact linear loop of the same parameter file
at the model's own lock point (`linear_bandwidth_mhz`, `linear_peaking_db`, `bandwidth_gap_pct`,
`peaking_gap_db`). The loop is taken as sampled: the pump's charge arrives at each reference edge and
the divider reports the oscillator's phase one divider delay earlier, with the filter's three modes
in closed form (`guarsyn/linearloop.py`). Its pump gain is the slope of the model's charge per
cycle at the settled cycles' own phase errors: the up and down currents at the locked vctrl weighted
by the share of cycles on which the reference leads, plus the charge curve's bend at those errors.
Its figures are read on the bench's own frequency grid. Two parts of the model once put its
bandwidth 6 to 12 % under the linear loop at the cases' lock points, 0.45 and 1.25 V
(`doc/failures/model-pump-compliance-bandwidth.md`):

- The pump's current beyond the fitted points fell linearly to zero at the rails, about 2 % every
  10 mV, while the transistor pump holds within 0.5 % from 0.35 to 1.33 V at tt. The pump node
  swings some tens of millivolts about vctrl, so one side lost part of its current. The fit now
  sweeps the pump node from 0.05 to 1.75 V (`benches/pump_currents.spice`), and the model's
  sources follow that sweep's ratios to their end points.
- Once the model's pump carries the measured charge curve, its gain near zero phase error is the
  curve's local slope. At tt the up side gives 123 uA over the first 50 ps of phase error against
  93.5 uA for its straight line (mid tap, `doc/pump-charge.md`). The linear loop takes that slope
  from the same table at the cycles' phase errors, because it is a true effect of the pump as
  built.

With both, the eight cases at tt lie 0.5 to 1.2 % under the linear loop and within 0.01 dB
(model, `signoff sim signoff/guarsyn.toml model --corner tt` on commit 1ab61d0, the linear loop
recomputed on its fitted file at commit 90ec094). `tests/test_modelbench.py` holds the model with
fixed codes, on that fitted file, within 3 % and 0.1 dB of the linear loop at both ends, with the
pump held flat and with the model's own pump, and shows that a pump 10 % low fails the comparison.

At ss the four-bit gain code reaches 160 and 170 uA for band 31 locked at 1.25 V (codes 12 and 13),
and there the model lies 3.1 and 4.1 % under the linear loop (clean-clone sign-off run of 563536c).
The cause is the transistors': the up source at those codes sags above 1.25 V at ss (cp_dc on
8a0f5e4: code 15 gives 180.9 uA at 1.25 V against 189.4 uA at 0.85 V), the pump node swings over the
lock point, and the model follows the fit's sweep there while the linear loop takes the lock point's
current only. `tests/test_modelbench.py` runs the model with fixed codes on an ss fitted file
(`tests/cases/model_fitted_ss.params`, N 23.4, band 31 at 1.25 V, code 12): 0.8636 MHz against
0.8935 MHz for the linear loop (-3.34 %) with the pump's own sources, and 0.8866 against 0.8934 MHz
(-0.77 %) with the sources held flat beyond the fitted points (development run of the test on
commit 0815b2c's tree plus this file, model). The test asserts a gap beyond 2 % with the model's own
sources and within 1.5 % with them held. The bandwidth row keeps its margin there (0.864 and
0.866 MHz in the sign-off run).

Each modulated run of a bandwidth case holds the gain code that the unmodulated cold start chose
(the GAIN register with its override). The modulation runs from the start and moved the
calibration's counts, so that in the files of the clean-clone run of 83a9a16 2 to 4 of the 20 frequencies took a neighbouring
code in four cases (tt N 23.4 band 31 at 1.25 V and N 24.6 band 31 at 0.45 V, ss N 24.6 band 0 at
1.25 V, ff N 24.6 band 31 at 0.45 V). With the code held the eight cases give 0.798 to 0.978 MHz
at tt, 0.710 to 0.924 MHz at ss and 0.882 to 0.990 MHz at ff, against 0.795 to 0.979, 0.715 to
0.927 and 0.877 to 0.991 MHz before (model, same files). The rest of the change is the
nonlinearity of the pump's compliance, which makes the figures depend slightly on the run's
timing.

## Loop bench

- The ten-cycle run forces the moduli 24, 24, 19, 29, 29, 19, 24, 23 and then 28. The ninth word
  gives a second designed up correction (+3 periods) inside the ten cycles; without it the list
  gives only one. The pump is enabled 1 ns after the first aligned reference edge, because the
  pre-roll holds the reference low and leaves the PFD's down flop set.
- The ten-cycle deck (`benches/loop_tencycle.spice`) starts from the blocks' own operating points
  at the corner, computed in the same run and written into the run folder as a start file, held
  through the operating point except the coil's inner node, with the tank balanced and kicked
  through the varactor gates. The pre-rolls are the same deck with `preroll_only=1`. A first
  pre-roll measures the tank load. Two more run side by side in the band of the ten cycles, at the
  corrected preset minus and plus 20 mV, and give the deck's offset at the preset (interpolated
  between them) and the whole deck's oscillator gain, which is judged against the table's slope
  over the same two control voltages (`kvco_gap_pct`, 10 % at most).
- The frequency counter runs in the ten cycles. Clear is held through the pre-roll and released
  2.5 ns after the first aligned reference edge, and en is high for 8 reference periods from 0.75
  period after it (about 96 edges of the half-rate clock), both through bench inverters. The count
  is read after the window and must lie within one of the rising edges of half between the en
  pin's edges (`fcount_error_counts`). This is part of the ten-cycle verdict.
- The settling run (`benches/loop_settling.spice`, with the band's fitted curve written into the
  run folder) starts from the vset_mid preset in the band whose frequency there lies nearest
  the target, releases the preset and enables the pump at 3 ns, with the reference 1 ns late. A
  200 ps reference step follows 5 us after the release; ngspice computes the step's edge itself,
  because a time printed with five digits rounded the step to 190.7 ps at tt
  (`doc/failures/loop-settling-step-rounding.md`). An acquisition with no cycle slip locks at
  the detector's floor of 1024 reference cycles, so the lock time is the same at every corner.
- The model's agreement (`python -m guarsyn.loopbench loop --with-model`, as sign-off runs it) runs
  the settling run again on the model, with the block fits at the
  corner, the oscillator bench's curve of the same band and the same fixed-code logic, and compares
  the output phase after the step. The output phase is the divider edge less the quantizer's own
  accumulated error, rebuilt from the moduli, so the quantization noise drops out.
- Pump charge of the whole deck against the model bench's fit (L5): the loop bench computes the
  model's net charge per cycle from the fitted parameters, as the model's pump does, at each
  ten-cycle window's phase error and pump node voltage, and compares it with the run's net charge
  (up output switch less down switch) on the windows with at least 1 ns of error
  (`pump_fit_gap_pct`, 2 %). The run's per-switch currents are printed beside it. In the clean-clone run of 8006dc2,
  with the pump's up side mended, the largest difference is 1.64, 2.15 and 1.52 % at tt, ss and
  ff, so the check fails at ss. Before the mend, at tt (`build/l5-pump/tt`, schematic, tree of
  1ab61d0), the model lay 3.40 % above the run at +2.1 ns and 1.98 % at -2.1 ns, and agreed
  within 0.5 % at +1.27 ns. The cause is the pump's memory of the cycles before, which the model's
  table lacks. The charge deck run in the ten-cycle run's order of errors matches the whole deck
  within 0.81 fC on every window (failure note "Pump charge of the model 3.4 % above the ten-cycle
  run's on 2.1 ns pulses"). The per-switch slopes compared before read each side high by the
  other switch's drift, so they are no longer judged. The fit at DC alone lay 4.2 % apart at ss,
  because in the loop the filter's ripple moves the pump's source nodes during each pulse
  (`doc/failures/loop-pump-current-filter-ripple.md`). The fitted oscillator at the ten-cycle
  run's band and preset lies -86, +74 and -109 ppm from the pre-roll of the clean-clone sign-off
  run of b542330 at tt, ss and ff (0.05 % asked); the oscillator fit and the pre-roll did not
  change since. Both come from sign-off runs: plain ngspice reads the same oscillator deck about
  600 ppm apart, because sign-off starts ngspice with its own settings.

## Figures before and after the four-bit gain and the longer overlap

Loop and model figures from the clean-clone runs of 8006dc2 (before) and 563536c (after). Between
them the pump took a fourth gain bit, the PFD's reset overlap was lengthened from about 118 ps to
261 to 334 ps, and the model's pump scales the charge table's departure to the code in force.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ten cycles: counts, up and down judged, wrong | 10, 2/2, 0 | 10, 2/2, 0 | 10, 4/2, 0 | 10, 3/2, 0 | 10, 2/2, 0 | 10, 2/2, 0 |
| ten cycles: start off the target (ppm) | 1.5 | 1.5 | 3.9 | 3.9 | -5.7 | -5.7 |
| ten cycles: kvco gap (%) | 3.04 | 3.04 | 5.47 | 5.47 | 3.81 | 3.81 |
| ten cycles: counter against the half-rate clock | 93 of 93 | 93 of 93 | 93 of 93 | 93 of 93 | 93 of 93 | 93 of 93 |
| power (mW) | 14.1 | 14.1 | 12.0 | 12.0 | 16.9 | 16.9 |
| settling: lock after release (us) | 10.88 | 10.88 | 10.88 | 10.88 | 10.88 | 10.88 |
| settling: frequency error (ppm) | 3.1 | 0.0 | 6.1 | 3.4 | 2.6 | 4.0 |
| settling: phase spread (ps) | 1.7 | 5.9 | 3.3 | 6.0 | 2.4 | 3.1 |
| model against the settling run (%) | 3.9 | 5.9 | 8.3 | 6.0 | 4.7 | 4.4 |
| pump fit against the ten cycles (%) | 1.64 | 2.15 | 2.15 | 2.66 | 1.52 | 1.74 |
| bandwidth, eight cases (MHz) | 0.867 to 1.084 | 0.832 to 1.058 | 0.814 to 1.038 | 0.799 to 1.024 | 0.969 to 1.057 | 0.854 to 1.028 |
| peaking, eight cases (dB) | 1.18 to 1.33 | 1.19 to 1.36 | 1.07 to 1.14 | 1.07 to 1.18 | 1.44 to 1.54 | 1.46 to 1.61 |
| gain codes, eight cases (of 0 to 7 before, 0 to 15 after) | 0 to 6 | 4 to 10 | 1 to 7 | 5 to 13 | 0 to 5 | 3 to 9 |
| spur (dBc) | -39.2 | -47.2 | -33.7 | -45.2 | -48.5 | -48.4 |
| cold start (us) | 96.8 | 96.8 | 121.0 | 126.0 | 116.6 | 111.6 |

The ten-cycle figures rest on the nominal gain code, whose cells did not change (code 2 before,
code 6 after, both 100 uA). The longer overlap moved the settling run's phase spread to 5.9 ps at tt
(10 asked), cut the spur at tt and ss by 8 and 11.5 dB, and widened the model's pump gap against the
ten cycles (L5, pending). The wider gain reach lets the calibration follow the slope down to
0.799 MHz at ss, where the three-bit range stopped at its top code. The oscillator and buffer
benches gave the same figures to the printed digit.
