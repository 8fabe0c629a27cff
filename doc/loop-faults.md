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

All three runs are the ten-cycle run alone (oscillator bench, block operating points, pre-roll and
ten cycles), at tt from the schematic, in `build/tencycle/`, started side by side with the same
driver. The driver builds the corner as `make loop` does and calls `ten_cycles`. The settling run
was not run. Since locked is the ten-cycle verdict and the settling verdict together, a ten-cycle
verdict of 0 gives locked = 0.

| figure | clean | up and upb swapped | upb tied to vdd |
|---|---|---|---|
| count_errors (of count_cycles = 10) | 0 | 0 | 0 |
| up_judged | 4 | 1 | 4 |
| up_wrong | 1 | 0 | 4 |
| down_judged | 3 | 7 | 3 |
| down_wrong | 0 | 7 | 0 |
| start_error_ppm | 5.8 | 5.8 | 5.8 |
| tencycle_pump_up_ua | 93.8 | -107.3 | 0.0001 |
| tencycle_pump_down_ua | 96.9 | 99.7 | 97.3 |
| vctrl_end_v (from 0.837 V) | 0.794 | 1.719 | 0.729 |
| end_error_ppm | -858 | 8951 | -1802 |
| power_mw | 14.02 | 14.13 | 14.01 |
| tencycle_ok | 0 | 0 | 0 |

Both faults fail on the sign of the charge. With up and upb swapped the pump charges the filter in
every cycle, so all seven down corrections are wrong and vctrl runs to 1.72 V. With the up path dead
every judged up correction is wrong. The negative up current of the swapped pump is the slope of
its up charge against the up pulse width, which falls as the pulse widens because the current then
stops.

The clean run fails too, on one up correction. Its phase error is +36.8 ps, over the 30 ps limit,
and the pump delivered -0.14 fC in that cycle. The cycles after the large corrections show a net
charge of -2 to -3 fC near zero error (+5 and +14 ps) and +1.3 fC at +64 ps, so the pump's
zero-charge phase right after a 2 ns pulse lies near +37 ps at tt. The judged up corrections other
than the +5 period cycle come from the loop's own response to the enable pulse (below), not from
the forced moduli. With 24, 24, 19, 29, 29, 19, 24, 23 the moduli give phase errors of 0, 0, 0, -5,
0, +5, 0, 0, -1 and -3 periods at the ten reference edges, which is one designed up correction.

## Notes on the run

- The reference is aligned at the PFD input. The bench's two reference inverters delay it by
  74.8 ps at tt, which the run now measures at the corner and takes off the source edge.
- The charge of a cycle is the pump's output current integrated over plus and minus half a
  reference period around the reference edge, from the channel currents of its output gates.
- The pump is enabled 2 ns before the first aligned edge, while the PFD's down flop is still set
  from the pre-roll, so the first cycle carries about -210 fC with no phase error.
- `tencycle_pump_up_ua` and `tencycle_pump_down_ua` are the slopes of the up and down switch charge
  against the pulse width (upb low and dn high, at vdd/2) over cycles 2 to 10. The charge of the
  switch edges then drops out.
