# clk: sampling a ripple counter with one sample edge, or with a mismatched delay line

**Failure.** The first counter draft sampled the six ripple bits with a chain of sample edges
delayed by plain inverter pairs (one pair a bit). At 4 GHz, tt (scratch deck of cnt6, 18 samples)
the latched counts were off by 0, -2 and -6 as well as the expected offset: mixtures of old and new
bits. The inverter pair delayed the sample edge by 14 ps a bit, the ripple moved 24.5 ps a bit
(each stage drives its 1 fF wire, the next stage's clock and the sampler), so by bit 5 the sample
edge ran 50 ps ahead of the carry it had to wait for. A single sample edge for all bits is no
answer either: the ripple through six stages takes 150 ps at tt and 230 ps at ss, more than one
period at 9 GHz.

**Fix.** Each bit slice (cnt_bit) carries its own sampler and a replica of its carry path (the
clocked 2-stack pull-down and the output pull-up, into the same 1 fF wire between slices), which
passes the sample edge to the next slice. The sample edge of bit k then lags bit 0's by k stage
delays, as the carry does, at every corner; since the replica drives the same slice-to-slice wire,
doubled wire loads should slow both alike (that study is not run yet). Measured in the scratch
decks (first transitions of each bit after a CKV edge): replica 24.4 ps a stage against the
ripple's 24.6 ps (tt, 4 GHz), 35.0 against 36.8 (ss, 4.5 GHz, bits 0 to 4), 17.3 against 17.1
(ff, 9 GHz); every sample then held the single offset.
