# Ten-cycle run: no operating point at ff

The pre-roll of the ten-cycle run at ff spent 27 minutes of CPU in ngspice's transient
operating-point search after gmin and source stepping had failed, and never reached the
transient. The same deck finds its operating point at tt and ss, and every block's own bench
converges at ff.

First round of attempts, each as an operating point alone at ff:

- raising gmin, setting rshunt to 1e9, 1e8 or 1e7, and switching to KLU: no convergence;
- leaving out the .ic lines: no convergence;
- leaving out any one of the divider, counter, buffer or PFD: no convergence;
- starting from rest with uic and a 60 ns pre-roll: the oscillator had not reached full swing at
  ss and the divider gave no edge at tt, so that start was dropped;
- the operating point by a short transient (optran over 60 ns): it ends, but in a state where the
  bias has not started (fop = fon = vdd in the divider, tank at 0.53 V, vctrl at 0.38 V).

Second round, on the whole deck and on parts of it, with rshunt 1e9 so that the parts have no
floating nodes, judged by whether source stepping completes:

- bias with the oscillator, with the filter, with the pump, with the divider and counter, or with
  the buffer: converges;
- bias, oscillator, filter, pump and PFD together, or everything but the PFD: fails. No single
  block is the cause; the deck fails once it holds about this many blocks;
- .ic or .nodeset on the bias's internal nodes at their values from the bias bench at ff, .ic on
  the four latches of the first divider cell, itl1 up to 1000 and itl6 up to 1000, gmin 1e-11:
  no convergence;
- a transient operating point over 3 us, long enough for the bias to start (it takes 1.06 us at
  ff in the bias bench): still running after 10 minutes, and stopped.

Before the change below, the ten-cycle run bounded the transient operating-point search to 60 ns,
and the pre-roll checked that vctrl sat within 50 mV of its preset and the oscillator within 3 % of
the bench's curve. At ff it stopped after 162 s of CPU with "pre-roll ended at vctrl 0.203 V for a
preset of 0.708 V" (`make loop CORNER=ff`).

Fix: the ten-cycle run no longer asks the whole deck for an operating point of its own. Small
operating-point decks of the bias with the pump and filter, the oscillator, the divider with the
counter, and the PFD with the output buffer run at the corner through the corner's own includes,
and the loop deck starts with every node of those blocks held at their values. Holding the nodes
through the operating point rather than starting with uic is explained in
`loop-uic-inner-nodes.md`. The filter sits at the preset, the tank is balanced with no current in
the coil, and opposite 50 mV offsets on the varactor gates kick the oscillator. The tank .ic that
held 0.4 V across the winding is gone.

At ff (`build/tencycle/final/ff`) every block deck started its bias (10.28 uA in the core branch),
the held operating point converged, the oscillator was at full swing 4 ns after the start, and the
pre-roll ended at vctrl 0.7146 V for a preset of 0.7079 V and 2.3872 GHz, inside both limits. The
ten cycles then counted every cycle right and judged four up and three down corrections, all of
the right sign. The run still fails at ff, on its start error; see
`loop-tencycle-start-error-ff.md`.
