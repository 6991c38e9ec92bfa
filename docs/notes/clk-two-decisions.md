# clk: the count and CKR followed two separate decisions on RT

**Failure.** The first `cnt` bench (`signoff sim signoff/iwagro.toml cnt --corner tt`, zoom decks
of 14 RT phases three levels deep, down to 2.4 fs apart) at 7.62 GHz, the counter's test frequency
at tt, read offsets -14, 0, 1 and 2 and a CNT that settled 38.9 ps *after* CKR: offset_spread 16
against 0. Every sample outside a window about 0.02 ps wide, 15.9 ps before a CKVC edge, read
offset 1; at 3.0 and 4.5 GHz the zoom found offsets 1 and 2 in the same kind of window. A scratch
run of the bench's deck at 1 ps steps with RT 1.6 fs apart across it showed the two retiming flops
deciding 0.017 ps apart: cnt_sample's flop stopped taking RT on the coming edge 15.922 ps before
it, reftime's first flop only 15.905 ps before it. Between the two, the count followed the second
CKVC edge after RT and CKR the first, so the count settled 8 to -34 ps before CKR (the logic read
a ripple in flight: offsets -30 and -14) or read 2 instead of 1.

**Cause.** cnt_sample and reftime each retimed RT with a flop of their own. The two are alike, but
their outputs drive different loads, and no two flops decide at the same instant: with the 15 mV
threshold mismatch of the specification the window would be picoseconds wide, not hundredths. An
RT inside it gives a count and a CKR from different CKVC edges: a counter offset that changes from
cycle to cycle (design review R20). In the loop RT comes half a period from these edges, but
nothing in the blocks themselves kept them together.

**Fix.** One decision: cnt_sample's flop is the only one that takes RT. Its output, buffered
(RTS, a new port of cnt_sample and cnt6), goes to reftime, which drops its own input inverter and
first flop and keeps the two flops that delay RTS into CKR; CKR still rises just after the third
CKVC edge after RT. The count and CKR now follow the same edge whatever RT's phase; reftime loses
eleven transistors and cnt_sample gains two. The top level wires RTS between cnt6 and reftime (docs/interfaces.md).
