# Oscillator did not start at ss in the top band codes

The first full run of benches/vco.spice at ss stopped with "band 30 point 0 does not oscillate": the tank swing was still below a nanovolt when the first window closed. The same bands started at tt.

At 1.71 V and 105 C the tail mirror sat in triode (0.22 V across it against a 0.24 V saturation voltage), so the pair carried only about 2.5 mA and its gm was 15.6 mS. With all 31 bank units on, the coil at 2.1 GHz and the switch resistance leave little margin over that, and the start-up growth was too slow to show in the window.

We widened the NMOS pair from 30 to 50 um, the PMOS pair from 200 to 300 um and the mirror fingers from 20 to 30 um. The tail now keeps 0.31 V against a 0.20 V saturation voltage at ss, the pair gm rises to about 21 mS, and every band starts at every corner.
