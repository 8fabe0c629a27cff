# Pump up side: turn-on charge that outlasted the reset overlap

The pump's net charge per reference cycle should be two straight lines over the phase error, one for
up-leading and one for down-leading cycles, meeting near zero. Their ratio is the piecewise-linear
mismatch that the quantizer is immune to. Driven by the PFD into the released filter, the up side
was not straight: its incremental current fell from 114 uA just above zero to 82 uA at 1.1 ns at tt,
while the down side held 85 to 86 uA. Every up pulse carried an extra charge that grew with its width
up to about half a nanosecond, a smooth bend that the quantizer folds into fractional spurs (M1 of
the review of the calibrated loop).

## How it was measured

Every figure below is from the schematic, in plain ngspice through `scripts/rundeck.py` at the
corner, one thread a run. The deck is a development copy of the pump pulse bench (not kept): the bias
block, the PFD through the bench inverters, the pump at gain code 2 and trim code 16, the loop filter
released from vset_mid, and a 0 V source between the pump and the filter. After three cycles at zero,
each reference cycle carries one phase error, 25, 50, 100, 150, 200, 300, 450, 600, 800, 1000 and
1200 ps of alternating sign, and a last cycle at zero checks the drift. The deck prints the charge
through the sense source in each cycle and the widths of upb and dn at mid-rail. A run takes 96 to
173 s of CPU. Each run is named by its attempt and corner (for example fix-ss, the fixed pump at ss)
in the development folder build/mend/runs, which is not kept.

Each curve is fitted with two lines that meet at zero phase error. The slopes are the up and down
currents, and the residual is the largest distance of one of the 23 points from the lines. The spur
estimate passes the curve, interpolated between the points, through the bit-true quantizer's
accumulated error (`guarsyn/quantizer.py`, 2^18 cycles) with the kink placed on the breakpoint,
for breakpoint codes -4 to +4. The charge divided by the mean slope and the oscillator period gives
the output phase, and `spur_levels` of the model bench reads its lines within 50 kHz of the carrier
(the 6.1 kHz line of 0x000400 and the 12.2 kHz line of 0x7FFC00). We quote the worst code. This is an
estimate, not the model: the loop is taken as a gain of one at those offsets, the tracking loop is
not run and the curve is measured at one filter voltage. On the pump as built it gave -32.8, -30.0
and -39.2 dBc at tt, ss and ff for 0x000400, close to what the review reports from the same curve.

## Cause

The up units (60 devices of w=5 l=2, 40 of them on at code 2) sat directly on the node that the
steering switches share, up_source. Its capacitance, about 360 fF from the current it took while
following the filter's ramp, charged through the on
resistance of the output switch (about 1.3 kOhm at tt, lvt with its body at vdd), so the node took
0.3 to 0.5 ns to follow the filter after each turn-on. Two things made that charge depend on the
width:

- The PFD's complement lags its true output, so up rises and opens the dummy switch before upb
  closes the output switch. For 30 to 50 ps both are open and up_source rises by 60 mV (0.2 V once
  the node is small). The filter got that charge back over the following half nanosecond.
- While the filter ramps during the pulse, up_source has to follow it, and the current that
  charges the node builds up with the same time constant.

The down side has its own cascodes on the switched node and showed neither effect.

## Attempts

All at tt from the mid tap. "Against widths" fits the charge as a current times each measured width
plus a constant, so it shows the pump alone. The PFD's own bend near zero is in the widths.

| attempt | change | residual (fC) | up, down (uA) | against widths (fC) | spur estimate, 0x000400 and 0x7FFC00 (dBc) |
|---|---|---|---|---|---|
| as built | | 1.87 | 87.5, 86.7 | 1.62 | -32.8, -44.6 |
| 1 | output and dummy switches four times wider (w=40) | 2.66 | 83.0, 86.8 | | -25.2, -33.1 |
| 2 | 1, and an lvt cascode (w=40 l=0.35) between the units and up_source, gate from an lvt diode (w=2 l=1) on 10 uA | 0.62 | 79.4, 84.6 | | -35.1, -43.9 |
| 3 | 2, and 1.8 pF from the cascode gate to vdd | 0.63 | 79.2, 84.6 | 0.99 | -35.2, -43.8 |
| 4 | 3 with the switches back at w=10 | 1.04 | 85.9, 86.9 | 0.74 | -36.3, -46.2 |
| 5 | 4, and the dummy switch's gate through two small inverters | 0.59 | 85.1, 86.5 | 0.31 | -39.7, -51.0 |
| 5b | 5 with a slower first inverter (l=0.3) | 0.59 | 85.1, 86.5 | 0.29 | -39.2, -49.9 |
| 6 | 5 with the diode at w=1 l=1 and 86 fixed trim cells | 0.61 | 86.5, 86.5 | 0.32 | -39.7, -50.9 |
| 7 | 6 without the gate capacitor (kept) | 0.63 | 86.4, 86.5 | 0.35 | -39.5, -50.8 |

What each one showed:

- Attempt 1 lowered the switch resistance, but the wider gates coupled more charge into up_source
  and loaded upb, so the bend near zero grew (169 uA at +12 ps).
- Attempt 2 moved the slow transient off the switched node, but with the wide switches the net
  charge at zero rose to 4.2 fC, a zero-charge phase of -43 ps. In the run of attempt 3 an ideal
  pump on the PFD's measured widths alone gave -34.6 dBc.
- Attempt 3 changed nothing, so the cascode's gate was not being disturbed.
- Attempt 4 kept the PFD's load as built (the widths alone give -47.0 dBc). The current through the
  cascode still fell from 103 to 98 uA over the pulse, because up_source had risen to 1.25 V while
  both switches were open and pushed the cascode out of saturation, so up_tail took the charge.
- Attempt 5 closes the output switch before the dummy switch opens. The gap moves to the end of the
  pulse, where its charge goes to the dummy. The up current is flat at 83.7 to 84.8 uA from 175 ps on.
- Attempt 6 is for headroom. With the w=2 diode, gain code 7 at 1.25 V was 3.7 % under its 0.85 V
  value at ss (cp_dc, against 1.6 % as built). The w=1 diode puts up_tail 0.29 V under vdd at ss,
  and code 7 then loses 2.3 %. Behind the cascode the units see a lower drain voltage, and one more
  fixed trim cell brings the up current back to 99.9 uA at tt.

## Fix

The up units now sit on up_tail, behind a lvt cascode (w=40 l=0.35) whose gate comes from an lvt
diode (w=1 l=1) on 10 uA mirrored from the up reference, so the bias follows the trim. The dummy
switch's gate is driven through two small inverters from up, so it opens about two gate delays after
upb closes the output switch. The fixed trim array has 86 cells instead of 85. The switches, the
enable gates and the down side are unchanged.

## Results

Pump as built against the fix, from the mid tap:

| corner | residual (fC) | up, down (uA) | up incremental, +12 ps to +1.1 ns (uA) | zero-charge phase (ps) | spur estimate, 0x000400 and 0x7FFC00 (dBc) |
|---|---|---|---|---|---|
| tt, as built | 1.87 | 87.5, 86.7 | 114 to 82 | -8.7 | -32.8, -44.6 |
| tt, fix | 0.63 | 86.4, 86.5 | 97 to 85 | -2.1 | -39.5, -50.8 |
| ss, as built | 1.96 | 74.3, 72.0 | 108 to 68 | -8.5 | -30.0, -39.3 |
| ss, fix | 0.89 | 71.7, 71.3 | 91 to 70 | -3.4 | -34.4, -42.7 |
| ff, as built | 1.49 | 103.3, 103.6 | 130 to 100 | -18.1 | -39.2, -47.2 |
| ff, fix | 0.55 | 105.1, 105.5 | 124 to 104 | -2.8 | -52.2, -53.2 |

The same deck released from the other taps (figures as built, then fixed):

| tap and corner | residual (fC) | up and down (uA) | against widths (fC) | spur estimate, 0x000400 (dBc) | spur estimate, 0x7FFC00 (dBc) | zero-charge phase (ps) |
|---|---|---|---|---|---|---|
| low, tt (0.55 V) | 2.09, 0.75 | 93.9 and 92.1, 90.2 and 91.4 | 1.86, 0.48 | -32.5, -38.0 | -44.7, -50.1 | +12.4, +17.9 |
| high, tt (1.16 V) | 1.27, 0.95 | 85.1 and 85.4, 85.5 and 85.9 | 0.99, 0.68 | -35.0, -36.2 | -44.7, -45.1 | -26.8, -29.5 |
| high, ss (1.10 V) | 1.58, 1.38 | 71.6 and 70.9, 71.2 and 71.3 | 1.14, 0.79 | -30.5, -30.2 | -39.6, -38.1 | -28.9, -25.3 |

From the high tap the pump's own part still falls, but the estimate hardly moves, and at ss it is
0.3 and 1.5 dB worse. There the cascode has little voltage across it (0.09 V with the output held at
1.25 V at tt, in a DC run), and the PFD's widths alone give -37.1 dBc at ss.

The pump's block benches (`make bench DECK=benches/cp_dc.spice CORNER=C` and cp_pulse), as built
and fixed:

| figure | tt | ss | ff |
|---|---|---|---|
| up current at code 2, 0.85 V (uA) | 99.89, 99.91 | 99.98, 100.30 | 99.86, 99.56 |
| up current over 0.45 to 1.25 V, worst (%) | 0.95, 0.41 | 1.33, 1.25 | 0.84, 0.17 |
| untrimmed abs(beta - 1), code 2 and worst code | 0.0115 and 0.0132, 0.0060 and 0.0095 | 0.0147 and 0.0195, 0.0108 and 0.0242 | 0.0108 and 0.0118, 0.0072 and 0.0091 |
| code 7 at 1.25 V (uA) | 148.1, 148.7 | 147.2, 146.5 | 148.4, 148.8 |
| gain steps (%) | 9.97 to 9.99, 9.96 to 9.99 | 9.96 to 9.98, 9.94 to 9.98 | 9.98 to 9.99, 9.97 to 9.99 |
| trim step and range (%) | 0.974 (-15.6 to +14.6), 0.971 (-15.6 to +14.6) | 0.970 (-15.6 to +14.5), 0.968 (-15.5 to +14.5) | 0.976 (-15.6 to +14.6), 0.973 (-15.6 to +14.6) |
| dummy error, every code (mV) | 1.98, 1.98 | 2.44, 2.44 | 1.92, 1.92 |
| pump power (mW) | 0.679, 0.699 | 0.644, 0.663 | 0.715, 0.735 |
| up noise at 100 kHz (pA/sqrt(Hz)) | 46.6, 46.6 | 44.2, 44.3 | 49.8, 49.6 |
| cp_pulse gain up, down (uA) | 101.3 and 99.9, 99.6 and 100.0 | 102.1 and 100.9, 100.2 and 100.8 | 100.4 and 99.0, 98.9 and 99.5 |
| cp_pulse charge at zero offset (fC) | 0.01, -2.95 | 0.33, -3.51 | -0.23, -2.48 |

cp_pulse drives all four switches together from ideal pulses, so the delayed dummy gate shares the
current for two gate delays at the start of each pulse and leaves 2.5 to 3.5 fC less at zero
offset. Driven by the PFD, the net charge at zero fell instead (0.90 to 0.21 fC at tt), because the
PFD's complement lag and the delay now add up to a make-before-break turn-on.

## Still open

The fix does not reach the -45 dBc row by this estimate at tt and ss. Most of what is left comes
from the PFD. Near zero its net width (upb and dn at mid-rail) grows faster than the phase error,
with a slope of 1.10 from 0 to +25 ps at tt and 1.17 at ss, which settles to 1.00 only beyond
200 ps. An ideal pump on the widths measured in the fixed runs gives -45.9, -38.9 and -55.3 dBc at
tt, ss and ff for 0x000400, and on those measured as built -46.3, -39.1 and -56.2 dBc, so the bend
is the PFD's own. The pump's own remainder, its charge against the widths, went from 1.62, 1.65 and
1.38 fC to 0.35, 0.41 and 0.43 fC at tt, ss and ff, a shallow bow over the whole range.

From the high tap at ss the cascode leaves the up side little headroom, and a cascode that helps
there costs gain code 7 at 1.25 V. The model bench, the loop bench, the ten-cycle run and the corner
crossings have not been run on the fixed pump, and the curve was measured at gain code 2 only.

## Attempt 8: a reset overlap that outlasts the turn-on

Cause found since: the 118 ps reset overlap was shorter than the turn-on of the PFD's outputs and
of the pump's up side, so the side that turned on first carried an excess that the later side did
not, and the two lines of the charge curve beyond the overlap missed each other at zero phase
error. A step between them is a sign term of the charge, which the quantizer does not cancel.

Fix: the PFD's ramp source is narrowed from w=2.5 to w=0.8 (blocks/pfd.spice), which lengthens
the overlap to 269.6, 261.1 and 334.2 ps at tt, ss and ff and to 216 to 552 ps over the crossings
(pfd_pulse on commit 535e007). The fit now prints `pump_line_gap_fc`, the step at zero between the
two lines fitted from 350 ps to 1.5 ns on each side. The model bench, run outside sign-off on
commit 535e007 at each corner (`python -m guarsyn.loopbench model --corner C --folder F`, model on
the charge curves of the schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| reset overlap, fitted (ps) | 268.3 | 260.8 | 332.7 |
| step between the lines at the taps lo, mid, hi (fC) | -0.10, 0.02, 0.87 | 0.44, 0.66, 0.99 | -1.05, -1.35, 0.15 |
| worst spur of the sweep (dBc) | -47.2 (0x004000, harmonic 1) | -45.2 (0x004000, harmonic 1) | -48.4 (0x004000, harmonic 1) |
| spur before, clean-clone run of d8222a2 (dBc) | -39.2 | -33.7 | -48.5 |

The row is met at all three corners, at ss by only 0.2 dB, where the step stays positive at all
three taps: the overlap at ss is the shortest of the three corners while its turn-on is the
slowest. At ff the step has turned negative, so a longer overlap there would not help. The middle
tap's charge deck at the crossings (development runs on 535e007) gave steps of 0.41 fC at ss_cold,
0.87 fC at ff_hot and -0.23 fC at ff_highrc. The longer on-time raises the pump's noise in lock by
the ratio of the on-times, about 3.6 dB at tt (see the README's results).
