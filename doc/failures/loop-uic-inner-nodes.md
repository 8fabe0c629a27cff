# Ten-cycle run: no first time step from uic

The ten-cycle run was to start with uic from the blocks' own operating points, with .ic on every
node that the block decks (bias and pump with the filter, oscillator, divider and counter, PFD and
output buffer) report at the corner. At tt the transient stopped at its second time point with
"Timestep too small" (time 1.0e-14 s), first at `xtop.xcp.vabp`. Leaving out the .ic of one block
moved the message to another block (the PFD's `ref_clk`, a divider body node) but never cleared
it. Each block deck alone started from its own values with uic.

Likely cause, not confirmed by a run: the kit's MOS models carry inner nodes (body, drain-body,
source-body, source and drain) that exist only after device set-up, so .ic cannot name them (ngspice
warns "IC on non-existent node" and drops the value). With uic they start at 0 V, which
forward-biases the body junction of every PMOS device whose source sits near vdd. The whole deck has
about 3500 such nodes against about 600 nodes that .ic can set.

A second attempt held every node at the block values through the operating point instead (.ic
without uic). It failed the same way until the coil's inner node was left free: holding it with a
tank kick put a conflicting voltage across the winding's inductance.

Fix: the deck starts from an operating point in which every node of the blocks is held at its
block value, except the coil's inner nodes. The operating point then only solves the devices' inner
nodes and converges at once. The tank is held balanced, so the coil carries no current, and
opposite offsets of 50 mV on the varactor gates kick the oscillator through their coupling
capacitors.
