# Bias start-up held a low-current state at -40 C

An ff run of the bias testbench (bias_dc, ff, -40 C) passed its operating point at 51 uA on ib_vco, but the 1 us supply ramp ended at 17 uA and the bench failed. It appeared once the start-up pull-up had been shortened to l=10 for the model fault at ss. The kick node stayed high because the sense device (w=2 l=0.5) could not sink the stronger pull-up at that partial current, so the kick transistor kept feeding pb into nb and held a second state.

The sense device was made a copy of XM1, so its current follows the core, and the pull-up went to l=15. A one-off run at ss with -40 C then stuck at 1.2 uA with pb and nb shorted through the kick transistor, because the PMOS and NMOS diodes in series took the whole 1.71 V. The kick transistor now pulls pb to vss instead of to nb. After these changes bias_dc starts within 1.3 us at tt, ss, ff and at the ss -40 C and ff 105 C crossings, and it still fails when the kick transistor is removed.
