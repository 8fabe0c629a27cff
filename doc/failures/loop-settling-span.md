# Settling run kept at 17.4 us

The settling run is the longest single ngspice run of the sign-off: about 85 s of CPU for each
simulated microsecond at tt on a quiet core, 17.4 us in all. It runs until the lock detector
fires, which cannot come before 16 clean windows of 64 reference cycles (10.24 us), and then
6.5 us more, so that three 2 us windows after lock judge the phase's spread (at most 10 ps) and
the last one the frequency (within 10 ppm).

Tried: end the run sooner after lock, with the same three 2 us windows ending at the run's end.
The recorded waves of a development run at tt (the settling deck of the clean-clone runs, with the
oscillator bench's curves of that run's loop bench; lock 10.88 us after the start) were cut at
several ends and judged as the bench judges them:

| end of run (us) | window means, newest first (ps) | phase spread (ps) |
|---|---|---|
| 12.88 (lock + 2.0) | -40.1, -35.1, -31.5 | 8.57 |
| 13.38 (lock + 2.5) | -39.1, -34.0, -31.6 | 7.54 |
| 13.88 (lock + 3.0) | -38.2, -37.2, -33.5 | 4.68 |
| 14.38 (lock + 3.5) | -38.8, -38.7, -34.3 | 4.49 |
| 14.88 (lock + 4.0) | -34.0, -40.1, -35.1 | 6.06 |
| 15.38 (lock + 4.5) | -39.0, -39.1, -34.0 | 5.17 |
| 15.88 (lock + 5.0) | -37.4, -38.2, -37.2 | 1.02 |
| 17.38 (lock + 6.5, as run) | -38.2, -39.0, -39.1 | 0.98 |

The oldest window's mean moves from -31.5 to -37 ps as the end moves from 12.88 to 15.88 us: the
loop's slow tail after the acquisition and after the 200 ps reference step at 5 us. A window that
reaches back before about 10 us reads that tail, so every end before lock + 5 us gave a spread of
4.5 to 8.6 ps against 1 ps, close to the 10 ps limit. An end at lock + 5 us read 1.0 ps here, but
its oldest window then starts at 9.9 us, at the tail's edge, at a corner whose tail was not
measured this way, to save 1.5 of 17.4 us. The end was not moved.

Also measured on the same deck over short spans (development runs): a run with the logic's
d_cosim replaced by fixed levels took 12 % less CPU, and ngspice's gear integration, a looser
abstol (1e-10) and a looser vntol (1e-5) took the same or more. The run's time goes to the
transistors' model evaluation (about 1.1 ms for each Newton iteration, 2,168 equations, about 130
time points a reference cycle at 4.7 iterations each).

## An earlier phase step, measured and not taken

We also ran the settling deck at tt with the reference step 2.5 us after the release instead of
5 us (development runs on the tree of 57d3c44, the deck's own typed-in curve of band 13, sign-off's
ngspice settings, 935 and 957 s of CPU with other runs beside them). Both locked at
10.88 us. The step response, read as the bench reads it, differs between the two runs by 66 % of
the step: 4 us after the earlier step the output phase has moved 61 ps against 183 ps, because
the acquisition's own tail still moves the phase by about 120 ps over those 4 us. The model
comparison would then judge the acquisition as much as the step, so the step stays at 5 us.

In both runs the three window means wander by about 3 ps at the same times after the release,
with the quantizer's own sequence. The spread read at lock + 2.0 to 6.5 us lay between 1.7 and
5.9 ps with the earlier step and between 2.3 and 6.9 ps with the step at 5 us, with no steady
fall as the end moves later. The run's end was not moved.
