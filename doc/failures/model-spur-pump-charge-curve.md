# Spur row missed once the model's pump carries its measured charge curve

The model's pump now takes its net charge per cycle from a table over the phase error, measured on
transistors at each preset tap (`benches/pump_charge.spice`, runs `fit_pump_charge_lo`, `_mid`
and `_hi`). With that table the worst fractional spur of the sweep is -33.4, -29.8 and
-38.4 dBc at tt, ss and ff, against -45 dBc. The same parameter files with the table replaced by the sources'
current times width give -66.6 dBc at tt.

## Runs

All figures come from the model on parameter files fitted outside sign-off in `build/charge/C/`:
the pump, PFD and filter runs of the model fit at the corner, from the schematic, with the
oscillator and divider parameters of the clean-clone sign-off run of be564a0. The model's rows ran
with `python -m guarsyn.modelbench all --parameters build/charge/C/model_parameters.txt`. The
"straight" file is the tt file with `pump_charge_c` set to the nominal codes' current times width
with the fitted reset overlap, so that the model adds no bend.

| figure | tt, straight | tt | ss | ff |
|---|---|---|---|---|
| spur at 0x000400 (dBc, harmonic 1) | -66.6 | -34.0 | -30.6 | -38.8 |
| spur at 0x004000 (dBc, harmonic 1) | -70.9 | -33.4 | -29.8 | -38.4 |
| spur at 0x7FFC00 (dBc, harmonic 2, 12.2 kHz) | -67.4 (harmonic 14) | -48.1 | -40.9 | -50.0 |
| worst of the sweep (dBc) | -66.6 | -33.4 | -29.8 | -38.4 |
| bandwidth, lowest and highest case (MHz) | 0.788, 0.968 | 0.816, 1.002 | 0.728, 0.986 | 0.873, 1.001 |
| peaking, highest case (dB) | 1.32 | 1.30 | 1.09 | 1.47 |
| cold start (us) | 111.8 | 171.8 | 191.0 | 160.6 |

## Cause

The curve bends inside and just beyond the reset overlap. At tt at the middle tap the up side's
incremental current is 123 uA over the first 50 ps of phase error and falls to 103 uA at 150 to
200 ps and 92 uA beyond 900 ps, while the down side holds 95 to 97 uA (schematic, run
`fit_pump_charge_mid` in `build/charge/tt`). The quantizer is immune only to a piecewise-linear
mismatch with one breakpoint, and its phase errors sit in the bent part, so the bend folds into
spurs near the fractional offset. The two lines through the curve beyond the 112 ps overlap depart
from it by at most 0.76 fC at tt (`pump_curve_residual_fc`), and most of the bend lies inside the
overlap and up to 350 ps, where no line is fitted.

The lowest bandwidth at tt rises from 0.788 to 0.816 MHz, because in lock the phase errors sit
on the steep part of the curve near zero.

The cold start is longer because the curve moves the pump's zero-charge phase: the trim
calibration at N 24.0 at tt stepped from code 16 to 9, one code each 1,000 cycles, against 16 to
18 on the straight file (model traces in `build/charge/model-tt*/cold/n24.0`).

## Fix

The model shows the bend, so the row judges the pump as built. The up side was then mended: its
units sit behind an lvt cascode, and the dummy switch opens only after the output switch has
closed (`doc/failures/chargepump-up-turn-on.md`, seven attempts). Under `signoff sim` of the model
bench at tt on commit 77ca02f the worst residual from the two lines fell from 0.76 to 0.23 fC, the
worst spur rose from -33.4 to -39.2 dBc (0x004000, harmonic 1) and the cold start fell to
96.8 us. The row still misses at tt. The rest of the bend lies in the PFD's own output widths near
zero phase error, whose up-minus-down width grows 1.10 times as fast as the phase error at tt and
1.17 times at ss up to about 200 ps, and an ideal pump on those widths alone gives -45.9 and
-38.9 dBc at tt and ss (estimate from the charge curve through the quantizer's sequence, in the
note on the up side). The spur row stays in `signoff/pending` until the PFD is mended.

## Met after the reset overlap was lengthened

The later attempts are in the failure note "Pump up side: turn-on charge that outlasted the reset
overlap". The eighth lengthened the PFD's reset overlap to 261 to 334 ps over the corners, and the
model bench on commit 535e007 (outside sign-off, model on the fitted curves) gave -47.2, -45.2 and
-48.4 dBc at tt, ss and ff, all at 0x004000, harmonic 1.
