# Ten-cycle run at ff: start 94 ppm off the target

At ff the ten-cycle run (`build/tencycle/final/ff`) passed its pre-roll, counted every cycle right
and judged every correction right, but started -94.2 ppm off the target, outside the 50 ppm limit,
so tencycle_ok is 0. At tt the same run started 5.8 ppm off.

Likely cause, not confirmed by a run: the pre-roll runs in the band fitted on the oscillator bench's
curve (band 20 at ff) and measures the deck's offset there (-5433 ppm). That offset shifts the
curves, the run moves to band 19 and sets its preset on the shifted curve of that band. The curves
are linear between points 0.1 V apart, and their error between points differs from band to band,
so an offset measured at one point of one band carries that band's interpolation error to another.

Fix: a second pre-roll runs in the new band whenever the first one moves the run to another band,
and the preset is set from the offset measured there. At ff the run then started -2.5 ppm off
(`build/tencycle/mine/ff`, 177 to 193 s of CPU for the second pre-roll at each corner), which
agrees with the cause above without proving it.
