# Trim stepped the wrong way at 24.6

With beta 0.97 (nulling code 19) the sequence bench at FRAC 0x99999A ended with trim_up at 12 and
still falling. Tracking and trim were held only for words whose low 16 bits are zero. 0x99999A has
nonzero low bits, but its phase visits five points (0.6 a cycle) and drifts by 2^-24 in five cycles.
The accumulated error then sits on a grid 0.2 period wide, every estimate between two grid points
agrees with the arbiter, and the estimate stays wherever it was left. It read +4/256 while the loop's
breakpoint was near -5/256, so every vote asked for less up current.

The tracker now keeps a map of the 256 fine phase bins over 1024 division cycles and raises covered
only when every bin was seen. The estimate and the trim move only while covered is high, so any word
that leaves the estimate blind holds both, whatever its bits. The same case then ends at trim 18 with
a mean phase error of 3.0 ps.
