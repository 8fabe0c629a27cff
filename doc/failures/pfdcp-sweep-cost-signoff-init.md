# pfdcp bench: DC sweep that cost 138 s under the sign-off's start-up file

The untrimmed beta was first taken from two DC sweeps of the held filter input, 0.45 to 1.25 V in
10 mV steps. Run by hand the sweeps took 4.4 s of CPU. Under the start-up file that sign-off gives
every run (ngbehavior=hsa among others) every point needed dynamic gmin stepping, 174 times in all,
and the sweeps took 138 s of the run's 198 s.

The sweeps are now four operating points, two voltages for each side, and the whole run takes about
55 s of CPU at tt under the same start-up file.
