# Model: divider end solve ran to its iteration limit

The model with the real logic ran at about 142,000 reference cycles a second in lock, and the
divider's plan was the largest single cost in a profile.

## Cause

The Newton solve for the end of a division count stopped when one step moved the time by less
than 1e-19 s. Times are absolute, and beyond about 0.5 ms the last place of a double is larger
than that, so the step could only meet the tolerance by being exactly zero. Near the root the
step flips between neighbouring doubles, and many solves ran all 100 iterations.

## Fix

The solve stops when the count is within 1e-9 cycles of the modulus (under 1 as at 2.4 GHz) or
when a step no longer moves the time. A first attempt returned the bisection midpoint in that
case and put divider edges nanoseconds off, which sent the trim to code 31 in a cold start. The
solve now returns the time at which the count was judged. Edge times agree with the old solve
within 5e-19 s over a 20,000-cycle cold start.
