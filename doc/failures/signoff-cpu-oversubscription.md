# Sign-off CPU doubled by its own load

The clean-clone sign-off run of a63fa9a used about 32,000 s of CPU, and the model bench alone took
3,503 s at tt. The same bench at tt under `signoff sim`, on the same machine with three or four
other ngspice runs beside it, took 1,385 s, with the same decks and figures. The loop bench's
settling run took 2,715 s at tt in that CI run and 1,318 s when run alone at tt in plain ngspice
(17.4 us simulated in both).

Cause: oversubscription. Sign-off hands out one slot a core and counts a command bench as one
slot, while the model bench kept four ngspice runs going and the loop bench three. With eight
slots the machine carried 15 to 25 runs at once. The CPU time of each run then grows, not only its
wall time. One pump pulse deck took 27.7 s of CPU alone, 30 to 32 s with 11 other runs beside it,
and 41 to 42 s with 26 others (24 copies at once on 8 cores). The fit decks of a model bench run at
a load of about 16 took 1.6 to 1.9 times their CPU at a load of 4 (loaded oscillators 86 against
46 s, divider 305 against 162 s).

Fix, first try: the model fit ran one ngspice at a time and at a lower priority (nice 10), the
loop bench's block fits at the lower priority too, and the CI run gave sign-off one slot more than
the cores, because the loop bench's three corners otherwise wait behind the buffer bench's 23 short
runs. In the clean-clone run of 25790f8 the three loop corners started together, but the run still
carried 13 to 17 processes for its first 35 minutes, the settling runs took about 50 minutes of CPU
each (about 25 on a quiet machine), and the model benches, starved by the loop benches, passed
their 60-minute time-out at every corner. The machine behaves as if its eight cores shared fewer
execution units: past about four busy runs every run slows, whatever its priority.

Fix: the model fit runs two ngspice at a time again, at normal priority, with a 90-minute
time-out. The loop bench keeps its block fits at the lower priority, beside its ten-cycle and
settling runs. Every CPU figure in `README.md` names the run that made it, since the same decks
read up to twice as long on a loaded machine.

Fix, third try: a slot a core for every ngspice run of the loop and model benches
(`benchkit.ngspice_slot`). The slots are lock files in build/ngspice-slots that all benches of
the sign-off share, so the loop and model benches of the three corners never start more ngspice
runs than the machine has cores; a run waits for a free slot instead. The loop bench's block
fits, which are off its longest path, take a slot only while another one stays free. The decks
that signoff runs itself (oscillator and buffer benches) are not counted. A measurement in a
development run on this machine: one settling deck over 0.4 us took 57 s of CPU with one other
run beside it, and 65 to 75 s with seven copies of itself and one other run beside it (eight
runs on eight cores). Oversubscription, not the number of busy cores alone, doubled the CPU.
