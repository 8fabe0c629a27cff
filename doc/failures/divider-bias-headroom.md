# Divider bias mirror and CML tails out of headroom

The first operating point of the divider counts testbench at tt showed the 20 uA reference diode at 0.28 V, a Vsg of 1.52 V. The pfet_01v8 at l=1 needs that much for 20 uA, so its mirror copies sat in triode. The mirror devices are now w=8 l=0.5, which brings the diode to 0.66 V.

With that fixed, the clock bias of the CML cell came out at 1.74 V. The replica was a clock device stacked on the tail diode, so the tail node sat a whole Vgs above ground and left no room for the data pair. The replica now sits on a res_high_po that sets the tail nodes near 0.35 V, and the data and clock devices are nfet_01v8_lvt.
