# Tracking never started at 23.99

The first nearby word for tracking kept the commanded high byte and put 0x8421 in the low half. In the
sequence bench at NINT 23, FRAC 0xFD70A4 the tracker's coverage flag stayed low, so the estimate and
the trim held and the sequence sat in tracking until its 32768-cycle time-out.

A scan of the phase over 1023-cycle windows showed why: with the low half 0x8421, 50 of the 256 high
bytes leave some of the 256 fine phase bins unvisited, 0xFD among them. Other low halves tried in the
same scan (0x8521, 0x4221, 0x9E37, 0x3C6F) missed 42 to 47 high bytes.

The low half is now 0x8001. The word is then within 2^-24 of an odd multiple of 1/512, so its phase
steps through 512 evenly spaced points and every fine bin is visited twice in 512 cycles, for every
high byte. The same scan finds no miss, and the bench locks at 23.99 after 8079 reference cycles.
