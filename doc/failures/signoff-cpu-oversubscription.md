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

Third try, measured and taken back: a slot a core for every ngspice run of the loop and model
benches, lock files in build/ngspice-slots that all benches of the sign-off shared, so that the
loop and model benches of the three corners never ran more ngspice at once than the machine has
cores (the decks that signoff runs itself were not counted). In a development run on this machine
one settling deck over 0.4 us took 57 s of CPU with one other run beside it and 65 to 75 s with
eight runs on eight cores, so the slots promised to keep each run near its quiet CPU. The
clean-clone run of 83a9a16 with the slots took 81 minutes and 28,038 s of CPU, SIGNOFF OPEN. The
loop bench's runs took as much CPU as in the run of 25790f8 without slots (settling 3,044, 2,945
and 3,520 s against 2,864, 2,673 and 3,260 s; ten cycles 1,414, 1,392 and 1,490 s against 1,430,
1,380 and 1,536 s), and the third settling run waited 12 minutes for a slot, which made the
sign-off 10 minutes longer. The settling run also took 2,862 s at tt under
`signoff sim signoff/guarsyn.toml loop --corner tt` with at most two other ngspice runs beside
it, so its CPU is its own and not the machine's load. The slots were taken out again.

The settling run's CPU alone quoted above (1,318 s) came from plain ngspice. Sign-off starts
ngspice with its own settings (its .spiceinit sets `ngbehavior=hsa`), and with them the first
0.4 us of the same settling deck took 62 s against 51 s in plain ngspice, side by side
(development runs). The loop and model figures are those of sign-off's settings, so its CPU is
the one to budget.

## Fourth try: the KLU solver, and the load measured

Every deck of the loop and model benches but the settling run used ngspice's default sparse
solver. With KLU, one pre-roll of the ten-cycle deck at tt took 76 s of CPU against 97 s, the two
side by side, and printed the same oscillator frequency and control voltage to the digit. The model
bench at tt took 625 s against 702 s, the two side by side with two ngspice runs each. Its fitted
parameters and rows agreed within 0.03 % (the arbiter delay 770.7 against 770.5 ps, the largest
move), and the spur sweep printed the same levels. The buffer and oscillator benches under
`signoff sim` at tt printed the same figures as the CI run of 95485cf. These were development runs
with sign-off's ngspice settings, on the tree of cf09194 and its parent. KLU now comes from the
sign-off's header (`[spice] options`) and from the header of runs outside sign-off.

The same pre-roll deck run 4, 8 and 16 times at once took 58 to 74 s, 96 to 105 s and 86 to 98 s
of CPU a run. So the runs slow each other from about four busy cores up to eight, and more runs
than cores cost no more CPU each. The sign-off keeps more than eight runs going for most of its
length, so its CPU is that of a full machine, about 1.5 times that of a quiet one. A sign-off held
to four runs at once would spend about a third less CPU but take about a third longer.

With KLU, the clean-clone runs of cf09194 and 8006dc2 took 9,158 and 10,667 s of CPU and 27 and 29
minutes of sign-off, on one machine an hour apart. The run of 95485cf without it took 20,393 s and
51 minutes on the machine of its landing. Most of that difference is the machine's, so the budget,
which holds on the slower machine, stays open (`cpu_budget`).

## Fifth try: the pump charge runs' time step

The pump charge deck (three table runs and the memory stretch at every corner of the model bench,
of its fault rerun and of the loop bench's block fits) takes a step of at most 10 ps. With trtol
0.5 and steps up to 100 ps it read every cycle as closely against 2.5 ps steps and took about 60 %
of the CPU (25.5 against 41 s for the middle tap at tt, 37 against 58 s at ff, plain ngspice runs
on the base fits of 49ef75f), about 750 s of CPU in a sign-off. It moved the model's spur at ss at
the 0.45 V end from -45.0 to -43.3 dBc, because that row has no margin left there
(`doc/failures/model-spur-across-vctrl.md`), so it was taken back.
