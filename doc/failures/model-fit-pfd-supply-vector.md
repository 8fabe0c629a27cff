# Model fit: PFD trials ran at zero shift after the first transient

The first run of the PFD deck of the benches folder at tt (development run, plain ngspice with the
sign-off .spiceinit) printed a delay of 0 and an early of 0 in every trial, so the bisection walked
up to the top of its span. ngspice printed `alter: too many args` on standard error before every
transient after the first, and the run would have gone on to its end. The fit's reader would
have refused the log, because early never flipped between the bracketing trials, but no check
named the cause.

Cause: the trial loop moved the divider's source with `alter @vdiv[pulse] = [ 0 $&vdd ... ]`. Every
transient adds the node voltage vdd to its plot, and from then on `$&vdd` expanded to the whole
waveform instead of the supply parameter, so alter refused the line and the source kept its
first delay.

Fix: the supply is copied to a vector of another name before the first transient, the source's
seven values are written into a vector and handed to alter whole, and each trial reads the
source back and stops the run when the delay is not the one asked for. Handing alter a vector
also keeps the shift to double precision. The deck of the Python code had written the delay as
six printed digits, which moved the last two bisection steps by up to 5 fs.
