# Model fit: pump pulse runs at a 20 ps step miss the 5 ps currents

The pump pulse runs of the model fit (`fit_pump_pulse_lo`, `_mid` and `_hi`) were to move from a
5 ps to a 20 ps maximum step, which cuts their CPU time by about two thirds. At the middle tap at
tt the 20 ps step gave the 5 ps figures within 0.05 %, but the other taps and corners did not hold
the 0.2 % that we required of the change. The down current was off by 0.30 % at the low tap at tt,
0.65 % at the low tap at ff and 0.27 % at the high tap at ff. The up current and the mean filter
voltage stayed within 0.17 % everywhere.

The runs were plain ngspice with the sign-off .spiceinit, one corner folder a run, with the deck
that the fit wrote from Python (5 ps) against the deck of the benches folder (20 and 10 ps).

| corner, tap | down at 5 ps (uA) | 20 ps | 10 ps |
|-------------|-------------------|-------|-------|
| tt, lo      | 94.054            | 93.773 (-0.30 %) | 94.046 (-0.01 %) |
| ff, lo      | 118.192           | 118.955 (+0.65 %) | 118.272 (+0.07 %) |
| ff, hi      | 124.492           | 124.822 (+0.27 %) | 124.464 (-0.02 %) |

Cause: the current is the slope of switch charge against pulse width over nine windows, and the
down pulses at the low tap are the ones whose charge moves most with the step. We did not look
further into which edge carries the error.

Fix: the deck's maximum step is a parameter (`t_max`), and the fit sets it to 10 ps. At every tap
of tt, ss and ff the 10 ps runs give both currents within 0.07 % and the mean filter voltage
within 0.01 % of the 5 ps runs, in 74 to 98 s of CPU against 116 to 159 s. Both sets ran on a
shared machine at a load of 8 to 17, so the CPU times are only good to about a third.
