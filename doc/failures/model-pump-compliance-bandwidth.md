# Model bandwidth 6 to 12 % under the linear loop at the ends of the usable vctrl

The model bench's eight bandwidth cases lock at 0.45 or 1.25 V, the ends of the fitted points.
Beside each case the bench now prints the exact sampled linear loop of the same parameter file at
the model's own lock point (gain code, trim, locked vctrl, the band's segment slope there, the up
and down currents weighted by the share of cycles that the reference leads, N, the filter and the
divider delay). On the fitted files of the clean-clone sign-off run of be564a0, the model's
bandwidth lies 5.5 to 11.0 % under the linear loop at tt, 7.4 to 12.2 % at ss and 5.8 to 11.2 % at
ff, and its peaking 0.04 to 0.15 dB under (`python -m guarsyn.modelbench bandwidth --parameters
FILE` on each corner's file, model, with every modulated run held at the cold start's gain code).

## Cause

The model's pump (`model/chargepump.sv`) takes its currents from the fitted tables between 0.45 and
1.25 V. Beyond them each source falls linearly to zero at the rail it drives towards, 2.2 % every 10
mV below 0.45 V and 1.8 % every 10 mV above 1.25 V at 1.8 V. The pump node does not sit at vctrl. It
carries the proportional path's drop across R1 and the step of each pulse on C2. With the
quantizer's phase errors of 0.38 ns rms, the step alone is about 30 mV rms at 136 uA into 1.69 pF
(hand estimate). With a lock point at an end of the fitted points, the pump node often lies beyond
it, and the side that drives it there (down at 0.45 V, up at 1.25 V) loses part of its
current.

The transistor pump does not. A development copy of `benches/cp_dc.spice` that prints its DC sweeps
at more voltages (gain codes 0 and 6, not kept) gives, at tt, the down current less than 0.1 % below
its 0.45 V value at 0.40 V and 0.4 % below at 0.35 V, and the up current 0.4 % below its 1.25 V
value at 1.33 V. At ss the figures are 0.5 % at 0.40 V (code 6) and 1.2 % at 1.33 V. The model's
rule gives 11 % and 15 % there.

## Runs

Every run below is the model with the stand-in logic and fixed codes (the codes that the model's
calibration chose in the bench), against the linear loop of the same file and lock point, on the
bench's frequency grid (development runs, not kept, except the cases in `tests/test_modelbench.py`).

1. Integer word, no mismatch, pump as in the model: 4.0 to 10.1 % under the linear loop over the
   24 cases of the three corners.
2. The same with the pump held at its end current for 0.15 V beyond the end point nearest the lock
   point (the parameter file's points moved by a scenario override, the far end point dropped, the
   oscillator's end segment extended so that its curve near the lock point is unchanged): within
   0.1 % and 0.01 dB at every case.
3. Held pump, fitted mismatch, integer word: within 0.3 %. Held pump, no mismatch, fractional word:
   within 0.1 %. Held pump with both: within 0.7 % and 0.03 dB.
4. Integer word, no mismatch, pump as in the model, lock point swept in from the ends at tt
   (N 23.4, band 31, code 6): -8.8 % at 0.45 V, -7.5 % at 0.455 V, -6.2 % at 0.46 V,
   -3.8 % at 0.47 V, 0.0 % at 0.50 V and -4.8 % at 1.24 V.

In the linear loop itself (band 31 at 0.45 V, code 6, each corner's file), the divider delay moves
the bandwidth by 0.2 to 0.3 %. Without it the sampled loop agrees with the continuous-time loop to
0.1 %, while a continuous-time loop with half a reference period of delay reads 1.6 to 2.5 % higher.

The model with the pump held (run 3) against the model as it is, the linear loop beside it:

| corner | bandwidth, model as it is (MHz) | bandwidth, pump held (MHz) | linear loop (MHz) |
|---|---|---|---|
| tt | 0.798 to 0.978 | 0.841 to 1.091 | 0.844 to 1.097 |
| ss | 0.710 to 0.924 | 0.804 to 1.031 | 0.809 to 1.041 |
| ff | 0.882 to 0.990 | 0.952 to 1.068 | 0.961 to 1.070 |

Peaking with the pump held is at most 1.55 dB (ff, N 24.6, band 31, 1.25 V).

A copy of the model whose pump holds its end current out to 0.3 V from either rail and only then
falls to zero at the rail (development run, not kept) gives, through the model bench with the real
logic and the codes it calibrates itself:

| corner | bandwidth (MHz) | gap to the linear loop (%) | peaking gap (dB) |
|---|---|---|---|
| tt | 0.843 to 1.093 | -0.1 to -0.4 | -0.01 to 0.01 |
| ss | 0.806 to 1.033 | -0.2 to -0.8 | -0.03 to 0.00 |
| ff | 0.952 to 1.068 | -0.0 to -0.9 | -0.03 to 0.01 |

With the same copy the expected failure in `tests/test_modelbench.py` passes, which its strict
marker reports as a failure.

## Fix

Open, in the model's pump. Beyond the fitted points it should hold its end current to where the
transistor pump's DC sweep leaves saturation (about 0.35 and 1.35 V at tt) and only then fall
towards the rail, or take its compliance from that sweep at the corner. The slowest case at ss would
then read 0.806 MHz against 0.710 MHz now. Until then the model's bandwidth at the ends of the
usable vctrl is pessimistic by the gap that the bench prints. `tests/test_modelbench.py` holds the
comparison at both ends of the tt fit with the pump held, a run with the pump 10 % low that the
comparison catches, and the fitted case with the model's own pump as an expected failure that will
report once the pump is mended.