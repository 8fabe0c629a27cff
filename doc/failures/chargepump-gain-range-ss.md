# Pump gain range: the slowest band fell under 0.7 MHz at ss

The model bench on the fitted ss parameters (`python -m guarsyn.modelbench bandwidth --parameters
build/fit/ss/model_parameters.txt`) gave 0.691 MHz for N 24.6, band 31, lock at 1.25 V, against the
0.7 MHz minimum. The gain calibration had chosen code 7 for that case.

Cause: the range of the gain code was too short at its top. With (0.7 + 0.1 code) x 100 uA the
calibration chose code 7 in every band-31 case at ss and in three of the four at tt, so the slowest
band's Kvco at the top of the usable vctrl asked for more than 140 uA. The fastest band took code 1
or 2, so the bottom of the range was not used.

Fix: the fixed part of both pump currents is one step larger (up base 32 cells instead of 28, down
base 16 instead of 14), so the code gives (0.8 + 0.1 code) x 100 uA and code 2 is the nominal
100 uA. The gain calibration counts (8 + code) in its product, the gain register resets to 2, and
the loop benches run at code 2 (the same 40 unit cells as code 3 before).

Before the pump was changed we ran the model bench on the fitted tt and ss files with every gain
table scaled to the new codes (model, on scaled copies of those files, not kept): the eight cases gave 0.735 to 1.026 MHz at
ss and 0.921 to 1.086 MHz at tt, peaking at most 1.18 dB. The calibration's choices did not move,
because it picks codes from the count slopes. The pump bench on the new pump
(`make bench DECK=benches/cp_dc.spice CORNER=C`) gives 80.0, 99.9 and 149.6 uA up at codes 0, 2
and 7 at tt, steps of 9.96 to 9.99 %, every code within 0.12 % of its ratio and a worst untrimmed
beta of 0.0132, 0.0195 and 0.0118 at tt, ss and ff.
