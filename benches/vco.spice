Oscillator frequency in every band at nine control voltages

.include ../blocks/vco.spice
.include ../blocks/coil.spice
.include vco_fixture.spice

.param band_first=0 band_last=31 band_step=1 points=9
.param t_start=70n t_settle=4n t_release=5n t_window=6n t_edge=50p t_max=7p swing_min=0.5

* ONE OSCILLATOR PER CONTROL VOLTAGE
Vtune0 tune0 0 0.45
Vtune1 tune1 0 0.55
Vtune2 tune2 0 0.65
Vtune3 tune3 0 0.75
Vtune4 tune4 0 0.85
Vtune5 tune5 0 0.95
Vtune6 tune6 0 1.05
Vtune7 tune7 0 1.15
Vtune8 tune8 0 1.25
X0 vdd tune0 band4 band3 band2 band1 band0 fixture
X1 vdd tune1 band4 band3 band2 band1 band0 fixture
X2 vdd tune2 band4 band3 band2 band1 band0 fixture
X3 vdd tune3 band4 band3 band2 band1 band0 fixture
X4 vdd tune4 band4 band3 band2 band1 band0 fixture
X5 vdd tune5 band4 band3 band2 band1 band0 fixture
X6 vdd tune6 band4 band3 band2 band1 band0 fixture
X7 vdd tune7 band4 band3 band2 band1 band0 fixture
X8 vdd tune8 band4 band3 band2 band1 band0 fixture

.include vco_measure.spice
.end
