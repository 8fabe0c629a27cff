# PFD and pump: zero-charge phase of +18 to +35 ps

In the sign-off run of the loop bench at ss, the ten-cycle run judged a cycle at +30.3 ps as an up
correction, and the pump delivered -2.04 fC in it, so `locked` was 0. Cycles at +3.7 and +6.1 ps
carried -2.46 and -2.13 fC, and one at +34.3 ps carried +0.69 fC. At tt and ff the sign changed
between +22.5 and +23.6 ps. The pump delivered net down charge at zero phase error.

We measured it with a probe deck outside the loop: the bias block, the PFD and the pump, the two
clocks through the bench's inverter pairs, the pump's output held at the loop's control voltage,
gain code 3 and trim code 16, and the charge averaged over the third to fifth cycles. The phase at
which the net charge crosses zero was +18 ps at tt (0.88 V) and +35 ps at ss (0.66 V).

Cause: the timing of each output against its complement. The PFD's complement outputs (upb, dnb)
lagged the true outputs by one pass gate and crossed them at mid-rail. The pump steers each current
between its output switch and its dummy switch, and the charge that reaches the filter depends on
how the two gates of a pair overlap. The probe showed how strong this is:

- complement outputs without the lag: zero-charge phase +47 ps at tt,
- lag removed on the up side or the down side alone: +37 and +39 ps at tt,
- up steering switches halved (w=5): +22 ps at tt, so the switch's own channel charge is not the cause,
- the pump bench, whose four drivers switch together from ideal pulses: 0.015 fC at zero offset.

Fix: the pass gates that make the lag are narrower (set_late 0.57/1.14 um, killb_late 0.95/1.9 um
instead of 1.5/3 and 2.5/5 um), so the complements lag by about a gate and a half and cross the true
outputs near 1.45 V on set. The probe then gives a zero-charge phase of -9.2 ps at tt, +6.8 ps at ss
and -5.8 ps at ff. Two narrower settings bracket it: half width gave -1.3 ps (tt) and +14.7 ps (ss),
0.28 of the width gave -18 ps and -2.4 ps. The trim code then has room for mismatch, since its
range of about +-15 % of the up current moves the zero-charge phase by about +-17 ps.

pfd_pulse on the new PFD (`make bench DECK=benches/pfd_pulse.spice CORNER=C`): reset delay 117.9,
133.1 and 129.5 ps at tt, ss and ff (121.1, 137.1 and 131.8 before), worst net width error 2.85,
7.31 and 1.64 ps (3.77, 8.96 and 1.87 before), supply current unchanged within 2 %. The crossing
levels it prints moved from about 0.82 to 0.94 V to about 1.43 to 1.50 V on set and 0.15 to 0.18 V
on reset, as intended.

The probe deck is a development run and is not kept. The pfdcp bench, with the trim search and the
zero-charge phase at every corner and over mismatch, is still to be built.
