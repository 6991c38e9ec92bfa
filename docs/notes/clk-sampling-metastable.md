# clk: the retiming flop stayed undecided too long near its balance point

**Failure.** With one retiming decision (clk-two-decisions.md), the `cnt` bench at ss
(`signoff sim signoff/iwagro.toml cnt --corner ss`, three zoom levels, RT down to 3.4 fs apart)
still read offset -31 at 6.02 GHz, the counter's test frequency at ss: offset_spread 32. One RT
edge 19.23 ps before a CKVC edge gave a count that settled 16.9 ps after CKR, so the logic would
read bit 5 before it moved; away from that point the least settling margin at 6.02 GHz was 83 ps.
A scratch rerun of the bench's own procedures on the same design at ss, 6.02 GHz found three such
samples within about 10 fs of the decision: offsets -31 and 0, and one count with no clean logic
level at CKR (-2). The sample edge (SC) and reftime's second flop both take F1's output: when F1
is slow to decide, SC comes late while CKR keeps its clock time, and reftime can take RTS one edge
later than the count was sampled.

**Cause.** F1 was a true single-phase clocked flop, which has no regenerative loop: an input near
its balance point leaves its dynamic node half discharged, and its output resolves only as slowly
as that node's stage gain allows (tens of picoseconds extra within femtoseconds of the point at
ss). The count's sampling chain then has less time than the 83 ps of slack left at ss.

**Fix.** F1 is now a StrongARM latch (clocked tail, input pair on RT and its complement, a
cross-coupled pair, precharge) held by an SR latch of two NAND2 gates. Same scratch procedure at
ss, 6.02 GHz, three zoom levels: every offset 1, least settling margin 35.5 ps; a 2-fin input pair
gave 15.6 ps and a 4-fin cross-coupled pair 13.7 ps, so the cell keeps 4-fin inputs and a 2-fin
pair. Its decision now falls about 6 ps *after* a CKVC edge (an RT up to then is still taken by
that edge), so RT launched by CKVT has more than half a period of room.

**What stays.** Any flop that decides has a balance point where its delay grows without bound; a
zoom that converges on it judges where its last sample happened to land. The bench therefore stops
at two zoom levels (30 to 90 fs apart): a window of wrong offsets wider than that spacing is always
found (a second retiming flop under threshold mismatch would open one; that case was not run), the
17 fs window of clk-two-decisions.md about half the time, and the settling margin near the point
is printed. In the loop RT comes from instage, launched by CKVT, and lands rt_slack_ps from it.

**Since (CI's time).** To fit 3 CPU-minutes a run the bench zooms with 3 phases a level until the
samples either side of the decision are less than 1 ps apart (0.26 to 0.42 ps at the highest
frequency, 0.75 ps at 4.5 and 3.0 GHz), not to 30 to 90 fs (docs/notes/clk-bench-cost.md). A window
of wrong offsets narrower than that spacing may now be missed; the 17 fs window of
clk-two-decisions.md would be. Its samples landed 0.33 to 0.42 ps *before* the decision at the
highest frequency, where the flop still takes RT on the edge just behind it after a long
resolution, and the least settling margin read there is 64.2 / 48.7 / 62.6 ps at tt / ss / ff
(74.9 / 67.3 / 56.0 with the landed zoom).
