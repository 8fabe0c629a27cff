# First divider cell short of current at the high-resistance crossings

The divider benches feed the divider an ideal 20 uA, but the bias block gives ib_cml from its beta multiplier, which goes as 1/R^2. bias_dc gave 20.0 uA at tt, 13.7 uA at ss_cold, 13.9 uA at ff_highrc and 29.3 to 30.0 uA at the low-resistance crossings. The oscillator's ib_vco moves the same way (34.3 to 75.0 uA against 50.1 uA at tt).

A copy of divider_counts (moduli 16 and 31, the ideal source set to the bias block's figure) failed at ss_cold with 13.7 uA:

- at 2.75 GHz modulus 31 divided by 32, and half gave 13 pulses a cycle instead of 15;
- at 2.65 GHz the ratio was 31, but half still gave 13 pulses a cycle, so the frequency counter would read low.

At ff_highrc the same copy with 13.9 uA counted exactly at 2.65 GHz, above the 2.545 GHz that the oscillator reaches there.

The oscillator reaches 2.62 GHz at ss_cold with the bench's 50 uA and 2.67 GHz with the bias block's 34.3 uA (a copy of the vco bench, bands 0, 1, 30 and 31), so the band search can probe a frequency where the count is lost. That is the case of R7 in the design review.

The current has a window, so the mirror ratio cannot simply grow. At ss_lowrc and 2.75 GHz the same copy counted exactly with 30 uA and gave no div_clk edge at all with 45 uA. With 17.3 uA at ss_cold it counted exactly at 2.65 and 2.75 GHz. The proposed mend is to take the divider current from a reference that follows R only once, such as a mirror of the pump reference (ib_cp is 8.65 to 10.77 uA over the crossings, so twice ib_cp gives 17.3 to 21.5 uA). That is a change to the bias block and to the top level, and it has not been tried on transistors.

Fix: ib_cml now comes from the pump reference. A second branch beside XMcp (two copies of it on two of XRcp's resistors in parallel) is driven by the same amplifier output, so its source sits at cp_source and it carries twice ib_cp. The nb mirror XMcml was removed. The port list is unchanged and the top level already routes ib_cml to the divider, so no other file changed. bias_dc now prints the ratio ib_cml / ib_cp and fails outside 1.9 to 2.1, and it prints the time in which ib_cml reaches 90 % of its final value on the supply ramp.

bias_dc before and after (`scripts/rundeck.py benches/bias_dc.spice C`), schematic:

| corner | ib_cml before (uA) | ib_cml after (uA) | ib_cml / ib_cp | start-up before, after (us) | ib_cml start-up (us) | disabled output current before, after (nA) |
|---|---|---|---|---|---|---|
| tt | 20.04 | 20.00 | 2.00 | 1.16, 1.10 | 0.96 | 0.031, 0.030 |
| ss | 20.13 | 16.08 | 2.00 | 1.27, 1.21 | 1.03 | 0.73, 0.82 |
| ff | 20.41 | 25.12 | 2.00 | 1.06, 1.01 | 0.92 | 0.022, 0.020 |
| ss_cold | 13.71 | 17.30 | 2.00 | 1.18, 1.13 | 1.03 | 0.019, 0.017 |
| ff_hot | 29.30 | 21.17 | 2.00 | 1.20, 1.14 | 0.96 | 1.07, 1.24 |
| ss_lowrc | 30.02 | 21.54 | 2.00 | 1.27, 1.20 | 0.99 | 0.73, 0.82 |
| ff_highrc | 13.92 | 18.78 | 2.00 | 1.02, 0.98 | 0.95 | 0.022, 0.020 |

Every other figure of the bench (ib_cp, ib_vco, ib_amp, the vset taps, idd, the disabled supply current) read the same to four digits before and after. Note that ib_cml now spans 16.1 to 25.1 uA, with its ends at ss and ff rather than at the crossings, because vref follows vdd.

The divider was then run from the bias block in a copy of divider_counts whose ideal source was replaced by the bias block (kept as `benches/divider_bias.spice`), with the bias bench's receivers on the other outputs and 20 fF of wire on ib_cml. The copy also fails when a ratio is more than 0.05 off the modulus or half gives other than floor(N/2) pulses a cycle. Every run below counted 16, 19, 24, 29 and 31 exactly with 8, 9, 12, 14 and 15 half pulses a cycle.

| corner | fin (GHz) | ib_cml in the divider (uA) | ib_cml / ib_cp | delay at 24 (ps) |
|---|---|---|---|---|
| tt | 2.4 | 20.04 | 2.005 | 490.9 |
| ss | 2.75 | 16.11 | 2.004 | 653.7 |
| ff | 2.75 | 25.17 | 2.005 | 357.8 |
| ss_cold | 2.65 | 17.42 | 2.014 | 673.5 |
| ss_cold | 2.75 | 17.42 | 2.014 | 672.6 |
| ss_lowrc | 2.75 | 21.60 | 2.006 | 600.7 |
| ff_highrc | 2.65 | 18.81 | 2.004 | 403.7 |

divider_counts itself, unchanged with its ideal 20 uA, still counted exactly at tt and 2.4 GHz (delay 491.3 ps).

Both checks fail when broken. The same divider copy with the old bias block at ss_cold and 2.75 GHz (ib_cml 13.79 uA) counted 20 for 19, 30 for 29 and 32 for 31, with 7, 12 and 13 half pulses a cycle, and exited with status 1. bias_dc with one of the two resistors of the new branch left out read a ratio of 1.08 at tt and exited with status 1.

The divider current fell by 20 % at ss and rose by 23 % at ff, and the loop bench figures and the model fits were made with the old bias, so they must be run again. Mismatch between the two branches was not run, and the current at which the count is lost at ss_cold lies somewhere between 13.8 and 17.4 uA.
