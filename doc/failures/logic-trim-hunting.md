# Trim stepped back and forth in lock

The pump trim's deadband was one LSB of the tracker's estimate (1/256 of the output period). Once
the reset overlap was lengthened to 260 to 330 ps, one trim code moved the breakpoint by 2.6 LSB,
and by 4.3 LSB at the 550 ps of ff_highrc, the crossing with the longest overlap. Where the null fell between two codes both
read outside the deadband, and the trim, which keeps running in lock with tracking on, stepped
between them for as long as the loop stayed locked. Each step moved the mean phase by 4.2 ps at
270 ps and 7.0 ps at 550 ps. The logic bench did not see it, because its typed-in case still had
120 ps of overlap and no case counted the trim's steps after it settled.

On commit fedc420 with the trim of 49ef75f put back, 600,000 cycles at NINT 24, FRAC 0x004000 on
the fitted files of the model-bench runs of 49ef75f changed the trim code 12 times after lock at tt
and 44 times at ss. Over 29 nulls of the logic bench's hold cases it stepped after settling at 27
of them at 270 ps and 28 at 550 ps (`doc/trim.md`, Results).

## Attempts

All on the same sweep of the two hold cases (29 nulls at 270 and at 550 ps, 200,000 cycles after
the first done), on copies of the working tree before commit cb23907 that differed only in
`rtl/pump_trim.sv`:

| trim | nulls with a step after the first done, of 58 | steps |
|---|---|---|
| one deadband of 4 | 26 | 28 |
| deadband 4, hold band 6 once settled | 6 | 7 |
| deadband 4, hold band 6, settled only on two equal readings | 5 | 5 |
| deadband 4, hold band 7, any two readings inside | 2 | 2 |
| deadband 4, hold band 7, settled only on two equal readings | 0 | 0 |

A deadband of 4 alone stopped the back and forth, but the trim often took one more step after its
first done. The code it stops on first can sit at the deadband's edge, where the dither still
reads outside now and then, and the estimate climbs for a few thousand cycles from reset, so it
could also settle on readings taken during the climb. The hold band answers the first, and
settling only on two equal readings answers most of the second.

## Fix

`Deadband` is 4 (half of 4.3 plus one of dither), the trim settles only on two equal readings
inside it, and once settled it steps again only on two readings beyond the hold band of 7. The
logic bench's trim cases count the trim's steps over 200,000 cycles of lock after its first done,
at 270 and 550 ps, and `tests/faults/trim_deadband_one.patch` makes them fail (53 and 122 steps).

The cost is a larger static phase error. The worst over the sweep was 10.4 ps, because a climb
from reset that pauses inside the deadband still lets the trim settle early.
