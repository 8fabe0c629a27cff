# Pump trim in lock

The trim (`rtl/pump_trim.sv`) steps the pump's up current, one code of 1 % at a time, until the
tracker's breakpoint estimate sits at its designed value. It reads the estimate every 500 cycles
and steps only when two readings in a row lie outside its band on the same side. Each step
restarts the count, so the tracker has 1,000 cycles to follow the new breakpoint before the next
step can come. The trim runs in Track and keeps running in Locked while tracking is enabled,
except at a word that leaves the tracker blind (an integer, 0.4 or 0.6, for example). There it
holds the code it settled on at the probe word, and done (STATUS bit 4) reads 0.

In lock the trim has to hold still. One code moves the breakpoint by
dbeta (t_rst/T + E[(t - b)+]), with dbeta = 0.01, and the estimate dithers by about one LSB
(1/256 of the output period, 1.63 ps at 2.4 GHz) around it. With a band narrower than half a
code's step plus that dither, a null that falls between two codes leaves both outside the band,
and the trim steps back and forth between them for as long as the loop stays locked
(`doc/failures/logic-trim-hunting.md`).

## Bands and settling

| parameter | value | reason |
|---|---|---|
| `WaitCycles` | 500 | cycles between two readings |
| `Deadband` | 4 LSB | half of 4.3 LSB a code at 550 ps of overlap, plus 1 of dither, rounded up |
| `HoldBand` | 7 LSB | a code settled at the deadband's edge reads up to 6 |

The trim settles (`done`, STATUS bit 4) on two equal readings inside the deadband, once the
estimate has turned back since the last step, has not moved, or has read the same three times
running. The estimate climbs for a few thousand cycles after tracking starts from reset and after
each step, and a climb can pause on a reading inside the deadband, but it seldom turns back or
holds for three readings before it reaches the breakpoint.

Once settled, the trim drops its next three readings and then steps only on two readings beyond
the hold band. The sequencer leaves the probe word for the commanded word when the trim settles,
and the estimate can jump at that switch. In the hold run on the tt fitted file (below) with the
BREAKPOINT register watched, on commit e24d4bc, which did not drop them, it jumped from 3 to 8
within 100 cycles of the switch at code 16, and the trim took a step 1,000 cycles later. After a step the trim works to the deadband again.
`Deadband` is the band the trim settles within, and a bench that models the settling takes it
from this file.

## Sizing

We measured one code's step in the model by sweeping the null across the codes. The logic bench's
two hold cases were run with `--hold-beta` from 1.0000 to 1.0700 in steps of 0.0025 on the
typed-in case, commit c882f76:

```
for k in $(seq 0 28); do
  build/venv/bin/python -m guarsyn.logicbench --case trim_hold --case trim_hold_550ps \
    --hold-beta $(python3 -c "print(f'{1 + 0.0025 * $k:.4f}')")
done
```

While the trim stays at code 16, the static phase error moves by 4.2 ps (2.6 LSB) for 1 % of beta
at 270 ps of overlap and by 7.0 ps (4.3 LSB) at 550 ps (model). The formula gives the same with
E[(t - b)+] of about 0.37 period, and 2.6 to 3.0 LSB over the corners' 261 to 334 ps. The longest
overlap over the corners and crossings is 551.6 ps at ff_highrc (Corner crossings, Results), so
the deadband is sized at 550 ps. Half of 4.3 plus one is 3.15, and the deadband of 4 is the next
whole reading.

With the trim forced, the readings at one code spread over three or four values about their mean.
At 550 ps, beta 0.995, codes 16 and 17 read -3 to -1 (mean -1.86) and 1 to 4 (mean 2.39), so the
null lies between them and a deadband of one leaves both outside. These come from model runs with
the trim forced through TRIM and the BREAKPOINT register watched every cycle, outside the bench,
commit c882f76.

## Static phase error

The deadband lets the trim settle with the breakpoint up to about 4 LSB from its target, 6.5 ps at
2.4 GHz. In the sweep above the worst static phase error (the mean of the divider edge less the
reference edge over the last 8,000 cycles) was 8.28 ps at 270 ps (beta 1.0175, code 16) and
8.49 ps at 550 ps (beta 1.01, code 16), about 5.2 LSB. Forced at those codes the readings run from
3 to 6 with means of 4.45 and 4.60, so the trim settled on one of the lower readings of a code at
the deadband's edge, and the hold band keeps it there. Once settled the trim leaves the breakpoint
alone until the readings pass 7, about 11.4 ps. The specification's row allows 20 ps after trim.
The arbiter's offset against the pump's kink comes on top of these figures and is left to the
pfdcp bench.

At 270 ps, where one code is 2.6 LSB, the trim can settle two codes from the bench's nulling code.
That happened at 4 of the sweep's 29 nulls, whose cases then missed the bench's one-code tolerance.
At 550 ps it stayed within one code at all 29.

## Results

Every figure below comes from the model around the real RTL, commit c882f76, unless a row says
otherwise. "Old" is the same tree with `rtl/pump_trim.sv` of commit 49ef75f (a deadband of one,
settling on any two readings inside it and no hold band).

Logic bench, `build/venv/bin/python -m guarsyn.logicbench`, typed-in case (270 ps):

| case | overlap (ps) | trim steps after the first done | final trim, nulling code | static phase error (ps) |
|---|---|---|---|---|
| trim_hold (beta 0.995) | 270 | 0 | 16, 16 | 1.18 |
| trim_hold_550ps (beta 0.995) | 550 | 0 | 16, 16 | 2.02 |
| preset_error_beta_1_10 | 270 | 0 | 8, 7 | -6.01 |
| preset_error_beta_1_10_clock_1ns | 270 | 0 | 8, 7 | -6.05 |

The bench ended with failures = 0 of 17 cases and reset_unknowns = 0. Each trim case runs 250,000
cycles and is judged over at least 200,000 cycles of lock after the trim's first done.

The same bench on a copy with `tests/faults/trim_deadband_one.patch` applied (deadband and hold
band of one) ended with failures = 2: trim_hold_trim_steps_locked = 43 (codes 16 and 17) and
trim_hold_550ps_trim_steps_locked = 101 (codes 15 to 18).

Sweep of the two hold cases over 29 nulls (command above):

| trim | overlap (ps) | nulls with a step after the first done | steps in all | worst static phase error (ps) |
|---|---|---|---|---|
| c882f76 | 270 | 0 of 29 | 0 | 8.28 |
| c882f76 | 550 | 0 of 29 | 0 | 8.49 |
| old | 270 | 27 of 29 | 702 | 2.61 |
| old | 550 | 28 of 29 | 1,937 | 3.27 |

The old trim's static phase error is a mean over its steps back and forth, each of which moves
the phase by 4.2 or 7.0 ps.

Long hold runs on the fitted files of the clean model-bench runs of commit 49ef75f, 600,000 cycles
at NINT 24, FRAC 0x004000, tracking on, trim free
(`build/venv/bin/python -m guarsyn.logicbench --hold FILE [--overlap 552e-12]`):

| corner | overlap (ps) | code changes after lock, old | new | codes in lock, old | new | static phase error, new (ps) |
|---|---|---|---|---|---|---|
| tt | 268.3 (fitted) | 12 | 0 | 14 to 16 | 16 | -4.57 |
| tt | 552 | 16 | 0 | 16, 17 | 16 | 0.59 |
| ss | 259.7 (fitted) | 44 | 0 | 16, 17 | 16 | 0.85 |
| ss | 552 | 0 | 0 | 17 | 16 | 5.87 |

The ff model-bench run of commit 49ef75f stopped in the PFD fit (a failed measure of
early_change), so it wrote no fitted file and there is no ff row. The 552 ps rows move the file's
overlap and its charge table by the two sources' difference times the change of overlap
(`overlap_overrides`), which keeps the table's departure from current times width.

The trim also sets when a cold start leaves Track, so the model bench's cold start moves with it.
`build/venv/bin/python -m guarsyn.modelbench cold-start --parameters FILE` on the same fitted files
gave a worst of 110.71 us at tt (91.86 with the old trim) and 141.02 us at ss (131.00), both from
the cold start at N 24.6. The old figures equal those of the model-bench logs of 49ef75f. The spur
and bandwidth runs of the model bench hold the trim or leave tracking off, so the trim does not
enter them (read in `guarsyn/modelbench.py`, not run).

## Beta 1.5 immunity at 270 ps

`make spurs FRAC=0x000400` on the typed-in case, first harmonic at 6.10 kHz, with the trim held:

| overlap | commit | tracking on (dBc) | tracking off (dBc) |
|---|---|---|---|
| 270 ps | c882f76 | -42.6 | -25.9 |
| 120 ps | 49ef75f | -34.3 | -27.6 |

The 120 ps row was run again for comparison. It does not give the -52.4 dBc with tracking on that
the README lists for this command on the typed-in case.

## Cost and open points

The logic bench took 4.6 to 4.9 s of CPU on commit c882f76 against 1.9 to 2.0 s on 49ef75f, run
one after the other on the same machine. A hold run takes 1.5 to 2.0 s of CPU.

- `tests/test_logic_sequence.py` still expects the deadband of one. At beta 1.03 and 0.97 its
  behavioural loop reads an estimate of 2 and -4 at code 16, inside the deadband, so the trim stays
  at 16 (mean phase error -8.5 and 8.6 ps) and two of its tests fail. At beta 1.06 and 0.94 the
  same bench ends at trim 12 and 21, one or two codes short of the nulling codes 10 and 22, as it
  did at the smaller mismatch with the deadband of one (Icarus, commit c882f76).
- Settling waits for the estimate, so a cold start reaches lock later, by up to 30 us at tt on
  the fitted file.
- The tracker's jump at the switch to the commanded word and its slow climb from reset set the
  worst static phase error and the dropped readings. Holding the tracker over the switch and a
  faster first acquisition would remove both.
