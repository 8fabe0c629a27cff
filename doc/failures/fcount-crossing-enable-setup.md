# Counter missed the first edge of its window at ss_cold

At the ss_cold crossing fcount_count read 299 against 300 at 1.375 GHz. It read 300 at 1.2 GHz, and 300 at both frequencies at tt and at the other three crossings.

The enable latch needs en to reach enable_held before half rises. At ss_cold the bench's driver puts en on the pin 149 ps after its source, which leaves 160 ps before the edge at 1.375 GHz. The latch then closes with enable_held still low, and its hold gate pulls enable back down. The first edge is left out cleanly (no runt on gated), and the window ends on time, so the count is one short. A 20-edge copy showed the same loss. Twice the width on the latch pass gate and on both enable inverters left the count at 19 of 20.

In the loop en is not timed to half, so a count of one more or less at either end of the window is part of the measurement (0.03 % a count). The error lies in the bench, which expects a setup time that the latch does not have at this crossing. The same 20-edge copy, with en moved to 0.45 period before the edge, read 20 of 20 at ss_cold. The proposed mend is that lead in the bench (ton at tstart plus 4.55 periods). A shorter setup path in the block would also do, but none was found beyond the wider devices above.

Fix: the bench's enable now moves at tstart plus 4.55 periods, 0.45 period before the edge. fcount_count then read 300 at 1.2 and 1.375 GHz at ss_cold, tt, ss and ff (`make bench DECK=benches/fcount_count.spice CORNER=C`, and `scripts/rundeck.py` at ss_cold).
