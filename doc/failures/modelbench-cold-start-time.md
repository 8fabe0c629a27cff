# Cold start takes 82 us against the 30 us stretch row

The model bench's cold start (`python -m guarsyn.modelbench cold-start` on the typical test case,
real logic, tracking on) reached the locked pin 80.1 us after reset at N 23.4, 81.7 us at 24.0 and
80.5 us at 24.6. The specification's stretch row asks for 30 us. The row is a stretch goal and
gates nothing, so the figure is printed as unmet.

## Cause

The sequence itself is longer than the row. The STATUS register watched through the run at N 24.0
gives these steps, in reference cycles:

| step | cycles | us |
|---|---|---|
| reset and bias wait | 258 | 2.6 |
| band search | 1957 | 19.6 |
| gain calibration, three taps | 3486 | 34.9 |
| settling at vset_mid | 256 | 2.6 |
| acquisition until the lock detector | 1089 | 10.9 |
| tracking at the nearby word | 1119 | 11.2 |

The gain calibration alone, with its 1024-cycle count window at each of three taps, is longer than
30 us. The lock detector's 16 windows of 64 cycles and the 1024 cycles of tracking add 20 us more.

## Fix

Open. Shorter count windows in the gain calibration trade count resolution for time, and the
tracking time is set by the coverage of the 256 fine phase bins. Neither has been tried. Until the
sequence changes, the row stays unmet with the figure above.

## With the pump's current into the filter

Since the model bench fits the pump from its current into the loop filter
(`loop-pump-current-filter-ripple.md`), the model's up and down currents differ by several per cent
at the lock point, as they do in the loop. The cold start of the sign-off run of `.ci/run` on a
clean clone of commit fa34ce6 took 111.8, 132.1 and 130.2 us at tt, ss and ff (worst of N 23.4,
24.0 and 24.6). Its trace at ss and N 24.0 (model, read from that run's trace file) spends 6229
reference cycles (62 us) in the trim step, which walks the trim code from 16 to 11 one code at a
time, about 1,250 cycles a code. A search that halves the code range would take five steps at any
mismatch; it has not been tried.
