# clk: the counter's sample edge came on RT's falling edge

**Failure.** When the counter's two-flop retiming of RT was cut to one flop (see
clk-sample-latency.md), the sample edge was taken straight from the flop's output. A true
single-phase clocked flop inverts, so that output fell at RT's rise and rose at RT's fall: the
counter was sampled on the wrong edge of RT. In the scratch deck at 9 GHz, tt, the offsets spread
over 0, 3, 4, 35, 52 and 60, with undefined output levels.

**Fix.** An inverter on RT at the input of cnt_sample restores the polarity (and gives the flop a
clean local edge). The sweep over 64 RT phases then gave offset 1 everywhere but a band just before
each CKV edge, where it is 2: the flop's decision point.
