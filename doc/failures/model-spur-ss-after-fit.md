# Spur at ss 4.1 dB higher after the oscillator fit from taps

The model bench's worst fractional spur at ss was -58.9 dBc in the clean-clone run of fa34ce6 and
-54.8 dBc in the clean-clone run of 83a9a16 (limit -45 dBc). No clean-clone run between them gave
a model figure at ss: the model bench of 25790f8 passed its time-out.

What the 83a9a16 run shows: the worst word is NINT 24, FRAC 0x7FFC00, with tracking on, in band 2
at pump gain code 1, its highest lobe at harmonic 14 (85.45 kHz), 6.3 dB over the local floor.
The word next to it, 0x800400, runs in the same band and code at -58.6 dBc. At tt the worst word is
0x800400 at -59.4 dBc, as before.

Between the two runs the fit changed in 99db144: every band but the two end bands is now fitted
from three control voltages and the end bands' 1/f^2 shape, the oscillator loaded by the divider
and buffer runs at three voltages with a parabola for its load factor, and the pump pulse decks
take a 10 ps step. The model's gain calibration picks its pump gain code from the fitted
oscillator slope, so a small change of band 2's slope can move the code, as it moved a bandwidth
case at tt from code 5 to 6 (model-fit-oscillator-cost.md).

Cause not confirmed: the fa34ce6 run's lines for each word (band, gain code, lobe) were not kept,
so which of the two moved, the code or the lobe at the same code, is not known. The README's table
now names the worst word at each corner, and the command logs of a sign-off run keep every word's
line. The row still has 9.8 dB of margin at ss.
