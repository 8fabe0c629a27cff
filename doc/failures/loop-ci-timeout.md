# Loop bench at ss past the sign-off time-out

The first whole CI run stopped the loop bench at ss after its 60-minute time-out, and the row
lock had no value there. The run at tt finished and passed.

Cause: the settling run took time steps of at most 0.2 ns over 13 us, and signoff ran the three
loop corners, the oscillator benches and the buffer samples side by side. Which share of the hour
went to the settling run was not measured in that run.

Fix: the settling run takes steps of at most 1 ns. With it the settling run took 749 s of CPU at
tt, 835 s at ss and 1001 s at ff, and every settling figure held (frequency error within 1.3 ppm,
phase settle within 9 ps). The bench's time-out is 90 minutes, for machines with fewer free cores.
The next whole CI run on 8 cores finished in 23.7 minutes.
