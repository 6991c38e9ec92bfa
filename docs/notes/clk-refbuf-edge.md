# clk: reference buffer edges too slow with minimum devices

**Failure.** A first refbuf of two inverters of 2 and 4 fins gave REF edges (10-90 %) of 22 ps
rise at tt and 34 ps at ss into 1 fF of wire plus 2 fF of inputs, against 15 ps.

**Fix.** 6/5 fins in the first inverter and 18/14 in the second: 8.7 ps rise at tt and 12.4 ps at
ss (blk_refbuf through scripts/blocks.tcl, 100 ps REFIN edges). The power stays under 1 uW at
250 MHz, against 0.1 mW.
