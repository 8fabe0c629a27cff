# pfdcp bench: current sweep through the filter's preset

The first pfdcp deck held the filter's input at 0.45 and 1.25 V for the untrimmed beta while the
filter's preset was still closed, as it is through the operating point of the transient runs. The
hold then pulled the middle tap of the bias block's ladder, which also sets the pump reference, and
the pump currents read 64 uA at 0.45 V and 124 uA at 1.25 V on both sides at tt instead of about
100 uA.

The current operating points now open the preset first and close it again before the transient runs. At tt the
currents read 99.9 and 99.5 uA up and 99.9 and 100.1 uA down, with beta 1.000 and 0.994.
