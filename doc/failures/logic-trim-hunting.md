# Trim stepped back and forth in lock

The pump trim's deadband was one LSB of the tracker's estimate (1/256 of the output period). Once
the reset overlap was lengthened to 260 to 330 ps, one trim code moved the breakpoint by 2.6 LSB,
and by 4.3 LSB at the 550 ps of ff_highrc, the crossing with the longest overlap. Where the null
fell between two codes both read outside the deadband, and the trim, which keeps running in lock
with tracking on, stepped between them for as long as the loop stayed locked. Each step moved the
mean phase by 4.2 ps at 270 ps and 7.0 ps at 550 ps. The logic bench did not see it, because its
typed-in case still had 120 ps of overlap and no case counted the trim's steps after it settled.

On commit c882f76 with the trim of 49ef75f put back, 600,000 cycles at NINT 24, FRAC 0x004000 on
the fitted files of the model-bench runs of 49ef75f changed the trim code 12 times after lock at tt
and 44 times at ss. Over 29 nulls of the logic bench's hold cases it stepped after settling at 27
of them at 270 ps and 28 at 550 ps (`doc/trim.md`, Results).

## Attempts

Each line was run on the sweep of the two hold cases (29 nulls at 270 and at 550 ps, 200,000
cycles after the first done). The first four were copies of the working tree before commit
cb23907 that differed only in `rtl/pump_trim.sv`, the others the commits named.

| trim | nulls with a step after the first done, of 58 | worst static phase error (ps) |
|---|---|---|
| one deadband of 4 | 26 (28 steps) | not kept |
| deadband 4, hold band 6 once settled | 6 (7 steps) | not kept |
| the same, settled only on two equal readings | 5 | not kept |
| deadband 4, hold band 7, any two readings inside | 2 | not kept |
| hold band 7, two equal readings (cb23907) | 0 | 10.4 |
| and only once the estimate turned back or never moved (e24d4bc) | 0 | 7.34 |
| or read the same three times, and three readings dropped after settling (c882f76) | 0 | 8.49 |

A deadband of 4 alone stopped the back and forth, but the trim often took one more step after its
first done. The code it stops on first can sit at the deadband's edge, where the dither still
reads outside now and then, and the hold band answers that. The estimate also climbs for a few
thousand cycles from reset, and the trim could settle on readings taken while the climb paused,
early and with the breakpoint up to 6.4 LSB out (10.4 ps). Settling only once the estimate had
turned back cut that to 7.34 ps, but two things showed outside the sweep. On the tt fitted file the
estimate jumped from 3 to 8 at the switch to the commanded word and the trim stepped once after
its done. And a still estimate after a single move held off settling, so the model's cold start
at N 24.0 on the typed-in case locked at cycle 15,670, over the 12,000 of
`tests/test_model.py`. The trim now drops three readings after it settles, and it also settles
on three equal readings.

## Fix

`Deadband` is 4 (half of 4.3 plus one of dither). The trim settles on two equal readings inside
it, once the estimate has turned back, not moved or read the same three times, then drops three
readings, and steps again only on two readings beyond the hold band of 7. The logic bench's trim
cases count the trim's steps over 200,000 cycles of lock after its first done, at 270 and 550 ps,
and `tests/faults/trim_deadband_one.patch` makes them fail (43 and 101 steps).

The cost is a larger static phase error, 8.49 ps at worst over the sweep against 2.6 to 3.3 ps
averaged over the old trim's steps, and a later lock on a cold start.
