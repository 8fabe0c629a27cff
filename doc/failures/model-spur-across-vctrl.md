# Spur at ss past the row with the loop locked at 0.45 V

The spur sweep judged each word only where the band search landed it, between 0.61 and 1.02 V of
vctrl over the three corners. After lock the temperature moves vctrl across the whole usable 0.45 to
1.25 V, so the sweep now also locks its worst word at both ends, in the band where that word landed,
with the band's curve moved as the bandwidth cases move theirs (tracking on, trim held). Each case
prints a comment line with its lock point, and `spur_dbc` is the worst of all of them.

With the charge table as run, the end cases missed the row at ss.

## Figures

Worst fractional spur (dBc, model, worst word 0x004000, harmonic 1 unless named). Before is the
table as run, from the fitted files of the model bench on commit 49ef75f at tt and ss and from
the ff logs of the after run refitted by the fit of 49ef75f. The sweep with the end cases was run on
those files by `build/venv/bin/python -m guarsyn.modelbench spurs --parameters FILE` at commit
b9260a2. After is the model bench at b9260a2, with the table rebuilt from its run order
(`doc/pump-charge.md`, section Table in its run order): `build/venv/bin/python -m guarsyn.loopbench
model --corner C --folder build/fit/C` at tt and ss, and `signoff sim signoff/guarsyn.toml model
--corner ff` at ff, where the first command stops on the PFD fit.

| corner | band, landing vctrl (V) | landed, before | 0.45 V, before | 1.25 V, before | landed, after | 0.45 V, after | 1.25 V, after |
|---|---|---|---|---|---|---|---|
| tt | 12, 0.840 | -46.8 | -49.7 | -52.1 | -47.7 | -51.6 | -54.0 |
| ss | 5, 0.663 | -45.3 | -44.8 | -45.5 | -46.3 | -45.6 | -47.2 |
| ff | 19, 0.715 | -48.4 | -49.2 (harmonic 3) | -51.8 (harmonic 2) | -48.9 | -49.0 (harmonic 3) | -50.8 (harmonic 2) |

So with the table as run the row misses at ss by 0.2 dB at 0.45 V, and with the rebuilt table it
is met at every corner, by 0.6 dB at ss, again at 0.45 V. The other word near the row, 0x000400,
locked at the same ends on the after files gives -52.6 and -55.2 dBc at tt, -46.2 and -48.2 at ss
and -50.6 and -52.1 at ff (0.45 and 1.25 V, `modelbench.measure_word` outside the bench), so the
sweep's worst word stands for both. The sweep's two added runs cost 2 to 4 s
of CPU a corner (model spur runs of 8.0, 9.0 and 10.9 s at tt, ss and ff against 5.8 and 5.3 s at
tt and ss before).

## How firm the margin is

The pass at ss rests on the rebuilt table, and the memory stretch, the one run of the quantizer's
own sequence on transistors, fits the rebuilt table worse than the table as run at every corner
(`doc/pump-charge.md`). A table rebuilt with half the settled memory ratio fits the ss stretch best
(0.107 fC rms left against 0.138 as run and 0.148 rebuilt) and gives -45.8, -45.2 and -46.3 dBc at
ss landed, at 0.45 V and at 1.25 V (model bench's spur sweep on that file, outside the fit). By
that estimate the margin at ss is about 0.2 dB. The ten-cycle run at ss, on the other hand, agrees
better with the rebuilt table on its 1.3 to 2.1 ns windows (1.34 % against 1.70 %), so the truth
near zero phase error lies between the two tables and is not settled by these runs.

## Under sign-off's ngspice settings, and the step control of the charge runs

The figures above come from the model bench outside sign-off at tt and ss. Under
`signoff sim signoff/guarsyn.toml model --corner ss` on commit 59167cc, whose ngspice starts with
sign-off's own settings, the same sweep gives -46.0, -45.0 and -46.3 dBc at ss landed, at 0.45 V
and at 1.25 V, so the row is met there with no margin left.

We then tried the pump charge deck with its time step set by truncation error (trtol 0.5, steps up
to 100 ps) in place of the 10 ps cap, for the CPU. Against runs with 2.5 ps steps, the middle tap's
19 cycles moved by at most 0.062 fC at ss (0.056 with the cap) and 0.066 fC at tt (0.075), and the
memory stretch at tt by 0.030 fC rms (0.049), in plain ngspice. The same sweep under
`signoff sim` at ss on that tree (merge of 59167cc with the change) gave -45.5, -43.3 and -44.3 dBc,
with the taps' steps moved by -0.03 to +0.02 fC and their bends by up to 0.06 fC. So changes
smaller than the charge runs' own numerical error move the ss spur at the 0.45 V end by 1.7 dB.
The change was taken back and the cap stays.

The row is met on the tables as the fit makes them, and we record that its margin at ss is inside
the fit's numerical accuracy. The lever stays the pump and PFD's charge curve within about 350 ps
of zero phase error.

## Block changes

No change to `blocks/chargepump.spice` or `blocks/pfd.spice` was tried, because the row is met at
tt, ss and ff with the end cases on the rebuilt table. If the rebuild is withdrawn, the row misses
at ss at 0.45 V, and the lever is the pump and PFD's charge curve within about 200 to 350 ps of zero
phase error, whose bend (`pump_bend_fc`) is -0.53 to -0.91 fC at ss after the rebuild and -0.33 to
-0.71 fC as run.
