# Settling run: quantizer stepped twice on some divider edges

The first settling runs of the loop bench at tt never locked. vctrl swung between 0.1 and 1.7 V
and the phase error grew past 4 ns, while the same deck with a fixed modulus settled in 2 us.
With vctrl held still, the phase-domain divider's cycle counts did not follow the quantizer's
words: some words were skipped.

Cause: the adc_bridge that feeds div_clk to the logic had a band between in_low and in_high.
A time point inside that band gave an unknown state, and the logic saw 0 to x to 1 as two rising
edges, so the quantizer stepped twice.

Fix: every bridge into the logic has one threshold at vdd/2. With vctrl held still the model now
counts the quantizer's words exactly, one cycle behind, and the phase error stays bounded.
