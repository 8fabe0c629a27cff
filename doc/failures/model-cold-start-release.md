# Model: cold start with the real logic falls out of range at the preset release

A cold start of the model around rtl/guarsyn_logic.sv on the typical test case
(`tests/cases/model_typical.params`, ratio 24.0) ran through band search and gain calibration to
band 14, gain 2, and released the preset at cycle 5960. Within three reference cycles vctrl fell
from 0.85 V to 0.27 V and the pump node went below 0 V, which the filter model's assertion stopped.

## Cause

The PFD was right and the pump was not. At vset_mid, band 14 runs at 2.40299 GHz, 0.12 % above the
target, so with the pump off the divider gains 12.5 ps a cycle on the reference. A tristate PFD
then pairs every divider edge with the reference edge after it and reads the divider as early,
with a lead that grows to a full period and wraps. At the release the divider edge was 1.5 ns after
one reference edge and 8.5 ns before the next, so the arbiter's "late" and the 8.5 ns down pulses
were what the transistor PFD does too.

An 8.5 ns pulse of 90 uA moves the pump node by about 0.5 V. The pump model held its end current
at any node voltage, so a few such pulses drove the node through the rail. The transistor pump
cannot do that, because its sink leaves saturation near 0 V and its source near vdd.

Two smaller faults were found on the way:

- The PFD model set `early` combinationally, so with the reference first it changed in the same
  time step as the divider edge at which the tracker samples it. The arbiter's latch in the
  transistor PFD is written at the later edge and holds until the next pair is decided.
- The PFD cleared its flops through a level that stayed high until the next event, so whether an
  edge at that next event was taken depended on the simulator's order of evaluation.

## Fix

- The pump currents fall linearly to zero beyond the fitted points, down to 0 V for the sink and up
  to vdd for the source, and the filter schedules an event where the pump node would reach a rail,
  at which the current is taken again.
- The PFD sets each flop in its clock's block and clears both at the reset event. `early` is a
  register written at the reset event.
- The harness refuses register writes before cycle reset + 3, which the logic's reset
  synchronizer would drop.

Cold starts at 23.4, 24.0, 23.99 and 24.6 now lock at cycles 8010 to 8168 and hold it
(`test_cold_start_real_logic`). After the release vctrl dips to between 0.14 V and 0.36 V before
the loop recovers.
