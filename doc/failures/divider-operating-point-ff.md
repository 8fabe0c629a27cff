# Divider operating point did not converge at ff

A divider transient at ff never started. Gmin and source stepping failed and the transient operating point did not finish in 13 minutes of CPU time. The dynamic nodes of the TSPC flops have no DC path when their clocks are off, which leaves the operating point nearly singular.

The divider testbenches set rshunt to 1e10 Ohm. That adds 0.1 nA per volt to each node, far below the dynamic leakage that matters at these clock rates, and the operating point now converges at every corner.
