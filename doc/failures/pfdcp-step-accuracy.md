# pfdcp bench: charge near zero phase error set by the time step

The zero-charge phase comes from cycles whose net charge is a few tenths of a fC, the difference of
two pulses of about 27 fC. The pump charge deck (`benches/pump_charge.spice`) was run at tt, during
the bench's development, for cycles at 0 and plus and minus 8 ps with several solver settings,
against 2.5 ps steps as the reference. The first two rows ran eight cycles and the others six.

| maximum step, options | charge error near zero (fC) | CPU of the run (s) |
|---|---|---|
| 10 ps, default reltol | up to 0.07, and 0.1 fC between 5 ps and 10 ps steps | 20 |
| 50 ps, default reltol | up to 0.8 | 8 |
| 50 ps, reltol=1e-4 | 0.012 to 0.046 | 10 |
| 200 ps, reltol=1e-4 | 0.035 to 0.050, the same sign in every cycle | 8.5 |
| 200 ps, reltol=1e-4 trtol=1 | 0.021 to 0.027 | 12 |

0.1 fC is about 1 ps of phase. The bench runs at reltol=1e-4 with 200 ps steps, which leaves an
offset of about 0.04 fC (about -0.4 ps on the zero-charge phase) that is nearly the same at every
code. trtol=1 was better per cycle but made the arbiter trials half as dear again.
