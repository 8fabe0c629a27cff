# TSPC cell followed its clock instead of dividing

In the first transient of the divider at tt, cell 2 toggled its output on every clock edge and the ratio was wrong. The clocked PMOS of the first TSPC stage was at the top of the pull-up stack. When qb fell during the clock-high phase, the logic PMOS joined the charged stack node to x1, which rose to about 0.75 V and slowly discharged the second stage.

The clocked PMOS now sits next to x1 in both flops of tspc23, with the logic PMOS above it. The divider then counted every modulus at tt.
