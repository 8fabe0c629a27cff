# Settling run's phase step 190.7 ps, not 200 ps

The settling run steps the reference phase by 200 ps (agreement.STEP) after 500 reference edges,
and the model of the settling run applies the same step, so step_error_pct compares the two on
a 200 ps step. The settling deck at tt from a development run of the loop bench (the same deck
as in sign-off) had these two sources:

    Vref ref_early 0 PULSE(0 1.8 6.0093e-09 40p 40p 4.9600e-09 1.0000e-08 500)
    Vref_step ref_src ref_early PULSE(0 1.8 5.0062e-06 40p 40p 4.9600e-09 1.0000e-08)

The step's edge comes 5.0062 us - (6.0093 ns + 500 x 10 ns) = 190.7 ps after the edge that
it replaces, so the transistor run took a step 4.7 % short of the model's.

Cause: the Python string that wrote the deck printed the step's delay with `.4e`, five
significant digits of a time near 5 us, which rounds it to 100 ps. The error depends on the
first edge's time, so it differed between corners and runs, anywhere within 50 ps either way.
step_error_pct is the largest difference of the two responses as a share of 200 ps, so up to
a quarter of it could come from this rounding (4.7 % of the 9.9 to 13.5 % of the clean-clone
run of 25790f8 at tt).

Fix: the settling deck is now benches/loop_settling.spice, and ngspice computes the step's
delay itself from first_ref, step_pulses and step (`{first_ref+step_pulses/reference+step}`),
so the step is 200 ps to ngspice's own precision. step_error_pct moves with this fix; its
values before and after stand in README.md with their runs.
