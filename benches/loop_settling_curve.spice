* Oscillator curve for running benches/loop_settling.spice alone: band 13 at tt, from the oscillator
* bench's nine points in a loop bench run at tt (development run). The loop bench writes the curve of
* its own band and corner into the run folder in place of this file.
Bfreq divider_rate 0 V = pwl(v(vctrl), 0.000, 2.365630e+09, 0.450, 2.381380e+09, 0.550, 2.384880e+09, 0.650, 2.388440e+09, 0.750, 2.391940e+09, 0.850, 2.395500e+09, 0.950, 2.399110e+09, 1.050, 2.402670e+09, 1.150, 2.406150e+09, 1.250, 2.409430e+09, 1.800, 2.427470e+09) / (16 + 8*v(m3) + 4*v(m2) + 2*v(m1) + v(m0))
