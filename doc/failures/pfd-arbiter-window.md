# PFD arbiter wrong at small offsets

pfd_pulse at tt printed early = 0 at +2 ps and +10 ps, where ref leads and 1 is expected.
The mutex took its requests from the flop outputs, so it had only the reset overlap (about 120 ps) to decide. Near-equal edges took longer than that, and the decision was dropped when the requests fell.
Each request is now held in a latch that is cleared only after the decision latch agrees with the grant and both flops are reset. The arbiter then resolves 1 ps at tt, ss and ff.
