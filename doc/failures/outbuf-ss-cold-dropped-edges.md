# Output buffer: missing edges at ss, 1.71 V and -40 C

At the ss_cold crossing the buffer bench failed with "clk_out stops toggling". The first inverter output swung only from 0.37 to 1.14 V, the predriver did not reach the rails, and the outputs skipped cycles.

The self-biased inverter sits at mid-rail, and at this corner the regular nfet and pfet thresholds are both about 0.82 V, which leaves almost no overdrive for a 0.6 V input swing. Doubling the inverter and predriver widths did not help.

The self-biased stage now uses nfet_01v8_lvt (l=0.15) and pfet_01v8_lvt (l=0.35). The bench gives 50.3 % at ss_cold and 50.8 % at ff_hot.
