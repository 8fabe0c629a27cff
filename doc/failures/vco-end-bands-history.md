# End bands read off when run from band 0 to band 31

The model fit now runs the oscillator bench at nine points on the two end bands only, and every
other band at its three taps. The first try ran band 0 and then band 31 in one deck, the codes
upwards as the bench always runs them. Band 0 came out exactly as in the bench's run of all 32
bands, but band 31 read 213 to 537 ppm high, and its segment slopes scattered by up to 24 %
against the full run (development runs at tt of `benches/vco.spice` with `band_step=31`,
under sign-off's ngspice settings).

Cause: the step from band 0 to band 31 turns on every cell of the bank at once. The bench gives a
change that turns cells on no extra time, because in its own run every step turns on one or two
units, and the switch nodes of 31 units had not settled when the window opened.

Fix: the end bands run downwards, band 31 first (every cell on from the operating point) and then
band 0, so that the large change releases the cells and gets the bench's release wait. Band 31
then read 23 ppm and band 0 12 ppm from the full run, about the spread that any band shows
between two runs with another history. The bench's `band_step` may now be negative for this.
