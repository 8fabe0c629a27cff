# Trim stops two codes short in the closed-loop bench

In the sequence bench at beta 1.03 (nulling code 13) the trim stopped at 15. During tracking the
estimate read 0 while the mean phase error over the same cycles was -7.1 ps, which puts the lock
offset at about 4.4/256 period. On the open-loop tracker bench the same tracker settles within one
step of the set breakpoint at every word and breakpoint tried.

Likely cause, not confirmed by a run: in the bench's loop each pump charge moves the next edge by
about 4 % of the error, so the divider edge carries a loop term that depends on past values of t.
The sign-sign estimate finds the t at which the arbiter is early half the time, and that point moves
by the mean of that term near the breakpoint. The bench's proportional path is coarser than the
filter's, so the real size of the shift is not known yet.

Not fixed. The static phase error in that run was 5.6 ps against the specification's 20 ps, and the
sequence tests accept a trim up to two codes from the nulling code. The model bench with beta 1.10
must show whether the final trim lands within one code.
