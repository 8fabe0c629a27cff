# Oscillator gain of the whole deck resolved to one per cent

In the clean-clone run of cf09194, which changed only the solver (KLU), `kvco_gap_pct` at ff moved
from 3.58 to 4.33 %. Every other loop and model figure at tt, ss and ff agreed with that of the
clean-clone run of 95485cf to the digits that README.md gives, but for the pump fit gap at ff (1.52
against 1.53 %). The whole deck's gain went from 32.40 to 32.14 MHz/V against the same table slope
of 33.60 MHz/V.

Cause: each gain pre-roll printed its oscillator frequency with `echo`, which keeps six digits,
so 2.40041 GHz carries steps of 10 kHz (4 ppm). The pair lies 39 mV apart, about 1.26 MHz at ff,
and one step in either frequency moves the gain by 0.8 %. The move at ff is one such step, from the
slightly different time points of the new solver. The ten-cycle run's start error, read from the
same figure, was resolved to 4 ppm against its 50 ppm limit.

Fix: the ten-cycle deck prints `preroll_vco_hz` with `print` and ten digits. The table's side of the
row still reads the oscillator bench's six digits, 10 kHz in about 3.4 MHz a 0.1 V segment, so the
table slope carries up to 0.3 % of rounding.

With ten digits, the clean-clone run of 8006dc2 gives a gap of 3.04, 5.47 and 3.81 % at tt, ss and ff
(whole deck 35.58, 36.78 and 32.32 MHz/V) and start errors of 1.5, 3.9 and -5.7 ppm, against 2.65,
5.03 and 3.58 % and 1.6, 5.8 and -6.7 ppm with six digits in the run of 95485cf.
