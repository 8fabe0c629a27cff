# Model fit: loaded oscillators measured with their bias unstarted

The first run of the model bench under `signoff sim` at ff fitted the oscillator without an error,
and then a model run failed: the case N 23.4, band 31, lock at 0.45 V ended in the failed state,
with vctrl at 0 V after two acquisitions. The fitted tables of band 19 read 2443, 2395, 2451, 2453
MHz from 0.45 V up, where the same fit outside sign-off had read 2392, 2395, 2398, 2401 MHz.

## Cause

Six of the nine loaded oscillator decks (0.45 V and 0.65 to 1.05 V) read about 2 % fast. Of the
logs that were read, the decks at 0.45 and 0.65 V had failed gmin and source stepping and fallen
back to the 60 ns transient search of their operating point, and those at 0.55 and 1.25 V had
converged by source stepping. A search that short ends before the bias has started, as the
ten-cycle run found at ff (`loop-ff-operating-point.md`), and the tank swing of those two decks was
1.82 V against 2.23 V in the decks that converged. The swing stayed above the 0.5 V that the fit
asks, so the wrong points were taken, and every band moved by the tank load came out bent the same
way.

## Fix

The loaded oscillator decks start from values of their own blocks, as the divider deck does
(`model-fit-divider-ff-operating-point.md`):

- The bias alone is solved as an operating point, loaded by the receivers of the pump and buffer
  currents and by copies of the oscillator's and the divider's input devices.
- The divider is powered up from 0 V in a 10 ns transient with uic, on a tank held 0.2 V off
  balance on each side as in the decks, and its last time point is kept.
- Each of the nine decks holds the bias, the divider and the tank at those values through its
  operating point.

Each deck now also prints the current of the bias's core branch over the first window, and the fit
refuses a deck below 2.5 uA.

In plain ngspice at ff with sign-off's cells (`build/fit/m/osc3-ff`) the decks at 0.45, 0.55 and
0.65 V converged by source stepping, with 10.28 uA in the bias core and a swing of 2.27 V. Band 19
read 2391.5, 2394.7 and 2397.8 MHz, 55 to 57 ppm below an earlier plain run whose operating points
had converged without the search. Under `signoff sim` at tt, ss and ff every deck then passed that
check (10.08 uA in each deck at tt), and every model run of the bench ended locked.
