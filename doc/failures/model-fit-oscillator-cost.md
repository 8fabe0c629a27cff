# Model fit: loaded oscillator too slow for every band

The model's oscillator tables were to come from nine oscillators, one per control voltage, each
with the real divider, the output buffer and its next stages, the bias block and the filter on its
tank, stepped through all 32 bands at the ten-cycle run's 5 ps step. One such oscillator took
54 s of CPU for 40 ns at tt, and 13 s of every 18 s went to the divider. The band schedule of the
oscillator bench needs about 470 ns for 32 bands, so the nine oscillators would have taken about
an hour and a half of CPU a corner.

The operating point of the nine loaded oscillators together also fails the direct Newton
iteration, with the tank held by .ic and without it, and is found by gmin stepping. At tt that
took about 8 minutes of a 23-minute run.

Fix: the loaded oscillators run only the bands that the loop needs (the band picked for the
target on the bench's curve and the next faster one). All 32 bands come from the oscillator
bench at the same 5 ps step, and each is moved by the tank load fitted on the loaded bands, one
factor a control voltage, as an added capacitance: f = f_bench / sqrt(1 + kappa f_bench^2). At tt
the load was -4280 to -4761 ppm, and the factor of band 12 gave band 13 within 131 ppm. The fit
prints that figure as vco_load_transfer_ppm. How well the factor holds for bands far from the
loaded ones has not been measured.
