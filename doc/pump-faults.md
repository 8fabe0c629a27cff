# Planted pump faults in the model bench

The model's spur row must fail when the pump's up side settles slowly, which is the fault that the
charge curve was built to show. We planted three slips that a designer could make in the up side of
`blocks/chargepump.spice` and ran the model bench at ff, the one corner where the spur row is met
today. Each patch is in `tests/faults/` and was applied to a copy of the tree, never to the design.

| patch | change |
|---|---|
| `pump_cascode_gate.patch` | the up cascode's gate on vss instead of vcp_up |
| `pump_dummy_undelayed.patch` | the up dummy switch driven by up instead of the two-inverter delay |
| `pump_units_on_switch_node.patch` | the up units' drains on up_source instead of up_tail |

## Runs

Each run is `build/venv/bin/python -m guarsyn.loopbench model --corner ff` in the copy, outside
CI, on the tree of cf09194 with sign-off's ngspice settings. The clean run reproduces the ff
figures of that commit's clean-clone CI run. All figures are from the model fitted on the
schematic.

| figure | clean | cascode gate | dummy undelayed | units on switch node |
|---|---|---|---|---|
| worst spur of the sweep (dBc) | -48.5 | -45.4 | -46.9 | -46.0 |
| untrimmed beta at the middle tap | 0.984 | 0.939 | 0.981 | 0.974 |
| charge curve residual (fC) | 0.48 | 0.59 | 0.61 | 0.62 |
| bandwidth, eight cases (MHz) | 0.969 to 1.057 | 0.926 to 1.051 | 0.968 to 1.068 | 0.938 to 1.053 |
| longest cold start (us) | 116.6 | 156.6 | 160.6 | 156.6 |
| CPU (s) | 879 | 919 | 789 | 762 |

Every slip moved the spur by 1.6 to 3.1 dB and left it inside -45 dBc, so none of them turns a
passing item of a model row into a failing one. The slowest bandwidth case moved by at most
4.4 %, and the cold start, which grew by 40 to 44 us, is a stretch row that gates nothing. At tt and ss the spur row already
misses, so a fault run there shows nothing either. The fault waited for the spur row to be met at every corner.

## After the longer reset overlap

With the PFD's reset overlap lengthened (commit 535e007) the spur row is met at tt, ss and ff
(-47.2, -45.2 and -48.4 dBc, model bench outside sign-off). The slip "units on switch node"
(`tests/faults/pump_units_on_switch_node.patch`), run in the model bench at ss on a patched copy of
that commit, moved the spur from -45.2 to -43.6 dBc (0x004000, harmonic 1), past the row, with the
steps between the charge curve's lines at 1.11, 1.07 and 0.72 fC at the taps lo, mid and hi against
0.44, 0.66 and 0.99 fC clean. It is now the sign-off's `[[fault]]` `pump_units_on_switch_node`
on the spur row. The catch rests on the spur's small margin at ss (0.2 dB); the other two slips
were not run again.

## Gain bits 2 and 3 swapped

The slip's catch rests on where the clean ss spur sits, and that moved with every change near the
spur row. On the fitted logs of commit 49ef75f at ss the clean sweep gives -45.3 dBc where the band
search lands, -44.8 dBc once the worst word is also locked at 0.45 V (past the row with no fault),
and -45.6 dBc with that case and the charge table rebuilt from its run order (commit b9260a2,
`doc/failures/model-spur-across-vctrl.md`). A fault whose catch depends on a few tenths of a
decibel either way is not a test of the design, so the slip left sign-off. Its patch stays in
`tests/faults/` with its runs above. It was not run again on b9260a2.

Its place is taken by a slip that moves a model row on its own:
`tests/faults/pump_gain_bits_swapped.patch` swaps the unit counts of gain bits 2 and 3 in both the
up and the down arrays of `blocks/chargepump.spice` (bit 2 steers 80 uA, bit 3 40 uA). The model fit
measures every code's current, but the logic's gain calibration takes each code as (4 + code) x
10 uA, so the codes it picks give the wrong loop gain. It is the sign-off's `[[fault]]`
`pump_gain_bits_swapped` on the bandwidth row.

We ran it once on a copy of the tree of b9260a2 with the patch applied, at tt
(`build/venv/bin/python -m guarsyn.loopbench model --corner tt --folder build/fit/tt` in the copy,
outside sign-off, model fitted on the schematic, 587 s of CPU and 5 minutes of wall time):

| case | gain code | pump at the lock point (uA) | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|
| N 23.4, band 31, lock at 0.45 V | 10 | 94.3 | 0.726 | 1.49 |
| N 23.4, band 31, lock at 1.25 V | 9 | 84.5 | 0.601 | 1.72 |
| N 23.4, band 0, lock at 0.45 V | 4 | 113.2 | 1.330 | 1.10 |
| N 23.4, band 0, lock at 1.25 V | 4 | 112.6 | 1.238 | 1.11 |
| N 24.6, band 31, lock at 0.45 V | 10 | 94.9 | 0.692 | 1.55 |
| N 24.6, band 31, lock at 1.25 V | 10 | 93.9 | 0.633 | 1.65 |
| N 24.6, band 0, lock at 0.45 V | 4 | 113.8 | 1.271 | 1.12 |
| N 24.6, band 0, lock at 1.25 V | 5 | 122.0 | 1.273 | 1.11 |

Three cases fall under 0.7 MHz, so the bandwidth row fails. The same run gave a worst spur of
-47.4 dBc and a cold start of 100.7 us. The patched copy was run at tt only, and sign-off runs it
at every corner.
