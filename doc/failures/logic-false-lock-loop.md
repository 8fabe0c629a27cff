# Sequence kept relocking with a dead pump

With the pump cut from the filter, the sequence bench never reached CAL_FAIL in 30000 cycles. Band 16
ran 0.1 % fast at vset_mid, so the divider slipped about once in 1000 reference cycles, and a stretch
of 16 windows without a slip let the lock detector raise locked. Tracking started, two slips dropped
lock, and the loss sent the sequence back to band search with its tries cleared, over and over.

A loss of lock during tracking, before locked is raised, now counts as a failed try, as a lock
time-out does, so the second such loss ends in CAL_FAIL. The bench then fails the calibration after
its 20 count windows.

Still open: during each false lock the trim had time to step (16 to 14 in that run), and a failed
calibration keeps that code.
