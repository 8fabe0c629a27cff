# Model fit: the divider deck finds no operating point at ff

The model bench's divider deck (bias block, two dividers at moduli 16 and 31, driven through a
100 Ohm source) ran for over 45 minutes of CPU at ff without ending, against 272 s at tt and 246 s
at ss. Its log shows dynamic gmin, true gmin and source stepping failing, and then the transient
operating-point search, which did not finish. The whole deck of the ten-cycle run had the same
fault at ff before it was given the blocks' own operating points.

## Cause

The dynamic nodes of the TSPC flops have no DC path while the clock is still, as in
`divider-operating-point-ff.md`, and the deck solves a new operating point for each of its three
trial frequencies. When gmin and source stepping fail, ngspice falls back to a transient search of
10 us by default, which at the divider's time steps runs for many minutes.

Three starts were tried before the one that was kept:

- rshunt at 1e10 Ohm, the divider benches' mend. At ff the first operating point converged by
  source stepping and all three trials ran (169 s of CPU). At tt the second trial's transient search
  was still running after 9 minutes and was stopped.
- The nodes held at the operating point of the loop bench's own deck of the bias, divider and
  counter on a still tank. In plain ngspice this ran at tt and ff. Under `signoff sim` at ff, which
  lists the cells in another order and runs ngspice with its own .spiceinit, that deck's own
  operating point failed gmin and source stepping and was stopped after 14 minutes in the transient
  search.
- The dividers alone with a source on their input, as an operating point: gmin and source stepping
  failed at tt and ff, with or without the shunt.

So no operating point of the dividers at rest was found reliably at every corner and setting.

## Fix

The divider deck starts from values that need no such operating point:

- The bias alone, loaded by the same receivers and a copy of the divider's input device, is solved
  as an operating point. Its core branch must carry at least 2.5 uA.
- Both dividers are powered up from 0 V on a still tank in a 10 ns transient with uic. The supply,
  the tank sources and a source on each divider's input (at the bias's ib_cml) ramp from 0 in 2 ns,
  so every node, the devices' inner nodes included, starts consistently at 0 V. The last time point
  is kept.
- The divider deck holds every node of both biases and both dividers at those values through each
  trial's operating point, so only the devices' inner nodes are solved. It has no shunt.

In plain ngspice with sign-off's cells (`build/fit/m/div3-tt`, `build/fit/m/div3-ff`) the held
operating point converged directly at tt and by dynamic gmin stepping at ff. Both moduli counted at
2.5, 3.0 and 3.25 GHz at both corners. The start decks took 1 s and 26 to 28 s of CPU and the
divider deck 370 s at tt and 391 s at ff, on a machine loaded by about nine other runs. Under
`signoff sim signoff/guarsyn.toml model` the top frequency read 3.25, 2.75 and 3.25 GHz at tt, ss
and ff, and the divider deck took 229, 249 and 312 s of CPU.
