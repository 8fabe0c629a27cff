Oscillator frequency in a run of bands at the middle of the control range

.include ../blocks/vco.spice
.include ../blocks/coil.spice
.include vco_fixture.spice

.param band_first=0 band_last=31 band_step=1 points=1
.param t_start=70n t_settle=4n t_release=5n t_window=6n t_edge=50p t_max=7p swing_min=0.5

* ONE OSCILLATOR PER CONTROL VOLTAGE
Vtune4 tune4 0 0.85
X4 vdd tune4 band4 band3 band2 band1 band0 fixture

.include vco_measure.spice
.end
