# Gain calibration: the code sat at an end of its range at the crossings

The model bench at ss_cold and ff_highrc (outside CI, tree of cf09194, recorded in the crossings
document) kept every bandwidth case inside 0.846 to 1.117 MHz, but the calibration picked gain code 0
or 7 in 11 of the 16 cases. A code at an end of the range leaves nothing for a slope that the
calibration misjudges, and the specification's review (M6) asks for at least one code to spare at
each end in every case, with steps of about 10 %.

## What was tried: a slope estimator closer to the lock point

The calibration measures three frequency counts, at vset_lo, vset_mid and vset_hi, and takes the
slope of the half in which the loop will lock. Five estimators built from the same three counts were
compared with the model's own segment slope at the lock point (a Python computation on the fitted
parameter files, not a simulation). The comparison covered all 32 bands, both ratio ends of each
band and nine lock points, on the files of the clean-clone run of d8222a2 at tt, ss and ff and of the
crossing runs at ss_cold and ff_highrc:

| estimator | rms error | worst errors |
|---|---|---|
| slope of the locking half (what the logic does) | 6.4 % | +27.3 %, -13.6 % |
| parabola through the three counts, slope at the lock point | 8.8 % | +60.1 %, -32.8 % |
| parabola, lock point clamped to plus or minus one tap span | 7.7 % | |
| parabola, lock point clamped to plus or minus half a tap span | 6.4 % | |
| mean of the two halves | 7.1 % | |

Cause: the band slopes rise and fall more than once over the usable vctrl (band 31 at ss_cold:
24, 22, 32 and 24 MHz/V over its four segments), and the lock points at 0.45 and 1.25 V lie
outside the outer taps (vset_lo, vset_mid and vset_hi are 0.52, 0.81 and 1.09 V at ss_cold). Three
counts cannot place the bend, so no estimator from them beats the locking half. A calibration on
the local slope needs a measurement at the lock point, for example the frequency moved by a known
pump charge with the loop held, which would calibrate the pump current and Kvco together. That is
not built; the logic keeps the locking half.

## Fix: a gain code with more reach

Over the corners and crossings the locking-half calibration asks for pump currents of 68 to 165 uA
(6.8 to 16.5 steps of 10 uA), and the pump's own current at the nominal code spreads from 77.6 uA
(ss) to 117.7 uA (ff), which the calibration cannot see. Three bits at 10 uA steps span 70 uA, so
one end is always short. The pump now has a fourth gain bit: both sides give (4 + code) x 10 uA,
40 to 190 uA over codes 0 to 15, with code 6 as the nominal 100 uA (the same 40 up cells and 20
down cells as code 2 before). The steps are 25 % of the current at the bottom code, 10 % near the
nominal code and 5.6 % at the top. The up base is 16 cells and the new bit 32 cells behind the same
cascode; the down base is 8 cells and the new bit 16 cells with its own switched cascode. The
calibration's product is (4 + code) x slope, the register and the logic reset to code 6, the model
holds 16 tables and the fit sweeps all 16 codes.

The figures of the new pump and of the model bench at the crossings are in the crossings document
and the README, each with its run.
