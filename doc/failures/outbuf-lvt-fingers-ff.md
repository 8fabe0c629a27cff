# Output buffer: lvt model check fails at ff with 2 um fingers

The buffer bench stopped at ff before the transient started. ngspice reported "Pclm = -0.0755 is not positive" for the nfet_01v8_lvt bin of the CML pair (w=4, nf=2, l=0.15) and aborted the run.

The lvt model bin that holds 2 um fingers at minimum length has a negative Pclm at ff, and BSIM4 treats that as fatal. Other finger widths from 1.5 to 7 um pass the check at tt, ss, ff, ss_cold and ff_hot.

The pair now uses 3 um fingers (w=6, nf=2), and the same rule holds for every lvt device in the block.
