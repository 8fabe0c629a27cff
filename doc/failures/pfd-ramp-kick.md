# PFD reset ramp kicked above the supply

In a test deck of the starved reset stage at tt the ramp rose to about 2.2 V when the detector switches closed, and the stage took 720 ps instead of the 60 ps we had sized it for.
The mirror device on the ramp was 8 um by 1 um. When its source dropped, the channel drew its charge partly from the ramp and coupled the bias node down by 0.1 V, so the current fell to a third.
We used 0.5 um for both the mirror and the bias diode, added a MOS capacitor on bias_n, and moved the current source to the bottom of the detector stack, where its source never moves.
