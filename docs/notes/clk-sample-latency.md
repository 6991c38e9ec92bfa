# clk: a two-flop retiming made the sampled count too late for CKR with k = 3

**Failure.** The first sampling circuit retimed RT through two flops on CKV before the sample
edge (offset 2). In the scratch decks at ss the last count bit then settled about 277 ps after the
second flop's CKV edge, that is 2 periods plus 277 ps after RT's launching edge; reftime's CKR with
k = 3 comes 3 periods plus its flop delay (about 25 ps) after that edge. At 4.5 GHz (222 ps a
period) CKR would have come about 30 ps before the count settled: the logic would read a moving
CNT at ss. k = 4 is not allowed (k is 2 or 3).

**Fix.** One retiming flop: RT already comes from instage's second flop on CKV, so it never lands
near this flop's decision point in the loop, and the extra flop bought only a metastability margin
that the loop does not need. The count now settles about one period earlier, and k = 3 leaves
margin at every corner (reftime rows of scripts/blocks.tcl). With one flop the offset is 1.
