# Oscillator tail noise: low-pass filters on the bias current

The jitter row asks for at most 2.0 ps rms from 10 kHz to 50 MHz (stretch 1.5 ps). The budget of
the unchanged schematic gives 8.35 ps at tt, and 8.29 ps of it is the line `jitter_vco_bias_ps`.
That line is the bias block's ib_vco current noise, copied 60 times by the oscillator's tail
mirror, whose only pole is that of its own gate (18 MHz, measured below), and turned into
frequency by the pushing of about -1.9 MHz per uA of bias (`doc/failures/jitter-oscillator-bias-noise.md`). The loop takes
56 dB off oscillator noise at 10 kHz and 18 dB at 100 kHz, so we put a low-pass with its corner
near or under 10 kHz between the noise and the tail. Three attempts were made. The third met the
row and was taken out again (section Attempt 3 taken out), so the blocks stand as before them.

Every jitter figure here is an estimate from simulated sensitivities and device noise, never a
noise simulation of the loop. The loop and lock point come from the model, and every density and
sensitivity from the schematic.

## How each attempt was judged

- The budget at tt on the fitted file of the clean model-bench run of 49ef75f, and at ss where
  noted (`build/venv/bin/python -m guarsyn.budget --corner C --parameters FILE`). It prints
  `jitter_ps` and `jitter_vco_bias_ps`. There is no ff figure, because the ff fit of that run
  stopped in its PFD deck.
- `benches/vco_tail_noise.spice`, which holds the tank at 0.9 V, feeds the tail from the bias
  block and reads the oscillator's supply current. It prints the mirror's DC gain, the corner of
  the mirror's transfer from the diode current to the tail current (`tail_corner_khz`), and the
  tail current's noise at 10 kHz, 100 kHz and 1 MHz.
- `scripts/vco_tail_line.py`, which runs the budget and then takes its bias line again with the
  tail current's noise over the mirror's gain in place of the bias current's noise. It prints
  that line as `jitter_vco_tail_ps` and the total with it as `jitter_with_tail_ps`.
- The oscillator bench (`signoff sim signoff/guarsyn.toml vco --corner C`) for the range and
  overlap rows, then the model bench and the loop bench's ten-cycle start at tt.

The budget's own line cannot see a filter inside the oscillator. It multiplies the bias current's
noise, measured into a bench receiver in `benches/noise_pump.spice`, by the pushing, which is the
frequency step of a DC step of bias current. Neither passes through the tail mirror's transfer. The
tail route counts every device between the bias block and the tail (the mirror's diode XMPB, the
bias block's output device XMvco and the filter resistors) at their full pushing, while the
budget counts XMPB through the kick route, which reads about half of the pushing. The tail route
also counts XMPB a second time, in `jitter_vco_ps`, so it is a little pessimistic.

## Attempt 1: RC on the tail gate

Six res_high_po of w=0.35 and l=400 in series (2.4 MOhm) between the mirror's diode and the tail
gate, with XCT moved to the tail gate. Run at tt on the tree of b2f8153 with the change applied,
through the same computation as `scripts/vco_tail_line.py` from an uncommitted copy made before
the script was committed. The column before the change is the committed script on a copy of
b2f8153 with the script and the tail bench added, and it gave the same figures as that copy.

| figure | before | attempt 1 |
|---|---|---|
| `jitter_ps`, budget (ps) | 8.353 | 8.231 |
| `jitter_vco_bias_ps`, budget (ps) | 8.290 | 8.171 |
| mirror corner (kHz) | 18,252 | 14.7 |
| tail current noise at 10 kHz, 100 kHz, 1 MHz (pA/sqrt(Hz)) | 4,452, 2,242, 1,616 | 5,535, 799, 87 |
| `jitter_vco_tail_ps`, `jitter_with_tail_ps` (ps) | 8.58, 8.64 | 1.35, 1.67 |

The filter takes the line from 8.6 to 1.35 ps on the tail route, but the budget does not see it
and moved only by the small change of the pushing (-1.926 to -1.899 MHz per uA). The corner of
14.7 kHz is also above the aim. The change was reverted. Below the corner the resistors' own
thermal noise is larger than the bias block's, and at 100 kHz they give about 80 % of the tail
noise, so the gate capacitance is what sets the line above the corner.

## Attempt 2: RC on the bias block's ib_vco mirror gate

Six res_high_po of w=0.35 and l=400 (2.4 MOhm) between nb and the gate of XMvco, with an
nfet_01v8 gate capacitor of w=10, l=10, m=20 to vss, in `blocks/bias.spice`. The other outputs stay
on nb. Run at tt on the tree of b2f8153 with the change applied, in the same way as attempt 1.

| figure | attempt 2 |
|---|---|
| `jitter_ps`, budget (ps) | 1.786 |
| `jitter_vco_bias_ps`, budget (ps) | 1.461 |
| ib_vco current noise at 100 kHz (pA/sqrt(Hz), 44.5 before) | 9.03 |
| corner of the filter on XMvco (kHz), from XM1's share of the ib_vco noise | 4.2 |
| tail current noise at 10 kHz, 100 kHz, 1 MHz (pA/sqrt(Hz)) | 3,209, 536, 308 |
| `jitter_vco_tail_ps`, `jitter_with_tail_ps` (ps) | 1.76, 2.03 |

The budget passes, but the tail route misses by a little. With the core filtered, the noise left at
1 MHz is the own noise of XMvco (72 %) and of the mirror's diode XMPB (27 %), which no filter
upstream can reach. Attempt 2 was not taken to the oscillator, model and loop benches, because
attempt 3 keeps it and adds the tail filter.

## Attempt 3: both filters

Attempt 2 in the bias block, and in the oscillator seven res_high_po of w=0.35 and l=400
(2.8 MOhm) from the mirror's diode to the tail gate, which carries XCT and a pfet_01v8_lvt gate
capacitor (w=10, l=10, m=8) to vdd. The capacitor sits at the mirror's own gate voltage, so it
tracks XMPT, and being tied to vdd it keeps the supply out of the tail's gate-source voltage. The
filter on XMvco removes the bias core's noise, and the filter on the tail gate removes XMvco's and
XMPB's own noise and what is left of the core's.

The table comes from the schematic at commit 88d5cc2, whose blocks are those of 3d54780:
`build/venv/bin/python scripts/vco_tail_line.py --corner C --parameters FILE` at tt and ss on the
fitted files of 49ef75f, and `make bench DECK=benches/vco_tail_noise.spice CORNER=ff` for the ff
corner and noise.

| figure | tt | ss | ff |
|---|---|---|---|
| tail gate corner (kHz) | 7.30 | 5.91 | 9.18 |
| tail current noise at 100 kHz and 1 MHz (pA/sqrt(Hz)) | 397, 49 | 307, 42 | 501, 57 |
| ib_vco current noise at 100 kHz (pA/sqrt(Hz)) | 9.03 | 8.63 | |
| pushing (MHz per uA of bias) | -1.909 | -1.737 | |
| `jitter_vco_bias_ps`, budget (ps) | 1.447 | 1.398 | |
| `jitter_ps`, budget (ps; row 2.0, stretch 1.5) | 1.734 | 1.674 | |
| `jitter_vco_tail_ps`, `jitter_with_tail_ps` (ps) | 0.69, 1.18 | 0.60, 1.10 | |

The row is met on the budget at tt and ss and on the tail route, and the stretch is not. What the
budget still counts in its bias line is mostly XMvco's own noise, which the tail filter removes
but the budget does not see. On the tail route the largest part left is the tail resistors'
thermal noise, which more gate capacitance would lower.

The other benches, on the same blocks at tt unless named:

| bench and command | figures | from |
|---|---|---|
| oscillator, `signoff sim signoff/guarsyn.toml vco --corner C` at commit 3d54780 | lowest 2.1526, 2.0454, 2.2607 GHz; highest 2.6285, 2.5230, 2.7327 GHz; least overlap 47.13, 41.33, 51.54 % at tt, ss, ff (all rows met; the CI run of 2ad2d13 gave 2.153, 2.046, 2.262, 2.630, 2.524, 2.734 GHz and 47.2, 41.4, 51.6 %) | schematic |
| model bench, `build/venv/bin/python -m guarsyn.loopbench model --corner tt --folder build/fit/tt` at commit 3d54780 | bandwidth 0.790 to 1.022 MHz, peaking 1.22 to 1.41 dB, spur -47.6 dBc, cold start 131.8 us, `quantization_gap_pct` 3.1, `jitter_ps` 1.71 with `jitter_vco_bias_ps` 1.437 on its own fit | model, fitted from the schematic |
| loop bench, `build/venv/bin/python -m guarsyn.loopbench loop --corner tt` at commit 3d54780 | locked = 1; ten cycles 10 of 10 counts, 2 up and 2 down corrections judged, none wrong, start 0.94 ppm under the target, power 14.20 mW, oscillator gain gap 2.58 %, counter 93 of 93; settling run locked at 10.88 us, 1.0 ppm, phase spread 4.05 ps | schematic, and the phase-domain oscillator for the settling run |

Against the model-bench run of 49ef75f at tt, the fitted frequencies moved by less than 0.2 % and
the preset's control voltage on band 12 by 85 mV (0.837 to 0.922 V). We take this to come from the
tail gate, which no longer sees the diode's resistance at the tank's second harmonic, but no run
isolates it. The model's cold start moved from 91.9 to 131.8 us with the lock point, and it missed
the 30 us stretch before as well. The ten-cycle run starts from the blocks' own
operating points, so the new slow nodes start settled, and its start error of 0.94 ppm shows it.

## Start-up

The two filters make the tail current slow to start. `benches/vco_tail_start.spice` holds the
tank, enables the bias block at 1 us and follows the oscillator's supply current for 1 ms. On the
blocks of commit 3d54780 (`make bench DECK=benches/vco_tail_start.spice CORNER=C`), the tail
current came within 1 % and 0.1 % of its final value after the following times (schematic):

| corner | within 1 % (us) | within 0.1 % (us) |
|---|---|---|
| tt | 255 | 343 |
| ss | 287 | 387 |
| ff | 223 | 300 |
| tt, on a copy of b2f8153 without the filters | 0.46 | 0.63 |

The sequencer waits BiasWait (256 cycles, which its comment puts at about 1.1 us) before the band
search. No deck here starts the oscillator from a disabled bias with the logic, and the model's
cold start does not model the bias, so no run shows what the band search does on a tail current
that is still rising. Before this change is relied on in silicon, either the sequencer must wait
about 400 us for the filters or the resistor chains need a start-up bypass switch driven by the
logic. Neither is part of this change.

## Attempt 3 taken out

In the sign-off run of `.ci/run` on a clean clone of commit d1498e4, which held attempt 3 and was
stopped once its loop benches at tt and ss had ended, the budget gave 1.681, 1.616 and 1.933 ps at
tt, ss and ff (estimate, model loop with schematic noise), and the jitter row was met. The same
run's loop bench at ss printed locked = 0. Its ten cycles judged window 6, +33.0 ps of phase error,
as an up correction of the wrong sign (-1.92 fC), right after window 5 at +2,109 ps (158.7 fC). The
pump's one-cycle memory at ss (m about 0.023, the model fit of that run) takes about 3.6 fC from the
cycle after such a pulse, more than the 33 ps window carries, so this is the pump's memory meeting a
judged window at the edge of the 30 ps threshold. Without the filters the ten cycles at ss judged 3
up and 2 down corrections, none wrong, in the clean-clone run of 2ad2d13. With them, the ten cycles
at tt passed (2 up and 2 down judged, none wrong).

The lock row was met before, so it may not miss. With the start-up above still open as well, the
filters were taken out again, and the jitter row stands pending with attempt 3 as its best figure.
What it would take to keep them: a judge of the ten cycles that allows for the pump's memory, or
forced moduli whose windows clear the threshold, and a start-up bypass or a longer bias wait.

## Runs that must fail

`tests/cases/vco_tail_filter_bypassed.patch` is a deliberate test bug that takes the tail mirror's
gate from the diode node, so that the tail filter no longer acts. On a copy of commit 3d54780 with
the patch applied, `build/venv/bin/python scripts/vco_tail_line.py --corner tt --parameters FILE`
printed a tail gate corner of 22,125 kHz, `jitter_vco_tail_ps = 1.758` and
`jitter_with_tail_ps = 2.036`, which misses the row (0.693 and 1.18 ps without the patch). The
budget's own `jitter_ps` moved only from 1.734 to 1.786 ps, through the kick route's share of
XMPB, as described above.

## What is left

- The budget's bias line should take the tail current's noise (for example from
  `benches/vco_tail_noise.spice`) instead of the bias current into a receiver, so that it sees
  the tail filter and counts XMPB at its full pushing.
- The stretch row is not met on the budget (1.73 ps at tt). Most of what is left in the budget's
  bias line is XMvco's own noise, and a quieter output device (longer, or degenerated with a
  matching change in the core) would lower it.
- The resistor chains are long: 2.8 mm and 2.4 mm of res_high_po at its minimum width.

The tail bench takes under a second of CPU a corner and the script about 100 s, nearly all of it
the budget's own decks. The runs above took about 4,000 s of CPU in all, 1,530 s of it the loop
bench and 760 s the model bench.
