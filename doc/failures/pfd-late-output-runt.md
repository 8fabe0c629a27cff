# PFD lost the later output at large offsets

With a pfet-starved detector, pfd_pulse at tt failed at +100 ps and +1 ns because dn never crossed mid-rail.
While the earlier flop was set, the node between the detector switches charged to the supply. When the later flop set, that charge was dumped on the ramp and the reset arrived before the later output had risen, which is a dead zone.
We changed the detector to two nmos stacks in swapped order with the current source at the bottom. The charge shared at closing is then the same whichever input leads, and the overlap no longer depends on the sign of the offset.
