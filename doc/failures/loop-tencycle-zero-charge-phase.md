# Ten-cycle run at tt: one up correction of the wrong sign

The clean ten-cycle run at tt (`build/tencycle/final/tt`) counts every cycle right and judges four
up and three down corrections, but one up correction, at +36.8 ps, carries -0.14 fC, so
tencycle_ok is 0 and the loop bench would print locked = 0.

Cause: the forced moduli give one designed up correction only. Their phase errors at the ten
reference edges are 0, 0, 0, -5, 0, +5, 0, 0, -1 and -3 periods. The other judged up corrections
(+36.8, +64.2 and +70.9 ps) are the loop's response to the down pulse of the enable: the pump is
enabled 2 ns before the first aligned edge while the PFD's down flop is still set from the
pre-roll, which puts -210 fC into the filter in the first cycle. These errors lie where the pump's
net charge is small. The pump delivered -2.2 and -3.0 fC at +5.4 and +14.2 ps, -0.14 fC at
+36.8 ps and +1.29 fC at +64.2 ps, so right after a large pulse its zero-charge phase sits near
+37 ps, above the 30 ps judging limit. The up and down currents in the same run are 93.8 and
96.9 uA, so the current mismatch explains only about 0.4 fC of this.

At ss (`build/tencycle/final/ss`) the run fails the same way on two up corrections, +36.0 and
+63.0 ps with -0.21 and -0.20 fC. At ff all four judged up corrections (+45.1, +76.1 and +81.5 ps
and the +5 period cycle) carry charge of the right sign.

Fix: the pump is enabled 1 ns after the first aligned edge, so the bench gives no pulse of its own,
and the forced list 24, 24, 19, 29, 29, 19, 24, 23 is kept and followed by a ninth word, 28, whose
+3 period error is the second designed up correction. The runs at tt, ss and ff
(`build/tencycle/mine/C`) then judged two or three up and two down corrections, none wrong.

The pump's zero-charge phase of about +37 ps right after a large pulse is left as found. It
belongs to the PFD and pump static phase error, whose bench is not built yet.
