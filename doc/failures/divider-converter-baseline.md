# Divider delay depended on the modulus

The divider sequence testbench at tt counted 29.012, 18.988 and 24.012 input periods where 29, 19 and 24 were commanded. The converter input was AC-coupled with a time constant near 1 ns, and each swallow of the first cell shifted its baseline, so the converter delay moved between 154.8 and 160.0 ps with the recent p bits. The retime flop passed that straight to div_clk.

The converter now has two paths. The AC-coupled one is fast and clocks the TSPC cells. A DC-coupled path through source followers is slower but independent of the pattern, and it clocks the retime flop and drives half. The same testbench now gives every count within 0.0005 input periods at tt. At ss and 2.75 GHz the spread is still 0.006 periods (2 ps), from incomplete settling in the CML latches and the followers.
