# Tracker sampled early in a race with the next decision

The tracker took the arbiter's output straight into div_clk flops. It relied on the flop at divider
edge k+3 catching the decision of the pair at edge k+2, before the arbiter rewrote early for the pair
at edge k+3. The PFD model wrote early 120 ps after the later edge and gave the logic's div_clk no
insertion delay, so no model run could show the race.

## Failing run

We measured the decision delay on the schematic with the PFD fit deck, loaded by the pump (the four
decision runs of `benches/pfd_loaded.spice`: leads of 3 and 300 ps, early rising and falling). It is
the time from the later edge to early crossing mid-rail.

| corner | 3 ps lead (ns) | 300 ps lead (ns) | run |
|---|---|---|---|
| tt | 0.727 to 0.771 | 0.473 to 0.516 | PFD fit deck at tt, schematic |
| ss | 0.964 to 1.024 | 0.612 to 0.671 | `scripts/early_delays.py`, schematic |
| ff | 0.559 to 0.593 | 0.372 to 0.406 | same |

The model now writes early that long after the later edge (`pfd_arbiter_delay_s`, 0.77 ns in the
typical case) and delays the logic's div_clk by the scenario's `clock_delay`. On a copy with the old
capture, the logic bench's trim cases (model, typical case, beta 1.10, nulling code 7) gave:

| case | clock delay 0 ns | clock delay 1 ns |
|---|---|---|
| preset_error_beta_1_10 | trim 7, passes | trim 31, fails |
| blind_word_24_0 | trim 7, passes | trim 31, fails |
| blind_word_24_5 | trim 7, passes | trim 31, fails |

A sweep of the preset-error case on the same copy passed at 0.5, 0.7 and 0.75 ns and ended at
trim 31 at 0.8 and 0.9 ns, so the race bites as soon as the tree is slower than the arbiter.

## Cause

Once the logic's edge comes after the decision delay, the flop at edge k+3 reads the decision of its
own pair, one cycle later than the tracker's pipeline expects. On ref-first cycles (about half) it
always reads early, and on the others it reads the new decision whenever the reference trails by
less than the margin. The samples lean to early, the estimate sits below the breakpoint, and every
vote asks for more up current until the trim reaches its top code.

## Fix

- early is held at the reference's falling edge, half a period from either decision, and crosses to
  div_clk through two flops (`rtl/guarsyn_logic.sv`, ARBITER CROSSING). In lock every divider edge
  lies near a reference rising edge, so the held bit is steady for about 5 ns either side of the
  first flop's edge, and the latency is exactly two divider edges.
- The tracker's error pipeline has four stages instead of two, so that t meets the decision of its
  own pair at edge k+5.
- The arbiter's delays at ss and ff are written to `flow/early_delays.tcl` for the flow's input
  delays of early.

With the new capture every logic bench case passes at 0 and 1 ns (15 of 15, model). A sweep of the
preset-error case from 0.5 to 2.4 ns of clock delay ended at trim 7 or 8 against a nulling code of
7 (model).
