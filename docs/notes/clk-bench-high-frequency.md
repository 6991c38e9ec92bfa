# clk: the counter bench misjudged the counter above 12 GHz

**Failure.** The first fastest-count sweeps stopped at 15 GHz (tt) and 10.5 GHz (ss) with "the
counter's value could be read at only 1 edges". The bench read the counter's own value from all
six bits just before CKV edges, keeping only edges where no bit was moving; at these frequencies
the ripple (six stage delays, 150 ps at tt, 210 ps at ss) spans two or three periods, so almost no
edge qualified. Re-read with a second method, the same runs then failed on "offset 2 at phase
0.769": the bench required offset 1 for RT anywhere from 20 to 80 % of the period, but the
retiming flop's decision point is a fixed 15 ps (tt) to 22 ps (ss) before the edge, which at 15 GHz
is 23 % of the period.

**Fix.** The origin of the count is now traced through the counter's own carries: each rise of the
top stage's output (the count reaching 0 mod 64) back through the rise of each lower stage that
caused it to the CKV edge that caused the first; all carries of a run must agree, which also
catches a missed edge. The offset rule is judged as designed: offset 1, stepping once to 2 at a
single decision point over RT's phase, wherever that point falls. Both runs then passed (tt
15 GHz: decision point 15.9 ps before the edge; ss 10.5 GHz: 21.9 ps). tests/blocks.test covers
both procedures and their error paths.
