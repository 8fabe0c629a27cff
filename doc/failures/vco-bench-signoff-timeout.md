# Oscillator bench timed out in the whole sign-off

The clean-clone run of `.ci/run` after the model bench joined the sign-off configuration ended in
SIGNOFF FAIL: the oscillator bench (`benches/vco.spice`) had not finished after its 15 minutes at
tt, ss and ff, so range_low, range_high and band_overlap had no value. Every other row of that run
was met or pending, and the logic fault was caught.

Cause: load, not the deck. The bench takes 240 to 610 s of CPU (the loop bench's own copy of it took
554 to 606 s in the same run). It now starts beside three model benches of four ngspice runs each,
three loop benches of three, and the buffer's 23 runs, so on 8 cores the load stayed between 13 and
17 for the first half hour and the bench got well under half a core.

Fix: the bench's time-out is 45 minutes. The deck and its limits are unchanged. The whole sign-off
has not been run again since, because it takes about 70 minutes.
