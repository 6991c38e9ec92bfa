# instage: the bench within its 3 CPU-minutes a run (2026-12-22)

**Seen.** The `instage` bench (own row ref_margin, design review R19) took 208.9 CPU-s at ff
(`signoff sim signoff/iwagro.toml instage --corner ff` on commit 2935911, 2026-12-22 03:17 UTC,
load average about 3), over the budget of 3 CPU-minutes a run (signoff/pending, `instage-budget`).
Its deck: a reset cycle, a scan of REF at 14, 11, 8, 5 and 2 ps before the CKV edge with TRST held
high (the ring at rest), TRST released at the last scan's REF fall, one conversion from the reset
state (not used), 4 conversions at each line window (1.25 and 1.75 T): 15 cycles of 1.33 ns
(tdc::plan with a REF period of six CKV periods), 21.1 ns.

**Where the time went** (that deck at ff, 03:20 UTC, load 3.2 to 4.6, 239.3 CPU-s, 9,783 time
points, 42,187 Newton iterations; the rawfile kept by a working copy that skipped its deletion).
ngspice writes a "Reference value" mark to its log about every quarter second of its CPU time (903
marks in this run), which gives the CPU time by part of the deck; the points come from the rawfile:

| part | points | marks | share |
|---|---|---|---|
| the reset cycle (the first 1.0 ns, from `uic`, 22 marks of it) | 636 | 55 | 6 % |
| the 5 scan cycles, ring at rest | 1,870 | 169 | 19 % |
| 9 conversions: forcer open before EN rises (68 ps each) | 446 | 38 | 4 % |
| 9 conversions: the ring running, EN high (304 ps at A, 415 at B) | 3,969 | 389 | 43 % |
| 9 conversions: forcer open after EN falls (76 ps each) | 549 | 50 | 6 % |
| 9 conversions: the CKV periods with the ring frozen | 2,310 | 202 | 22 % |

A CKV period with the ring frozen costs some 45 points (about 20 at each CKV edge: each PWL corner
restarts the integration, and the flops switch), about 1.4 CPU-s at ff under this load; such
periods took 47 % of the run. While the ring runs the step is some 0.8 ps at ff, set by the ring
itself (its step is 2.4 ps there), not by the forcer's 2 ps.

**What changed** (scripts/instage.tcl, commit ccd5f50):
- the slots of the `tdc` bench's decks (tdc::plan_c, design review R26): the next REF as soon as
  RT has fallen (REF falls 0.75 T after the edge that may launch RT; the next REF 160 ps after the
  edge on which flop 2 takes it low): 5 CKV periods after a scan cycle and before a conversion at
  line point B, 4 otherwise (1.11 and 0.89 ns, against 1.33); the
  state read 30 ps before the next REF rather than at CKR; the run fails if RT is still high 5 ps
  before a REF rise (tdc::read_run);
- no reset cycle of its own: TRST is high from the start, so the scan's cycles hold the ring in
  reset; the first scan's REF comes at 1.10 ns, where the reset cycle's came (1.01 ns);
- the scan at 11, 8 and 5 ps: the points that bracketed flop 1's decision at ss (8 to 11) and at ff
  (5 to 8) in the scan from 14 to 2 ps; 14 and 2 ps bracketed it at neither corner. A decision
  outside 5 to 11 ps stops the run with an error, as one outside 2 to 14 did;
- TRST released in the last scan cycle, 15 ps before its REF falls (after RT has risen, so EN stays
  low); the run fails if EN rises in a scan cycle (instage::at_rest);
- the bench prints the line's codes and the deck's CPU time (the runner's `times`).

Not changed: the time step (the forcer's 2 ps steps from 20 ps before REF's rise to 150 ps after
the edge that may launch RT, chgtol 1e-17 C, 100 ps at most), the 4 + 4 line conversions and their
windows, the conversion not used, seed 101. The deck: 12 cycles, 13.6 ns.

**Runs** (`signoff sim signoff/iwagro.toml instage --corner X` in this worktree, one deck, one
ngspice at a time; CPU time = user + system of the ngspice process, from the runner's `times`; load
average at start and end; 2026-12-22):

| deck | commit | corner | start (UTC) | load | points | iterations | CPU s | ms an iteration |
|---|---|---|---|---|---|---|---|---|
| before | 2935911 (rawfile kept) | ff | 03:20:54 | 3.2, 4.6 | 9,783 | 42,187 | 239.3 | 5.67 |
| before | 2935911 | ff | 03:44:43 | 3.6, 5.2 | 9,783 | 42,187 | 207.6 | 4.92 |
| before | 2935911 (rawfile kept) | ss | 03:33:26 | 4.0, 4.5 | 7,343 | 30,598 | 160.7 | 5.25 |
| after | working tree before ccd5f50 (same deck) | ff | 03:27:44 | 2.2, 4.2 | 7,879 | 34,434 | 174.7 | 5.07 |
| after | working tree before ccd5f50 (same deck) | ss | 03:31:02 | 4.0, 4.5 | | | 118.0 | |
| after | ccd5f50 | ff | 03:40:15 | 2.1, 4.1 | 7,879 | 34,434 | 157.8 | 4.58 |
| after | ccd5f50 | ff | 03:48:18 | 5.1, 4.9 | 7,879 | 34,434 | 157.6 | 4.58 |
| after | ccd5f50 | ss | 03:42:58 | 4.1, 3.8 | 5,533 | 23,403 | 92.9 | 3.97 |

The same deck took 157.6 to 174.7 CPU-s at ff and the old one 207.6 to 239.3 as the other helpers'
load moved; none of these is a time alone, and each is an upper bound of it. Counted in iterations,
which do not depend on the load, the deck is 18 % lighter at ff and 24 % at ss; at the 4.95 ms an
iteration of the 208.9 s run that opened this, the new deck at ff would take some 170 s (2.8
minutes), under the 3 but not at the 2.5 aimed at; in the two runs here, side by side with the old
deck's, 2.6 minutes.

**The figure.** ref_margin_ps before / after: ff 94.23 / 94.23, every code the same (the unused
conversion 117; A 118, 118, 118, 118; B 164, 163, 163, 164), the decision between 5 and 8 ps in
both; ss 78.86 / 75.97, the decision between 8 and 11 ps in both, A 71, 71, 72, 70 in both, B 98,
96, 97, 98 before and 97, 97, 96, 98 after: B's mean a quarter step lower, which moves the margin by
about 3 ps, within the figure's precision of some 6 ps (docs/notes/clk-bench-cost.md, "What sets the
figure's precision"). The CI rehearsal of f972e28 read 78.86 and 94.23, the same as the runs of
2935911 here.

**Tried, not kept.** The forcer opened 20 ps after REF's rise rather than 20 ps before it (EN rises
49 ps after REF at ff, 81 to 84 at ss): the same codes at ff, 7,804 points against 7,879 (the steps
about REF's rise come back unforced), 166.2 CPU-s (03:36, load 4.3 to 3.4): 1 % of the points, not
worth a gate of the bench's own.

**Left, if more is needed.** The ring running is now about half of the run and is what the figure
reads. A scan of two points a corner (11 and 8 ps at ss, 8 and 5 at ff) would save one 5-period
cycle, some 4 %, with a decision that may then move by no more than 1 to 3 ps before the run stops.
Closing the forcer sooner after EN's fall at ff (it falls 75 ps after the launching edge there, 126
at ss) would save up to some 5 % at ff; but the counters ripple there, and a long step across a
counter's or a flop's edge is what ends a run with the kit's OSDI model (docs/notes/tdc-sim-cost.md).
Fewer line conversions would cost the figure's precision.
