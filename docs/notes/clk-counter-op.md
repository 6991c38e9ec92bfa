# clk: ngspice finds no operating point for the counter

**Failure.** The counter bench failed before time zero: "Timestep too small; initial timepoint",
every node nan, after gmin and source stepping. The counter has no reset, and its true
single-phase clocked flops leave nodes that only a transistor's off current holds: the DC problem
has no unique answer.

**Fix.** The design benches ramp the supply from zero in 100 ps (pwl), so the operating point is
the trivial all-zero one and the counter starts in whatever state the ramp leaves, as it does on
silicon. The bench then reads the counter's own value from its bits (just before CKV edges where
no bit moves) instead of assuming a start.
