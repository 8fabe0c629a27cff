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

## Taps and shape

The fit still cost about 800 s of CPU a corner in its oscillator runs alone (`signoff sim` of the
model bench at tt on a63fa9a: 375 s for the bench's 32 bands at nine points, 430 s for the nine
loaded decks), two thirds of the model bench. It now runs:

- the two end bands at all nine points, band 31 first and then band 0
  (`doc/failures/vco-end-bands-history.md`);
- bands 1 to 30 at the taps 0.45, 0.85 and 1.25 V, in two runs of three oscillators
  (`benches/vco_taps.spice`);
- the loaded oscillator at the same three voltages only.

A band run at the taps takes the rise of 1/f^2 from the middle point of the end bands,
interpolated between them by 1/f^2 at the middle, and fits an offset and a scale to its own three
points. Worked over the nine-point tables of that a63fa9a run, this rebuilt every band within
17 ppm and every segment's slope within 1.2 %. Each loaded band keeps its own load factor, the
parabola through its three values, and the other bands take the mean of the two. On the same
a63fa9a data the parabola left the loaded bands within 26 ppm at the six points between the taps.
The fit prints the largest residual of the shape fit at the taps as `vco_shape_residual_ppm`.

Under `signoff sim` at tt (99db144 against a63fa9a) the fitted tables moved by at most 35 ppm and
the segment slopes by at most 2.5 %. The model bench's figures were the same apart from one
bandwidth case: at N 23.4 on band 31 locked at 0.45 V, the gain calibration chose code 6 instead
of 5 and the bandwidth went from 0.948 to 0.979 MHz. The calibration takes the slope of half the
band from counts at the taps, and band 31's lower half moved by about 0.5 %, enough to cross a code
boundary. The oscillator runs of that fit took 250 s and the loaded decks 261 s, on a machine at a
load of about 16 (`doc/failures/signoff-cpu-oversubscription.md`).
