# PFD up-minus-down width bent at large offsets

After the reset overlap was brought down to about 120 ps, pfd_pulse at tt gave 118 ps of net width at +100 ps and -120 ps at -100 ps, an error of nearly 20 ps.
The reset edge travelled through the flop and output stages whose set edge on the later side was only 50 to 80 ps old. Those nodes had not settled, so the later output started its fall from a lower level and fell early.
The outputs are now cleared at their last gates by their own reset driver (killb), the output stages were sized up, and the set edge is lagged by two fast inverters. Measured against the offset plus the zero-offset value, the error is now about 3 ps at tt and 6 to 8 ps at ss for offsets of 100 ps and more, and under 2 ps at offsets of 10 ps.
