# Start-up pull-up aborted the ss run

The bias testbench at ss stopped before the operating point with a BSIM4 fatal error (Pclm negative) on the start-up pull-up, a pfet_01v8 of w=0.42 and l=20. The kit's model bin for that length gives an invalid parameter set at the ss corner. The pull-up is now l=15, which a small deck checked at tt, ss, ff and both crossings. It sets about 0.7 uA at tt.
