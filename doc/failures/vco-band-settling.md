# Frequency still drifting when a band was measured

The first full runs of benches/vco.spice gave overlaps that alternated between odd and even band codes, and band 16 read 0.7 MHz low at tt against a run with long settling. The frequency kept rising for tens of nanoseconds after every change that turned bank cells off.

The switch nodes of a cell that turns off must charge to vdd before their junction capacitance settles. In the first cut they charged through 120 kOhm a unit from a minimum-size inverter that could not supply the larger cells, and they discharged through the same resistors when a cell turned on. A 60 kOhm tail filter and a 1.9 pF decoupling cap on the varactor bias added slow tails after start-up as well.

The cell now has a pull-up PMOS scaled with the cell, 30 kOhm a unit, and a 1 um pull-down a unit, the tail filter is gone and the varactor bias divider is stiff enough to need no cap. The bench waits 4 ns plus 5 ns for each doubling of the released units before its window. Against long-settling runs the remaining error is below 0.2 MHz, and the overlap now varies by about 1 point between codes.
