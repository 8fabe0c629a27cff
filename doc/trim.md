# Pump trim in lock

The trim (`rtl/pump_trim.sv`) steps the pump's up current, one code of 1 % at a time, until the
tracker's breakpoint estimate sits at its designed value. It reads the estimate every 500 cycles
and steps only when two readings in a row lie outside its band on the same side. Each step
restarts the count, so the tracker has 1,000 cycles to follow the new breakpoint before the next
step can come. The trim runs in Track and keeps running in Locked while tracking is enabled.

In lock the trim has to hold still. One code moves the breakpoint by
dbeta (t_rst/T + E[(t - b)+]), with dbeta = 0.01, and the estimate dithers by about one LSB
(1/256 of the output period, 1.63 ps at 2.4 GHz) around it. With a band narrower than half a
code's step plus that dither, a null that falls between two codes leaves both outside the band,
and the trim steps back and forth between them for as long as the loop stays locked
(`doc/failures/logic-trim-hunting.md`).

## Bands

| parameter | value | reason |
|---|---|---|
| `WaitCycles` | 500 | cycles between two readings |
| `Deadband` | 4 LSB | half of 4.3 LSB a code at 550 ps of overlap, plus 1 of dither, rounded up |
| `HoldBand` | 7 LSB | a code settled at the deadband's edge reads up to 7 |

The trim settles (`done`, STATUS bit 4) on two equal readings inside the deadband. Equal readings
500 cycles apart show that the estimate has stopped climbing, which it does for a few thousand
cycles after tracking starts from reset and after each step. Once settled, the trim takes its
next step only on two readings beyond the hold band, and after that step it works to the
deadband again. `Deadband` is the band the trim settles within, and a bench that models the
settling takes it from this file.

## Sizing

We measured one code's step in the model by sweeping the null across the codes. The logic bench's
two hold cases were run with `--hold-beta` from 1.0000 to 1.0700 in steps of 0.0025 on the
typed-in case, commit fedc420:

```
for k in $(seq 0 28); do
  build/venv/bin/python -m guarsyn.logicbench --case trim_hold --case trim_hold_550ps \
    --hold-beta $(python3 -c "print(f'{1 + 0.0025 * $k:.4f}')")
done
```

While the trim stays at one code, the static phase error moves by 4.2 ps (2.6 LSB) for 1 % of beta
at 270 ps of overlap and by 7.0 ps (4.3 LSB) at 550 ps (model). The formula gives the same with
E[(t - b)+] of about 0.37 period, and 2.6 to 3.0 LSB over the corners' 261 to 334 ps. The longest
overlap over the corners and crossings is 551.6 ps at ff_highrc (Corner crossings, Results), so the deadband
is sized at 550 ps. Half of 4.3 plus one is 3.15, and the deadband of 4 is the next whole reading.

With the trim forced, the readings at one code spread over three or four values about their mean.
At 550 ps, beta 0.995, codes 16 and 17 read -3 to -1 (mean -1.86) and 1 to 4 (mean 2.39), so the
null lies between them and a deadband of one leaves both outside (model run with the trim forced
through TRIM and the BREAKPOINT register watched every cycle, outside the bench, commit fedc420).

## Static phase error

The deadband lets the trim settle with the breakpoint up to about 4 LSB from its target, 6.5 ps at
2.4 GHz. The climb from reset can pause on a reading inside the deadband, and then the trim settles
early with the breakpoint further out. In the sweep above the worst static phase error (the mean of
the divider edge less the reference edge over the last 8,000 cycles) was 10.4 ps at 270 ps and
10.25 ps at 550 ps, about 6.4 LSB. At the worst of them (beta 1.0225, 270 ps, code 16) the readings run
from 4 to 7 with a mean of 5.76 in a forced run as above, still inside the hold band. Once settled
the trim leaves the breakpoint alone until the readings pass 7, about 11.4 ps. The specification's
row allows 20 ps after trim. The arbiter's offset against the pump's kink comes on top of these
figures and is left to the pfdcp bench.

At 270 ps, where one code is 2.6 LSB, the trim can settle two codes from the bench's nulling code.
That happened at 6 of the sweep's 29 nulls, whose cases then missed the bench's one-code tolerance.
At 550 ps it stayed within one code at all 29.

## Results

Every figure below comes from the model around the real RTL, commit fedc420, unless a row says
otherwise. "Old" is the same tree with `rtl/pump_trim.sv` of commit 49ef75f (a deadband of one
and no hold band).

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
band of one) ended with failures = 2: trim_hold_trim_steps_locked = 53 and
trim_hold_550ps_trim_steps_locked = 122, the trim stepping between codes 16 and 17 in both.

Sweep of the two hold cases over 29 nulls (command above):

| trim | overlap (ps) | nulls with a step after the first done | steps in all | worst static phase error (ps) |
|---|---|---|---|---|
| fedc420 | 270 | 0 of 29 | 0 | 10.4 |
| fedc420 | 550 | 0 of 29 | 0 | 10.25 |
| old | 270 | 27 of 29 | 702 | 2.61 |
| old | 550 | 28 of 29 | 1,937 | 3.27 |

The old trim's static phase error is a mean over its steps back and forth, each of which moves
the phase by 4.2 or 7.0 ps.

Long hold runs on the fitted files of the clean model-bench runs of commit 49ef75f, 600,000 cycles
at NINT 24, FRAC 0x004000, tracking on, trim free
(`build/venv/bin/python -m guarsyn.logicbench --hold FILE [--overlap 552e-12]`):

| corner | overlap (ps) | trim code changes after lock, old | new | codes in lock, old | new | static phase error, new (ps) |
|---|---|---|---|---|---|---|
| tt | 268.3 (fitted) | 12 | 0 | 14 to 16 | 16 | -4.53 |
| tt | 552 | 16 | 0 | 16, 17 | 16 | 0.59 |
| ss | 259.7 (fitted) | 44 | 0 | 16, 17 | 16 | 0.85 |
| ss | 552 | 0 | 0 | 17 | 16 | 5.87 |

The ff model-bench run of commit 49ef75f stopped in the PFD fit (a failed measure of
early_change), so it wrote no fitted file and there is no ff row. The 552 ps rows move the file's
overlap and its charge table by the two sources' difference times the change of overlap
(`overlap_overrides`), which keeps the table's departure from current times width.

The trim also sets when a cold start leaves Track, so the model bench's cold start moves with it.
`build/venv/bin/python -m guarsyn.modelbench cold-start --parameters FILE` on the same fitted files
gave a worst of 86.90 us at tt (91.86 with the old trim) and 141.02 us at ss (131.00), the ss
figure from the cold start at N 24.6. The old figures equal those of the model-bench logs of
49ef75f. The spur and bandwidth runs of the model bench hold the trim or leave tracking off, so the
trim does not enter them (read in `guarsyn/modelbench.py`, not run).

## Beta 1.5 immunity at 270 ps

`make spurs FRAC=0x000400` on the typed-in case, first harmonic at 6.10 kHz, with the trim held:

| overlap | commit | tracking on (dBc) | tracking off (dBc) |
|---|---|---|---|
| 270 ps | fedc420 | -42.6 | -25.9 |
| 120 ps | 49ef75f | -34.3 | -27.6 |

The 120 ps row was run again for comparison. It does not give the -52.4 dBc with tracking on that
the README lists for this command on the typed-in case.

## Cost and open points

The logic bench took 4.8 s of CPU on commit fedc420 against 2.5 s on 49ef75f, on the same machine.
A hold run takes 1.5 to 2.1 s of CPU.

- `tests/test_logic_sequence.py` still expects the deadband of one. At beta 1.03 and 0.97 its
  behavioural loop reads an estimate of 2 and -3 at code 16, inside the deadband, so the trim stays
  at 16 (mean phase error -8.5 and 8.5 ps) and two of its tests fail. At beta 1.06 and 0.94 the
  same bench ends at trim 12 and 21, one or two codes short of the nulling codes 10 and 22, as it
  did at the smaller mismatch with the deadband of one (Icarus, commit fedc420).
- The early settle on a paused climb sets the worst static phase error. A faster first
  acquisition in the tracker would bring it back toward the deadband's 6.5 ps.
