* Held tank voltages of the oscillator noise bench: four points of one cycle at tt, band 12, 0.84 V.
* A budget run writes a file of this shape in its folder with the tank voltages at its own kicks.
.param points=4
.param vp_0=0.750 vn_0=0.595
.param vp_1=0.148 vn_1=1.154
.param vp_2=0.595 vn_2=0.750
.param vp_3=1.154 vn_3=0.148
.csparam points={points}
.csparam vp_0={vp_0}
.csparam vn_0={vn_0}
.csparam vp_1={vp_1}
.csparam vn_1={vn_1}
.csparam vp_2={vp_2}
.csparam vn_2={vn_2}
.csparam vp_3={vp_3}
.csparam vn_3={vn_3}
