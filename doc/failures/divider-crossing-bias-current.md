# First divider cell short of current at the high-resistance crossings

The divider benches feed the divider an ideal 20 uA, but the bias block gives ib_cml from its beta multiplier, which goes as 1/R^2. bias_dc gave 20.0 uA at tt, 13.7 uA at ss_cold, 13.9 uA at ff_highrc and 29.3 to 30.0 uA at the low-resistance crossings. The oscillator's ib_vco moves the same way (34.3 to 75.0 uA against 50.1 uA at tt).

A copy of divider_counts (moduli 16 and 31, the ideal source set to the bias block's figure) failed at ss_cold with 13.7 uA:

- at 2.75 GHz modulus 31 divided by 32, and half gave 13 pulses a cycle instead of 15;
- at 2.65 GHz the ratio was 31, but half still gave 13 pulses a cycle, so the frequency counter would read low.

At ff_highrc the same copy with 13.9 uA counted exactly at 2.65 GHz, above the 2.545 GHz that the oscillator reaches there.

The oscillator reaches 2.62 GHz at ss_cold with the bench's 50 uA and 2.67 GHz with the bias block's 34.3 uA (a copy of the vco bench, bands 0, 1, 30 and 31), so the band search can probe a frequency where the count is lost. That is the case of R7 in the design review.

The current has a window, so the mirror ratio cannot simply grow. At ss_lowrc and 2.75 GHz the same copy counted exactly with 30 uA and gave no div_clk edge at all with 45 uA. With 17.3 uA at ss_cold it counted exactly at 2.65 and 2.75 GHz. The proposed mend is to take the divider current from a reference that follows R only once, such as a mirror of the pump reference (ib_cp is 8.65 to 10.77 uA over the crossings, so twice ib_cp gives 17.3 to 21.5 uA). That is a change to the bias block and to the top level, and it has not been tried on transistors.
