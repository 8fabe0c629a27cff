Oscillator frequency in a run of bands at both ends and the middle of the control range

.include ../blocks/vco.spice
.include ../blocks/coil.spice
.include vco_fixture.spice

.param band_first=0 band_last=31 band_step=1 points=3
.param t_start=70n t_settle=4n t_release=5n t_window=6n t_edge=50p t_max=7p swing_min=0.5

* ONE OSCILLATOR PER CONTROL VOLTAGE
Vtune0 tune0 0 0.45
Vtune4 tune4 0 0.85
Vtune8 tune8 0 1.25
X0 vdd tune0 band4 band3 band2 band1 band0 fixture
X4 vdd tune4 band4 band3 band2 band1 band0 fixture
X8 vdd tune8 band4 band3 band2 band1 band0 fixture

.include vco_measure.spice
.end
