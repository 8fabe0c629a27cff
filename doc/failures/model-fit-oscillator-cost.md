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

The nine loaded oscillators still shared one deck, which took 1409 s of CPU at tt and 1730 s at
ss, and whose operating point took minutes of gmin stepping. They now run as nine decks, one a
control voltage, with the same circuit, trapezoidal integration and 5 ps maximum step, side by side
with the rest of the fit. Their start is described in `model-fit-oscillator-bias-unstarted.md`. At
tt (`build/fit/m/tt`, before that start was added) the nine decks took 47 to 57 s of CPU each,
475 s in all, and gave bands 12 and 13 within 17 ppm of the single deck's tables (six digits are
printed of each ten-period span). At ff they took 68 to 86 s.

Running only one loaded band was considered and kept out. Under `signoff sim` the factor fitted on
one loaded band moves the other by 114, 116 and 96 ppm at tt, ss and ff (vco_load_transfer_ppm),
and the fitted curve lies -86, +74 and -109 ppm from the ten-cycle run's pre-roll at its band and
preset, against 500 ppm allowed. One band would still hold that limit, but it would save only the
second band's 10 to 20 ns of each deck and would drop the transfer figure, which is the fit's only
check of the factor.

Note that figures from plain ngspice (`--corner` outside sign-off) and from `signoff sim` differ.
Sign-off runs ngspice with its own .spiceinit (ngbehavior=hsa among others). The oscillator bench
for band 12 alone at tt read 2.40782 GHz at 0.75 V in plain ngspice and 2.40633 GHz with that
.spiceinit, the deck, header and cells unchanged (`build/fit/m/order`), 620 ppm apart. The
ten-cycle run's reference figures come from sign-off, so the fit is compared with them only from a
sign-off run.
