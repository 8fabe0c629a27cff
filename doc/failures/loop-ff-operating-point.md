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

The ten-cycle run bounds the transient operating-point search to 60 ns, and the pre-roll checks
that vctrl sits within 50 mV of its preset and the oscillator within 3 % of the bench's curve.
At ff it stops after 162 s of CPU with "pre-roll ended at vctrl 0.203 V for a preset of
0.708 V" (`make loop CORNER=ff`), and the row for lock at every corner stands in the pending list
for ff. The settling run, which has no divider or buffer on transistors, finds its operating point
and locks at ff (lock from 10.88 us, -1.21 ppm, in the same run). The cause inside the whole deck
is not found yet.
