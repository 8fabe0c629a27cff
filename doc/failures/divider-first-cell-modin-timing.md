# First cell caught modin late at ss and 2.75 GHz

The first cut of cml23 followed the usual 2/3 cell: an end-of-cycle latch sampled modin AND q in the low clock phase that ends 1.5 input periods after the output rises. At ss with a 2.75 GHz input and modulus 31, modin from cell 1 arrived about 430 ps after the tank edge, through the converter and the TSPC mod flop. The latch missed that window and caught the pulse one output cycle later, with 15 ps to spare before modin fell. The count was still 31, by luck.

The swallow latch now samples modin in the high phase just before the next output rise, two input periods after the launching edge, and holds the output low at that rise. A second latch copies the swallow state so that it clears itself after one period. The same run now leaves about 120 ps of slack on modin.

A series switch for modin AND p in the set branch of that latch was too slow. Its stack nodes charged up while it was off, and the capture took 200 ps after the switch turned on. A steal device on the reset side, driven by NAND(modin, p), replaced it.
