# Ten-cycle run started from a vset tap

One version of the ten-cycle run started, as the design's sequence does, from a band code and a
vset tap preset through the filter's preset switches, released 2.5 ns before the aligned edge,
with the band and tap picked from the oscillator bench's curves shifted by the pre-roll's offset.

Result: ss locked, but at tt the pre-roll ran at 2.195 GHz with vctrl at 0.518 V, the main run
then chose another band and ran at 2.585 GHz, and the measure of the first divider edge fell
outside its window. At ff the pre-roll read 4.13 GHz at vctrl 1.09 V, no valid oscillation.

Likely cause, not confirmed by a run: the taps are 0.3 V apart, so a band and tap chosen on
curves shifted by an offset measured at one tap can land far from the target once the run starts
at another tap of another band; the pre-roll's offset holds only near the control voltage where
it was measured.

Fix: the ten-cycle run starts again from the control voltage fitted for the target, held by .ic
on the filter nodes, and the pre-roll measures the deck's offset there. Starting from the taps
belongs to the sequencer and its model, which are not built yet.
