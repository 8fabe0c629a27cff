* Phase errors of the pump charge bench: the charge table's, each magnitude followed by its
* opposite so that the filter stays near its tap. Cycle k carries error_k, positive when the
* divider edge comes late. A run with its own list writes a file of this shape in its folder.
.param cycles=19
.param error_1=0 error_2=50p error_3=-50p error_4=100p error_5=-100p error_6=150p error_7=-150p
.param error_8=200p error_9=-200p error_10=350p error_11=-350p error_12=600p error_13=-600p error_14=900p
.param error_15=-900p error_16=1.2n error_17=-1.2n error_18=1.5n error_19=-1.5n
.csparam cycles={cycles}
.csparam error_1={error_1}
.csparam error_2={error_2}
.csparam error_3={error_3}
.csparam error_4={error_4}
.csparam error_5={error_5}
.csparam error_6={error_6}
.csparam error_7={error_7}
.csparam error_8={error_8}
.csparam error_9={error_9}
.csparam error_10={error_10}
.csparam error_11={error_11}
.csparam error_12={error_12}
.csparam error_13={error_13}
.csparam error_14={error_14}
.csparam error_15={error_15}
.csparam error_16={error_16}
.csparam error_17={error_17}
.csparam error_18={error_18}
.csparam error_19={error_19}
