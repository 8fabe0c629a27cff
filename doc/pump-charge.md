# Pump charge curve

The model's pump delivers, each reference cycle, the net charge that the pump delivers on
transistors at that cycle's phase error. The curve comes from three runs of the model fit at each
corner (`fit_pump_charge_lo`, `_mid` and `_hi`), one a preset tap, of `benches/pump_charge.spice`.

## Charge runs

The deck holds the bias block, the PFD driven through its bench inverters, the pump and the loop
filter, as the loop has them. The filter is held at its preset tap through the operating point and
released 5 ns before the first reference edge. The first edge carries no phase error, because the
detector's first decision from rest is not counted. Each of the next 19 reference cycles moves the
divider edge by its own phase error, positive when the divider comes late:

- 0, then plus and minus 50, 100, 150 and 200 ps, 50 ps apart inside the reset overlap and the up
  side's turn-on;
- plus and minus 350, 600, 900, 1200 and 1500 ps beyond it.

Each magnitude is followed by its opposite, so the pump node's cycle means stay within 13 to 29 mV
of the tap. The
reference period is the loop's own 10 ns, so the pump recovers between pulses as in the loop. The
phase errors, their number, the trim and the gain code are parameters of the deck, so a static
phase error bench can run it with a few errors near the zero-charge phase at any trim code.

The printed figure of a cycle is its net charge: the charge through a zero-volt source in front of
the filter over one period around the reference edge, plus the charge left on the pump's own output
node. The filter fit counts that node's capacitance in C2, so the model's pump charges it too. The
deck takes the capacitance from an ac analysis of the idle pump at the tap (100 MHz, flat from
0.1 to 100 MHz) and multiplies it by the change of the pump node over the cycle. It is 0.10 to
0.13 pF at the low tap and 0.20 to 0.22 pF at the other two, at every corner. Without it the lines'
slopes at the middle tap at tt came out 10 % lower (84 against 94 uA up).

## Fit

The fit sorts each tap's cycles by phase error and fits a straight line on each side through the
points beyond the PFD's reset overlap, which the same fit measures (112 ps at tt). The up line's
slope is the up current into the filter, the down line's the down current, and their ratio the
untrimmed beta. `pump_curve_residual_fc` is the largest departure of those points from their line.
The DC tables of every gain code are scaled by the ratio of each side's slope to its DC current at
the nominal code, as before with the pulse runs. The curves go into the parameter file as
`pump_charge_error_s` (19 points), `pump_charge_v` (the taps' mean pump node voltages) and
`pump_charge_c` (the charges, tap by tap).

A side whose line rises by less than 1 uA is refused, as are a missing or garbled cycle, a cycle
that ran at another phase error than the one given, and taps whose voltages do not rise.

### Table in its run order

The model's pump reads each table value as the charge after a cycle of the opposite sign and equal
size, under its memory law Q[k] = T[k] - m (T[k] + Q[k-1]) (section Memory). The charge runs do
not quite give that. They run 0, +50, -50, +100, -100 ps and so on, so every up point from 100 ps
on follows a down pulse 50 to 300 ps shorter, and under the same law it reads low by
m (I_up X - I_dn X_prev). The fit therefore rebuilds each tap's table from its cycles in run order:

    T[k] = (Q[k] + m Q[k-1]) / (1 - m)

The deck's first edge, which is not counted, also runs at zero phase error, so the first cycle's
own charge stands in for the cycle before it. m is first fitted on the memory stretch against the
table as run. The table is then rebuilt with it and m fitted again, and the two steps repeat until
m moves by less than 1e-5, at most ten times (a bench error otherwise). A single refit leaves about
a tenth of the first fit's error: on a planted m of 0.04 it gives 0.0396, which shifts the table by
0.1 fC at 1.5 ns, so we iterate. Four rounds settle it at tt and ss. The lines, the step, the bend,
the DC scaling and the parameter file all take the rebuilt table, and the file's
`pump_memory_ratio` is the m it was rebuilt with. The fit also prints `pump_memory_ratio_as_run`,
`pump_line_gap_as_run_fc` and `pump_bend_as_run_fc` from the table as run.

### Bend

`pump_bend_fc` is the largest departure, with its sign, of the curve's points within 200 ps of zero
phase error from the two outer lines of `pump_line_gap_fc` (lines from 350 ps to 1.5 ns): the up
line for positive errors, the down line for negative ones, and the nearer of the two at zero,
where the curve crosses the step. It is printed for each tap and as the largest over the taps,
because the spur follows the whole curve within about 350 ps of zero, not the step alone.

## Model

At the later edge of each cycle the pump takes the table's charge at that phase error and the pump
node's voltage, linear between the points and the taps, and subtracts the nominal codes' current
times width. The rest is delivered as a constant current over the reset overlap, on top of the
sources. The table is measured at the codes that the parameter file names (`pump_charge_gain` and
`pump_charge_trim`, the nominal gain code 6, 100 uA, and trim code 16). Other codes move the
straight part by their own DC tables, and the departure is scaled by the mean of the two sides'
current ratios to the table's codes, the up side's with its trim and beta, because a width error of
the PFD's outputs delivers the current of the code in force (the specification's review, P2). The
mean keeps the charge continuous at zero phase error. Beyond 1.5 ns of phase
error and beyond the end taps the departure is held at its end value, and outside the fitted
control voltages it follows the source that gives way at that end of the fit's DC sweep.

## Figures

From the schematic, the charge runs of `build/charge/C` with the pump, PFD and filter runs of the
same folder. These runs and the ten-cycle comparison below were made on the pump before its up
side was mended (commit 70e77b9, `doc/failures/chargepump-up-turn-on.md`); `README.md` gives the
mended pump's figures.

| figure | tt | ss | ff |
|---|---|---|---|
| up line, taps lo, mid, hi (uA) | 95.4, 93.5, 92.8 | 79.0, 77.6, 76.3 | 116.5, 113.7, 113.6 |
| down line, taps lo, mid, hi (uA) | 96.6, 95.6, 95.3 | 78.4, 78.0, 77.6 | 119.9, 116.7, 116.4 |
| untrimmed beta, taps lo, mid, hi | 0.988, 0.978, 0.974 | 1.008, 0.996, 0.984 | 0.971, 0.974, 0.976 |
| pump_curve_residual_fc, taps lo, mid, hi | 0.76, 0.62, 0.29 | 0.87, 0.67, 0.37 | 0.57, 0.63, 0.61 |
| CPU of the three runs (s) | 391 | 364 | 409 |

The up side's incremental current at the middle tap at tt is 123 uA over the first 50 ps and
falls to 92 uA beyond 900 ps. The down side holds 95 to 97 uA. The bend lies inside the overlap
and up to 350 ps, so the residual from the lines stays under 1 fC while the model's spur row
misses (`doc/failures/model-spur-pump-charge-curve.md`). The tt CPU figure is from
`signoff sim signoff/guarsyn.toml model --corner tt` on this tree (`build/sim-model-tt`), which
also printed the same lines and a worst spur of -33.4 dBc.

The charge runs cost about twice the pulse runs they replace. The clean-clone sign-off run of
be564a0 took 332 to 349 s of CPU for the three pulse runs of the model bench at each corner, and
on the same machine one run of each at tt took 67 s (pulse) and 130 s (charge). A 5 ns reference
period would halve the cost, but at the middle tap at tt it moved the charge by up to 1.0 fC on the
up side and 2.5 fC on the down side at 1.5 ns (up to 1.7 %), which we take for the pump's shorter
recovery between pulses, so the runs keep the loop's 10 ns.

## Agreement with the ten-cycle run

The loop bench compares the model's charge per cycle with the ten-cycle run's, window by window
(`pump_fit_gap_pct`, at most 2 %, row L5 of the design review). Each window is one reference
period around a reference edge. Both sides count the same charge:

- The run's net charge is the up output switch's charge less the down switch's. In the charge
  runs that difference equals the printed net charge (into the filter and onto the pump's output
  capacitance) within 0.6 fC (`build/charge/diag`, ff, middle tap). The output gate pairs' charge,
  also printed, leaves out what follows the pump node onto the switch nodes behind those gates. In
  the run below that is about 0.09 pF times the window's change of cp_out, up to 9 fC.
- The model's charge is computed from the fitted parameters as the model's pump computes it, at
  the nominal gain and trim codes: the sources' current times width plus the table's departure,
  at the window's phase error and mean pump node voltage. Inside the table this is the table's
  charge. Beyond 1.5 ns it is the end point plus the scaled source times the extra width.

The phase errors are taken at the PFD's pins in both decks. The charge runs set them at the
bench sources, but the two inverter chains and pin loads are equal, so the pins see the same
difference. In the ten-cycle run div_clk comes from the divider and rises in 46 ps (20 to 80 %)
against 33 ps for ref_clk, and the errors are read at half the supply. Windows 1 and 2, which
follow quiet cycles, carry 0.5 to 0.6 fC more than the table at the same error, about 5 ps at the
curve's slope there, so the offset between the two decks' errors is below 0.5 % of a 2 ns window.

Only windows with at least 1 ns of error are judged. Windows near zero error depart from the
table by up to 4.3 fC in the run, most right after a large pulse (the pump's zero-charge phase
moves after a large pulse, as recorded in the failure note "Ten-cycle run at tt: one up
correction of the wrong sign"). On the 36 fC of the -1 period window that alone is 12 %.

Ten-cycle run and block fits at tt in `build/l5-pump/tt` (schematic, tree of 1ab61d0, windows
judged by the loop bench's comparison from the run's waves):

| window | phase error (ps) | pump node (V) | run (fC) | model (fC) | difference (%) |
|---|---|---|---|---|---|
| 1 | +0.9 | 0.833 | 1.46 | 0.82 | |
| 2 | +1.5 | 0.835 | 1.41 | 0.90 | |
| 3 | -2081.3 | 0.780 | -196.35 | -200.24 | 1.98 |
| 4 | +7.6 | 0.770 | 3.50 | 1.12 | |
| 5 | +2101.0 | 0.821 | 194.38 | 200.99 | 3.40 |
| 6 | +21.2 | 0.862 | -0.70 | 3.55 | |
| 7 | +21.7 | 0.849 | 4.51 | 3.52 | |
| 8 | -395.1 | 0.837 | -36.04 | -37.91 | 5.2, not judged |
| 9 | +1270.9 | 0.856 | 122.83 | 123.40 | 0.47 |

`pump_fit_gap_pct` is 3.40 % and the check fails at tt. The model is higher on both ±2.1 ns
windows, while at +1.27 ns it agrees within 0.5 %. The ten-cycle run's per-switch currents are
94.80 and 96.66 uA (`tencycle_pump_up_ua`, `_down_ua`), the fitted sources at its mean pump node
voltage 93.75 and 95.76 uA. CPU of the run: 1,545 s in all, 559 s of it the ten-cycle deck and
433 s the block fits. Applied to the waves of the clean-clone run of be564a0 at tt with the same
fits, the comparison gives 3.59 %.

The gap is the pump's memory of the cycles before, which the table lacks. The charge deck run in
the ten-cycle run's order of errors (`scripts/pump_charge_order.py`, middle tap, tt) matches the
whole deck within 0.81 fC on every window, and run alternating out to ±2.1 ns it lies within
0.63 % of the model's extension beyond the table. The failure note "Pump charge of the model
3.4 % above the ten-cycle run's on 2.1 ns pulses" gives the figures.

The comparison can fail. With the up side of the same fits scaled by 0.9 (every gain code's up
table and the table's charges at positive errors) it gives 9.58 % on the same run.

## Fault run

`tests/faults/pump_charge_up_dead.patch` ties the pump's upb input to vdd in
`benches/pump_detector.spice`. On a copy of the tree with it, the middle tap's charge run at tt
(`build/charge/fault`, 121 s of CPU) gives -9.9 fC at zero phase error and -9.1 to -11.4 fC for
every up error from 50 ps to 1.5 ns, and the fit refuses it: "fit_pump_charge_mid: the up side's
charge does not grow with the phase error (-1.49 uA)".

## Other gain codes

The charge table is measured at gain code 6. `scripts/charge_codes.py` runs the middle tap's charge
deck at other codes and prints each cycle's charge beside the model's pump at the same phase error,
pump node voltage and code, from the fitted file of the same corner, with the departure scaled to
the code and unscaled. On commit 1a23344 (schematic against the model, outside sign-off;
`python scripts/charge_codes.py --corner C --parameters FILE --gain 0 --gain 15 --folder F`, with
the files of the model bench at tt and ss on that commit):

| corner, gain code | largest difference per cycle, scaled (fC) | unscaled (fC) | at zero phase error: deck, scaled, unscaled (fC) |
|---|---|---|---|
| tt, 0 (40 uA) | 0.22 | 0.75 | 0.41, 0.21, 0.76 |
| tt, 15 (190 uA) | 1.66 | 2.50 | 1.22, 0.74, -0.08 |
| ss, 0 | 0.30 | 0.85 | 0.53, 0.37, 0.99 |
| ss, 15 | 2.03 | 2.22 | 2.04, 1.47, 0.53 |

Scaling brings the charge near zero phase error closer at both ends of the range. What is left at
code 15 is mostly a difference of slope, up to 1.3 fC at 1.5 ns at tt: the charge runs' ratio of
the current into the filter to the DC current is measured at code 6 and applied to every code.
Each run took 46 to 50 s of CPU.

## Memory

The table's charge runs take each phase error after one of the opposite sign. In lock the pump sees
the quantizer's own sequence instead, so the model fit also runs a stretch of it at the middle tap
(`fit_pump_memory`, `guarsyn/fit.py`): word 0x004000, whose first line at 97.7 kHz lies inside the
loop's bandwidth, the bit-true quantizer at breakpoint code 0 from reset, cycles 1024 to 1075 (4
lead-in cycles after the deck's quiet start, not judged, and 48 judged), each cycle's phase error
the quantizer's accumulated error t times the output period plus the lock offset. The lock offset
is the one at which the middle tap's charge curve gives zero mean charge over 16,384 cycles of t.
The phase errors run from about -1.0 to +1.0 ns. The fit prints each cycle's charge beside the
table's at its phase error and pump node, and:

- `pump_memory_fc`, the rms departure of the judged cycles from the table;
- `pump_memory_up_after_up_fc` and its three siblings, the mean departure of up and down cycles
  after a cycle of the same and of the opposite sign;
- `pump_memory_ratio`, the m of Q[k] = T[k] - m (T[k] + Q[k-1]) fitted by least squares (T the
  table's charge, Q the run's), and `pump_memory_residual_fc`, the rms that it leaves.

The stretch's deck is the table's deck with its own list of phase errors (the include
`benches/pump_charge_errors.spice` gives the table's; a run writes its own beside its deck). It
costs about 106 to 112 s of CPU a corner.

### Pump memory or the deck's correction

The deck counts each cycle's charge as the current into the filter plus the pump's output
capacitance (0.205 pF at tt, from the deck's ac probe) times the change of the pump node over the
cycle. The review of the pump as built asked whether that single-capacitance correction makes the
memory. Three runs at tt on this tree (schematic, `scripts/pump_memory.py`, outside sign-off)
answer it:

| run | pump_memory_fc | up after up, up after down, down after down, down after up (fC) | memory ratio, rms left (fC) |
|---|---|---|---|
| filter released, tt | 0.487 | -0.730, -0.001, 0.574, -0.078 | 0.0170, 0.185 |
| filter released, ss | 0.458 | -0.696, 0.066, 0.554, -0.080 | 0.0200, 0.135 |
| filter released, ff | 0.437 | -0.411, -0.121, 0.386, 0.007 | 0.0090, 0.324 |
| pump node held by 1 uF, tt | 0.134 | 0.072, -0.090, -0.056, 0.025 | -0.0020, 0.123 |

- With the pump node held (`--hold`, 1 uF on the filter's input, table and stretch both held), the
  departure falls to 0.134 fC rms with no pattern of sign. So no node inside the pump keeps the
  cycle before while its output stands still.
- The correction does not make the memory. From the released tt run's waveforms (the same deck
  with `wrdata` of the pump node and the filter current, run by hand), each cycle's charge counted
  over windows that start 1.5, 3, 5 (the deck's) and 7.5 ns before its reference edge differs by
  at most 0.13 fC (0.06 fC rms) from the deck's, and the departure's rms stays 0.484 to 0.498 fC.
  A wrong output capacitance would move charge between windows as the pump node relaxes.
- With the filter released, a cycle carries less charge after a cycle of the same sign: the
  filter's input does not recover within the reference period (R1 C2 in series with C1 is about
  49 ns), and the pump's charge follows the node's motion. A term linear in the charges, the
  cycle before's plus this one's, takes the rms from 0.487 to 0.185 fC at tt and from 0.458 to
  0.135 fC at ss; a term in the sign of the cycle before alone leaves 0.38 and 0.35 fC, and
  added to the linear term its weight is near zero (0.002 and 0.018 fC). At ff the linear term
  leaves 0.324 fC; what is left there is not explained.
- The gap between the pump's amplified dummy node and the pump node just before each edge
  (-5.6 to 7.7 mV) explains less of the departure (0.487 to 0.393 fC rms) than the charges do, so
  the mechanism inside the pump is not pinned to that node.

The memory (0.44 to 0.49 fC rms) is larger than the step of P1 at tt (0.02 fC at the middle tap)
and about the size of it at ss (0.66 fC). The node that does not recover is the filter's own
input, whose ripple the loop needs, so it is not mended; the model's pump carries the fitted term
instead: Q[k] = T[k] - m (T[k] + Q[k-1]), with m from the corner's fit (`pump_memory_ratio` in the
parameter file). The term is linear in the charges, so it adds no line of its own through the
quantizer, but it lowers the pump's gain at low offsets by (1 - m) / (1 + m), 3 to 4 % at tt and
ss, and the linear loop beside the model takes the same factor M(z) = (1 - m) / (1 + m z^-1).
`tests/test_linearloop.py` holds M(z) to the recursion, `tests/test_modelbench.py` holds the
model and the linear loop together at a memory ten times the fitted one, and `tests/test_fit.py`
finds a planted memory and a planted sign pattern.

### Table rebuilt from its run order, before and after

Figures from the model fit on the schematic. Before is the table as run: at tt and ss the fitted
files and logs of the model bench on commit 49ef75f
(`build/venv/bin/python -m guarsyn.loopbench model --corner C --folder build/fit/C`). That run
stopped at ff on the PFD fit (see below), so the ff before column is the same logs as the ff after
column refitted by the fit of 49ef75f. After is commit b9260a2 with the same command at tt and ss,
and `signoff sim signoff/guarsyn.toml model --corner ff` at ff. Every charge, stretch and DC log
of the after runs at tt and ss is the same as before to the printed digit, so only the fit differs.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `pump_line_gap_fc`, taps lo, mid, hi | -0.11, 0.02, 0.87 | 0.18, 0.31, 1.16 | 0.48, 0.64, 1.00 | 0.75, 0.92, 1.28 | -1.05, -1.35, 0.15 | -0.85, -1.15, 0.34 |
| `pump_bend_fc`, taps lo, mid, hi | -0.39, -0.36, -0.78 | -0.52, -0.47, -0.99 | -0.33, -0.43, -0.71 | -0.53, -0.63, -0.91 | -0.69, -1.33, -0.94 | -0.70, -1.34, -1.09 |
| `pump_memory_ratio` | 0.0178 | 0.0197 | 0.0208 | 0.0230 | 0.0103 | 0.0114 |
| `pump_memory_residual_fc` | 0.161 | 0.211 | 0.138 | 0.148 | 0.290 | 0.331 |
| `pump_memory_fc` | 0.499 | 0.564 | 0.475 | 0.525 | 0.443 | 0.497 |

The spur moves the other way from the step. With the step at the middle tap at ss raised from 0.64
to 0.92 fC, the worst spur of the sweep falls by 0.5 to 1.0 dB at every corner
(`doc/failures/model-spur-across-vctrl.md`). The step is not what sets the spur once the bend is
as large as it is.

The memory stretch does not bear the rebuild out. It runs the quantizer's own sequence on
transistors, and the model's law with its fitted m should predict each of its cycles from the
table. With the rebuilt table the rms that the law leaves grows at every corner (table above). By
kind of cycle pair, the mean of what the law leaves (fC, judged cycles of the same runs) shows
where:

| corner, table | up after down, under 400 ps | up after down, 600 ps | down after up | up after up | down after down |
|---|---|---|---|---|---|
| tt, as run | +0.015 | +0.125 | -0.044 | -0.043 | -0.080 |
| tt, rebuilt | -0.117 | -0.325 | -0.050 | -0.091 | -0.180 |
| ss, as run | +0.073 | +0.250 | -0.044 | -0.020 | -0.076 |
| ss, rebuilt | -0.078 | -0.203 | -0.075 | -0.088 | -0.197 |

An up cycle after a down cycle of about its own size is the case that the table stands for, and
there the table as run is closer at tt and both miss by about as much at ss. The rebuild raises the
up points by about twice what the stretch shows. A rebuild with half the settled ratio leaves the
least rms at ss (0.107 fC) but not at tt (0.165) or ff (0.305). One likely cause, not confirmed, is
that the memory lasts longer than one cycle: the filter's input recovers over about 49 ns, so in
the table's alternating runs the earlier cycles partly cancel the last one, while the one-cycle m
is fitted on the stretch, where runs of one sign add up.

The ten-cycle run leans the other way on large pulses. One ten-cycle run at ss (the loop bench's
band pick and `tencycle.ten_cycles` outside sign-off on commit b9260a2, schematic, 685 s of CPU),
compared window by window with the model's charge from the ss fit logs above (L5,
`loopbench.pump_comparison`), gives:

| window | phase error (ps) | run (fC) | model, table as run (fC) | model, rebuilt (fC) |
|---|---|---|---|---|
| 3 | -2073.7 | -157.56 | -158.3 | -158.1 |
| 5 | +2105.9 | 158.41 | 157.6 | 157.8 |
| 8 | -384.0 | -28.25 | -29.43 | -29.38 |
| 9 | +1284.0 | 98.84 | 97.16 | 97.52 |
| `pump_fit_gap_pct` | | | 1.70 | 1.34 |
| `pump_fit_zero_fc` | | | -1.31 | -1.04 |

The rebuild raises the up points from 900 ps on by 0.58 to 0.59 fC at ss (0.56 to 0.58 at tt and
0.39 to 0.40 at ff), and there it brings the model closer to the ten-cycle run. So the one-cycle law is right in
sign and about right in size on 1 to 2 ns pulses, and too strong near 200 ps. The rebuild as the
model's own law asks stays in the fit, and the spur figures after it are given beside those of the
table as run.

At ff the model bench run outside sign-off stops on the PFD fit ("meas tran early_change ...
failed!" in `fit_pfd`, decision runs 1 and 3 at a 3 ps and 300 ps lead) on commit 49ef75f and on
b9260a2 alike. The same deck passes under `signoff sim`, whose ngspice starts with its own
settings (`ngbehavior=hsa`, `numdgt=10` and others in its `.spiceinit`).
