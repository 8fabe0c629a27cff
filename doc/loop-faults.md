# Planted faults in the ten-cycle run

The ten-cycle run of the loop bench must reject a pump that corrects in one direction only. The
first closed loop judged only down corrections, because its forced moduli gave phase errors of one
sign, and the Review of the first closed loop (L1) found that it still printed locked = 1 with the
pump's upb input tied to vdd. We planted two faults in the pump's connection in the analog top and
ran the new ten-cycle run on each, beside the clean design.

## Faults

Each fault is a patch for `patch -p1` in `tests/faults/`, applied to a copy of the tree (the tree
without `build/`, copied with rsync), never to the design.

| patch | change at the pump in `blocks/guarsyn.spice` | effect |
|---|---|---|
| `pump_up_swapped.patch` | up and upb swapped | the up current flows whenever up is low |
| `pump_up_dead.patch` | upb tied to vdd | the up switch never turns on |

## Runs

All three runs are the ten-cycle run alone (oscillator bench, block operating points, pre-rolls and
ten cycles), at tt from the schematic, with the driver that builds the corner as `make loop` does
and calls `ten_cycles`: the clean run in `build/tencycle/mine/tt`, the faults in copies of the tree
with the patch applied (`build/me/fault_swapped`, `build/me/fault_dead`). The settling run was not
run on the copies. Since locked is the ten-cycle verdict and the settling verdict together, a
ten-cycle verdict of 0 gives locked = 0.

| figure | clean | up and upb swapped | upb tied to vdd |
|---|---|---|---|
| count_errors (of count_cycles = 10) | 0 | 0 | 0 |
| up_judged | 2 | 2 | 4 |
| up_wrong | 0 | 0 | 4 |
| down_judged | 2 | 6 | 2 |
| down_wrong | 0 | 6 | 0 |
| start_error_ppm | -2.5 | -2.5 | -2.5 |
| tencycle_pump_up_ua | 94.0 | -142.8 | 0.0001 |
| tencycle_pump_down_ua | 96.9 | 100.8 | 97.2 |
| vctrl_end_v (from 0.838 V) | 0.837 | 1.731 | 0.769 |
| end_error_ppm | 144 | 8961 | -1085 |
| power_mw | 14.02 | 14.12 | 14.01 |
| tencycle_ok | 1 | 0 | 0 |

Both faults fail on the sign of the charge. With up and upb swapped the pump charges the filter in
every cycle, so all six judged down corrections are wrong and vctrl runs to 1.73 V. With the up
path dead every judged up correction is wrong. The negative up current of the swapped pump is the
slope of its up charge against the up pulse width, which falls as the pulse widens because the
current then stops.

An earlier version of the run, with the pump enabled 2 ns before the first aligned edge and the
list of eight words alone, gave the same verdicts on both faults but also failed the clean design on
one up correction at +36.8 ps (`doc/failures/loop-tencycle-zero-charge-phase.md`).

## Notes on the run

- The reference is aligned at the PFD input. The bench's two reference inverters delay it by
  about 75 ps at tt, which the run measures at the corner and takes off the source edge.
- The charge of a cycle is the pump's output current integrated over plus and minus half a
  reference period around the reference edge, from the channel currents of its output gates.
- The moduli are forced through 24, 24, 19, 29, 29, 19, 24, 23 and 28, for errors of 0, 0, 0, -5,
  0, +5, 0, 0, -1 and +3 periods at the ten reference edges.
- The pump is enabled 1 ns after the first aligned edge, because the PFD's down flop is still set
  from the pre-roll, which holds the reference low.
- `tencycle_pump_up_ua` and `tencycle_pump_down_ua` are the slopes of the up and down switch charge
  against the pulse width (upb low and dn high, at vdd/2) over cycles 2 to 10. The charge of the
  switch edges then drops out.

## Oscillator gain against the table

The settling run's phase-domain oscillator and the model both interpolate the oscillator bench's
table, so neither can show a table that is wrong about the lock point. The ten-cycle run measures
the whole deck's gain there instead. After the first pre-roll has chosen the band and the corrected
preset, two short pre-rolls run side by side in that band, at the corrected preset minus and plus
20 mV. The gain of the whole deck is the difference of their oscillator frequencies over the
difference of the control voltages they end at, and the table's slope is taken over the same two
voltages. The row `kvco_gap` holds the two within 10 % at every corner. The same pair gives the
deck's offset from the table at the preset, interpolated between the two runs, from which the
preset of the ten cycles is set.

We planted `kvco_table_steep.patch`, which scales the table of the ten-cycle band by 1.15 about its
value at the corrected preset, in `tencycle.py`, so the band and the corrected preset of the run
stay those of the clean design.

## Frequency counter in the ten cycles

The counter runs in the whole deck during the ten cycles. Its clear is held high through the
pre-roll and released 2.5 ns after the first aligned reference edge, and its en is high for 8
reference periods from 0.75 period after that edge, both through bench inverters. The count is read
as logic levels at the end of the run (a bit between 10 % and 90 % of vdd fails it), and compared
with the rising edges of half between the en pin's edges. en is not timed to half, so the row
`fcount` allows one edge more or less, and the same limit is part of the ten-cycle verdict.

We planted `fcount_bit6_dead.patch`, which ties the count6 pin of the counter to vss through 1 ohm
while the sixth stage keeps counting into the seventh. The window holds about 96 edges at tt, so
bit 6 is set in the expected count.

## Runs of the gain pair and the counter

The runs are the ten-cycle run alone (oscillator tables from the oscillator bench, block operating
points, pre-rolls and ten cycles), at tt from the schematic, with ngspice started with sign-off's
settings, called as `ten_cycles` from a short driver outside the tree. The clean run used the tree
of commit 6f25492. Each fault ran in a copy of that tree (without
`build/`) with its patch applied, from the same oscillator tables. The settling run was not run.
The first pre-roll put the run in band 13 at 1.0201 V, measured -4083 ppm, and moved it to band
12 at a corrected preset of 0.8694 V, so the gain pair ran at 0.8494 and 0.8894 V.

| figure | clean |
|---|---|
| gain pair, end vctrl (V) | 0.8556, 0.8959 |
| gain pair, frequency (GHz) | 2.39930, 2.40074 |
| kvco_deck_mhz_per_v | 35.73 |
| kvco_table_mhz_per_v | 36.70 |
| kvco_gap_pct | 2.65 |
| band_offset_ppm | -4052 |
| preset_v | 0.8691 |
| start_error_ppm | 1.6 |
| count_errors (of count_cycles = 10) | 0 |
| up_judged, up_wrong | 2, 0 |
| down_judged, down_wrong | 2, 0 |
| fcount_count | 93 |
| fcount_expected | 93 |
| fcount_error_counts | 0 |
| power_mw | 14.07 |
| tencycle_ok | 1 |
| CPU of the pre-rolls (s) | 208, 208 and 203 |
| CPU of the ten cycles (s) | 1249 |

The count is 93 rather than 96, because the half-rate clock comes from the first 2/3 cell, which
gives floor(N/2) pulses a division cycle, and the forced moduli hold odd words inside the window.
The ten cycles took about 1250 s of CPU against about 800 s before. The machine was loaded by
other runs, and whether the counter's switching adds time steps was not separated.

With `kvco_table_steep.patch` the run took the same band and corrected preset, and its pre-rolls
printed the same frequencies and control voltages as the clean run. The table's slope over the pair
read 42.21 MHz/V against the deck's 35.73 MHz/V, so `kvco_gap_pct` was 15.35 and the row `kvco_gap`
fails. The ten cycles themselves passed (preset 0.8691 V after rounding, start error 1.6 ppm,
tencycle_ok = 1), as they should, because the table is only wrong away from the preset. CPU: 226,
209 and 277 s for the pre-rolls and 1209 s for the ten cycles.

With `fcount_bit6_dead.patch` every figure of the clean run came out again except the count. The
counter read 29 against 93 edges of half (93 less 64), so `fcount_error_counts` was -64, the row
`fcount` fails, and the ten-cycle verdict was 0 (tencycle_ok = 0), which gives locked = 0. Every
bit read as a logic level. CPU: 204, 296 and 287 s for the pre-rolls and 1236 s for the ten cycles.
