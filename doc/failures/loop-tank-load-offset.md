# Ten-cycle run started 0.4 % off frequency

The first ten-cycle runs at tt preset vctrl from the oscillator bench's curve for 2.4 GHz, and the
whole deck then ran at 2.378 GHz, 0.9 % low. Correcting the preset along the bench's slope put it
at 1.25 V, the edge of the usable range.

Cause: the divider's first cell and the output buffer load the tank more than the bench's copies
of their inputs. Modelling both inputs as 200 fF MIM caps onto kit gates in the bench moved its
curve by only 0.1 %. The rest is the Miller capacitance of the CML pairs, which the copies lack.

Fix: a pre-roll measures the whole deck's offset from the bench's curve (-4100 ppm at tt, -4000 ppm
at ss), and the ten-cycle run picks its band and preset from the shifted curves. It now starts
within 7 ppm of the target. The settling run still uses the bench's curve unshifted, as the
oscillator model is fitted to the bench.
