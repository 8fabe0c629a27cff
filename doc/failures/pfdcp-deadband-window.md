# pfdcp bench: samples stopped once the trim's deadband widened

With the trim's deadband at 4 estimate steps instead of one, the pfdcp bench stopped on 8 of its 20
mismatch samples at tt (`signoff sim signoff/guarsyn.toml pfdcp --corner tt --samples 20` on the
merged tree of 7ebf733, schematic). Two checks of the bench's reading caused it.

- Run 2 took three codes below and four above its centre. The band that the trim can hold in
  reaches (Deadband + 1) T/256, 8.1 ps, about two codes of 4.2 ps of lock phase either side, and
  under mismatch the centre itself can be a code or two off. Six samples then held at the first or
  last code run, which the bench rightly reads as undecided.
- The reading required the breakpoint estimate to rise at every step of the code. In one sample the
  carry from code 15 to 16 fell by 0.5 step, which the trim's binary cells can do under mismatch,
  and the bench stopped.

Fix: run 2 now takes, each side of its centre, the trim's band in codes at tt plus three
(`pfdcp.zero_window`, five each side with a deadband of 4, one run of ngspice a sample as before),
and the estimate need only rise over the codes run. Where no code lies inside the band, every
step across the target counts as a hunt, so a falling step is judged on both of its codes. The 20
samples then gave 3.21 to 11.47 ps (same command on commit ee58c85), and the clean-clone run of
c83245b gave 3.73 to 13.18 ps.
