# Down current sagging at the bottom of the output range

The first cp_dc runs at tt showed the down current 2.3 % low at 0.45 V against its value at 0.85 V. The cascode bias diode (w=0.5, l=6) put vcn at 1.69 V, which left the down cascodes in triode with the whole output swing on the drains of the sink devices. We widened the diode to w=1, l=2. vcn is now about 1.0 V, the sinks sit 0.23 V above ground, and the down current holds within 0.3 % over the range at every corner.
