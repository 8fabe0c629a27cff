# PFD reset overlap too long at the high-resistance crossings

The crossing runs of pfd_pulse gave a reset overlap of 162.4 ps at ss_cold and 203.6 ps at ff_highrc, against the planned 100 to 150 ps (Guarsyn architecture, Loop). ff_hot gave 101.4 ps and ss_lowrc 131.4 ps, so the overlap spans 101 to 204 ps over the crossings. The bench itself passed, with every decision settled.

The ramp is discharged by a mirror of the PFD's constant-gm bias, whose current goes as 1/(mu R^2). High res_high_po and low temperature both cut that current, and at ff with -40 C and high resistance the ramp holds most of the overlap. The voltage across XRbias falls from 217 mV at tt to 100 mV at ff_highrc.

The width of XMramp_source cannot fix it alone. A zero-offset copy of the bench with w=5 gave 67 to 112 ps over tt, ss, ff and the four crossings, and the base width gives 101 to 204 ps, so no width puts both ends inside the window. The best copy so far feeds the bias diode from vdd through res_high_po (w=0.69 l=67) in place of the constant-gm core and the start-up, and weakens the first lag inverter to wn=1 wp=2. It gave 92.7 ps at ff, 102 to 146 ps everywhere else. That is a current of (vdd - Vgs)/R, which follows R only once and no longer follows the mobility. ff then misses by 7 ps, so this is not yet a mend, and the full bench has not been run on that copy. A lag at wn=0.75 broke the gain at 100 ps of offset (errors of 30 to 60 ps).
