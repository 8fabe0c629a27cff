# Pump charge of the model 3.4 % above the ten-cycle run's on 2.1 ns pulses

The loop bench's pump comparison judges the model's net charge per cycle against the ten-cycle
run's on the windows with at least 1 ns of phase error (row L5 of the design review, 2 %). In the
ten-cycle run and block fits at tt in `build/l5-pump/tt` (schematic) it gives 3.40 %:

| window | phase error (ps) | run (fC) | model (fC) | difference (fC) |
|---|---|---|---|---|
| 3 | -2081.3 | -196.35 | -200.24 | 3.89 |
| 5 | +2101.0 | 194.38 | 200.99 | -6.62 |
| 9 | +1270.9 | 122.83 | 123.40 | -0.57 |

The waves of the clean-clone run of be564a0 at tt give 3.59 % with the same fits.

What the runs show:

- The pulse widths in the ten-cycle run follow the measured phase errors within 6 ps, so the PFD
  sees the errors that the comparison uses.
- Between the +1.27 and +2.1 ns windows the run's net charge grows by 86.2 uA times the extra
  width. The charge runs' up side grows by 92 to 93 uA from 600 ps to 1.5 ns at the middle tap,
  and the model extends it beyond 1.5 ns at the line's 93.5 uA.
- The charge runs stop at 1.5 ns, so the ±2.1 ns windows are the model's extension and not the
  table. Their change of cp_out over the window (73 and -78 mV at ±1.5 ns in the charge runs,
  -80 and +97 mV at ±2.1 ns in the ten-cycle run) scales with the charge in both decks.
- The windows near zero error depart from the table by 2.4 and -4.3 fC right after the ±2.1 ns
  windows, against 0.5 to 0.6 fC after quiet cycles.

Cause not established. Two readings fit the figures and neither has been run: the pump's memory
of the large pulse before (the dummy node follows the pump node slowly, so a source node can start
the next pulse from another voltage) and a bend of the up side beyond 1.5 ns that the table does
not reach. A charge run with the ten-cycle run's errors in its order, and one with errors out to
2.1 ns, would tell the two apart.
