# TDC bench: a count read while its Schmitt input was still deciding stood for eight lost edges

**Seen.** The `tdc` designing run of seeds 404 to 808 at ss on commit 7ac4ea6 (2026-12-21 22:43
to 23:40, folder /tmp/a3new2/build/signoff/iwagro.sim.tdc/spec/tdc/ss): seed 505, deck C, cycle
52 (a fixed-interval conversion): "counter B: -8 ring edges not counted since the last reset";
over the seed P15 rose 189 times and CB stepped 197.

**Waveform read** (deck C of seed 505 run again with the counter's inner nodes saved,
/tmp/a3dbg/conv_505.sp, 2026-12-21 23:31 to 23:46; every P15 rise against every rise of the
counter's clock ckB0 and CB's increments between EN rises: equal in every cycle, 130 and 130
after the first EN rise). In the cycle before the flagged one, EN fell at 60.40 ns with P15
frozen at 0.444 V, at the upper trip point of the counter's Schmitt input. The Schmitt's output
hB then fell slowly, 0.688 V at 60.40 ns, 0.581 V at 60.70, 0.115 V at 60.80; the counter
toggled there and rippled from 3 to 4, cb2 reaching VDD/2 only at about 60.92 ns. The bench reads
the frozen state 30 ps before the next REF, at 60.897 ns, and read CB = 0 (cb0 0.000, cb1 0.011,
cb2 0.100 V). The circuit counted the edge; the read caught the ripple. A count read 4 off gives
two increments each 4 off mod 8, so the bench's running sum of increments moved by 8 for good.

**Whose is it.** At that read P15 sat part-way (the bench's mid flag), where `pd` takes counter A
(design review R7): a count read while its node is part-way is not used by the logic. The bench
excused such reads from the gap test but still took their count as the base of the next
increment. In the product the state is read at CKR, some 670 ps after the freeze, where this
ripple had ended (about 550 ps after the freeze); closer to the trip point the Schmitt takes
longer still, which is why R7 reads the other counter there.

**Fix (bench).** tdc::judge takes a count only at reads where its node is settled: at a mid read
the edges are carried, and the next settled read's count is taken against the last settled one
(test tdc-judge-mid-count). With it, the flagged cycle is no longer a lost edge; a count misread
at a settled read is still caught (twice). The sign-off's seeds (101, 202, 303) had no such read
in the run of 22:43.
