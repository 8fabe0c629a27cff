# Settling run: wrong operating point with device bypass

To speed up the settling run we tried `.options bypass=1`. The run then started from a false
operating point: the bench's reference inverters sat at 1.15 V and 0.76 V with their input at 0,
and the pump's enable inverter read 0.77 V. The pump put out charge of the wrong sign for the
first 170 ns.

Cause: bypass skips device evaluations whose terminal voltages change little, and the operating
point search settled on a state that was never a solution.

Fix: bypass is off. KLU stays, and `xtrtol` is set to 7 so that the XSPICE parts do not force
trtol to 1. Together these halve the CPU time of a microsecond of settling.
