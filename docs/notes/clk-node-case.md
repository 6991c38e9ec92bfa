# clk: reftime's RT inverter and first flop shared a node

**Failure.** After reftime gained its RT input inverter, the bench at ss showed CKR as RT
inverted, 2 periods late. A probe of the cell showed the first flop's output following the
inverter's output with no delay: the inverter's output was named `r1` and the first flop's output
`R1`, and SPICE node names are case-blind, so both were one node, shorted across the flop.

**Fix.** The inverter's output is `rtb`. Every leaf of this block was checked for node names that
differ only in case (none left).
