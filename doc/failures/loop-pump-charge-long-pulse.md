# Pump charge of the model 3.4 % above the ten-cycle run's on 2.1 ns pulses

The loop bench's pump comparison judges the model's net charge per cycle against the ten-cycle
run's on the windows with at least 1 ns of phase error (row L5 of the design review, 2 %). In the
ten-cycle run and block fits at tt in `build/l5-pump/tt` (schematic) it gives 3.40 %:

| window | phase error (ps) | run (fC) | model (fC) | difference (fC) |
|---|---|---|---|---|
| 3 | -2081.3 | -196.35 | -200.24 | 3.89 |
| 5 | +2101.0 | 194.38 | 200.99 | -6.62 |
| 9 | +1270.9 | 122.83 | 123.40 | -0.57 |

The waves of the clean-clone run of be564a0 at tt give 3.59 % with the same fits. The pulse
widths in the ten-cycle run follow the measured phase errors within 6 ps, so the PFD sees the
errors that the comparison uses.

## Cause

The pump's charge in a cycle depends on the cycles before it, and the model's table does not. The
fit's charge runs put every error right after its opposite, while in the ten-cycle run the
+2.1 ns window comes two cycles after the -2.1 ns one, with a quiet cycle between.
`scripts/pump_charge_order.py` runs the charge deck at the middle tap at tt twice
(`build/l5-pump/order/tt`, schematic, 154 s of CPU):

- In the ten-cycle run's order of errors the deck gives -196.84, 194.36 and 122.09 fC on the
  three judged windows and matches the whole deck within 0.81 fC on all nine windows, the quiet
  ones included. The pump in the loop thus behaves as in its block bench.
- Alternating out to ±2.1 ns, as the fit runs it, the deck gives 199.36 and -201.80 fC at +2.1
  and -2.1 ns. The model's extension beyond the table lies 0.63 and 0.44 % from these.

So the order moves the +2.1 ns charge by 4.7 to 5.0 fC (2.5 %) and the -2.1 ns charge by 5.0 to
6.8 fC, in both repeats of the sequence, while the model extends the table correctly. A table over the present phase error cannot
carry this memory.

## Fix

None made yet. The model's pump or the fit's charge runs must change, and both lie outside the
loop bench. Either the model's pump takes a term of the cycle before, fitted from runs like the
ones above, or the charge runs measure the table in an order nearer the loop's. The comparison
stays as it is and fails at tt until then.
