# Up switches used up the headroom of the up source

At tt with out at 1.25 V, the up_source node reached 1.52 V in the cp_dc bench, which left the up units 0.28 V of drain voltage before the 90 mV lower supply of ss. The regular-threshold PMOS steering switch (w=4, l=0.15) and the enable transmission gate in series dropped about 0.5 V at 100 uA. We moved the steering switches to pfet_01v8_lvt (w=10, l=0.35) and widened the static enable gate (PMOS w=20, NMOS w=6). The same point now reaches 1.34 V, and the up current stays within 1.4 % of its 0.85 V value at ss.
