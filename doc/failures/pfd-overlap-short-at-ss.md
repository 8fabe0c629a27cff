# PFD overlap too short at ss

A short zero-offset run at ss gave an overlap of 87 ps with two small lag inverters in the set path, and no output pulse with four.
The lag subtracts gate delay from the overlap, and gate delay grows by about 30 % at ss while the ramp delay does not, so the lag shortened the ss overlap most.
We made the lag inverters faster and rebalanced the ramp current with the bias resistor and the mirror width. pfd_pulse now gives 121 ps at tt, 137 ps at ss and 132 ps at ff.
