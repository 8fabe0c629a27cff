# Ten-cycle run: misaligned reference and a charge read from the capacitors

The first ten-cycle runs with the moduli forced through 24, 24, 19, 29, 29, 19, 24, 23 at tt read
phase errors of -75, -69 and -60 ps in the first three cycles, where the moduli give none, and
judged them as down corrections. Later, with the alignment fixed, two judged up corrections at
+35.0 and +61.8 ps showed charges of -6.4 and -5.9 fC and were counted as wrong.

Cause of the offset: the run aligned the reference source with a divider edge, but the source
reaches the PFD through the bench's two inverters, 74.8 ps later at tt.

Likely cause of the wrong signs: the charge of a cycle was taken as the change of C1, C2 and C3
times their nominal values. On the 2 ns corrections this read 0.84 to 0.91 of the charge that the
pump's switches carried, and in the cycles after them charge flows from C2 into C1 through R1. With
the capacitances off their nominal values (varactor, wiring, pump output) that flow reads as a few
fC in a cycle, as much as a 40 ps correction delivers.

Fix: the run measures the reference buffer's delay at the corner in a short deck and moves the
source edge back by it, so the first phase error is now 0.13 ps at tt. The charge of a cycle is the
pump's own output current, from the channel currents of its output gates (the kit's devices report
the size of the current, so each pair takes the sign of the voltage from its switch node to the
output), integrated over plus and minus half a reference period. In the next run at tt the same two
cycles (+36.8 and +64.2 ps) read -0.14 and +1.29 fC; see the note on the pump's zero-charge phase.
