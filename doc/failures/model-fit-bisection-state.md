# Model fit: bisection stuck at its first bound

The first arbiter run of the model fit tried the same divider shift (-20 ps) in every trial, and
the divider's top-frequency run was written the same way. Both kept the bisection's bounds and
trial count in vectors inside a while loop that ran one transient a trial.

Cause: ngspice keeps a vector made by let in the plot that is current at the time, and every
transient makes a new plot. After the first transient the bounds were read from a different plot
than the one they had been written to.

Fix: the trials are written out one after another by the fit's Python, and the bounds and the
value under test are kept in shell variables (set), which do not belong to a plot. The vectors
that a trial measures are read only in that trial's own plot. At tt the arbiter trials then closed
in from 20 ps to 0.3 ps in seven halvings.
