# clk: the `cnt` and `instage` benches within 3 CPU-minutes a run

The architecture's budget table (section "Simulation cost and CI's time") gives each of these
benches 3 CPU-minutes a run, one deck at a time (design review R29). Every run below is
`signoff sim signoff/iwagro.toml BENCH --corner X` on 2026-12-21, each bench one deck at a time;
from 11:22 to 12:38 a `cnt` run and an `instage` run of this work often ran side by side. None
could be taken on an idle machine: the load average stood at 6 to 9 on the 8 cores throughout,
mostly other helpers' runs, and is given with each run.
On this memory-bound machine a run beside seven others costs 1.16 to 1.48 times its time alone
(the kit notes); a `tdc` deck took 1.95 ms of CPU a Newton iteration alone (docs/notes/
tdc-ci-cost.md) and the `instage` decks here took 3.1 to 3.9 ms. The figures are therefore upper
bounds of the alone times that the budget asks for.

How each time was taken: `cnt` decks end with `rusage`, and the bench sums ngspice's "Total elapsed
time" of its decks (one process, so close to its CPU time; the bench's `user` time from `time`
agrees within 2 s). `instage` decks run through the TDC bench's runner at nice 10, whose
"Transient analysis time" is wall time and whose processes `time` does not count; their CPU time
was read from /proc every second while they ran (the last reading before each process ended).

## `cnt`

**Before** (the bench as landed, tt, 10:36 to 10:47, load average 0.3 at the start, 4.1 at 10:40,
5.2 at the end): 663 s wall for 12 decks, about 101,000 time points.

| deck | points | s |
|---|---|---|
| DCO at -40, 25, 125 C (2 ns settling, 5 cycles, 2.5 ps steps) | 1747 each | 23.2, 19.5, 22.6 |
| coarse, 16 phases and a settling sample, at 3.0 / 4.5 / 7.85 GHz | 16218 / 11238 / 6995 | 99 / 75 / 50 |
| zoom 1, 14 phases and a settling sample | 14471 / 10055 / 6245 | 94 / 49 / 44 |
| zoom 2, 14 phases and a settling sample | 14452 / 10024 / 6263 | about 85 / 59 / 24 |

(The counter decks' times are wall times from their logs' file times: they ended with `quit`,
which skips ngspice's total.) Slots of 5 periods, at least 72 periods a deck (the counter's origin
came from a carry of its top bit), 2 ps steps at every frequency, two zoom levels of 14 phases at
every frequency (30 to 90 fs apart).

**What changed** (scripts/cnt.tcl, bench/cnt_run.sp):
- the counter's origin is read from its own levels just before each CKVC edge (cnt::origin_of:
  the reads that follow an edge that moved bit 0 alone must agree), so a deck needs no whole turn
  of the counter; it read 63 in every deck of every run below;
- slots of 4 periods; RT falls 2.5 periods into its slot, half a period from any CKVC edge, as RT
  launched by CKVT always does in the product (a fall at "rise + 2 periods", tried first, lands on
  the retiming flop's decision whenever the rise does, which is where the zoom puts it);
  a lead of 1 period and no settling sample;
- 6 coarse phases ((i + 0.4)/6, not symmetric about the edge: docs/notes/clk-bench-zoom-edge.md),
  then zooms of 3 phases a level until the samples either side of the change are less than 1 ps
  apart: the highest frequency first, from its coarse deck (three levels: 0.33, 0.42 and 0.26 ps
  at tt, ss, ff); at 4.5 and 3.0 GHz one zoom 1.5 ps either side of the decision found at the
  highest frequency (the same flop), used only when the coarse deck's bracket holds that window
  (0.75 ps apart); a zoom stops as soon as the offsets differ (no finer zoom can make them equal),
  or when its bracket no longer narrows;
- time step at most 3 ps (50 a period at the highest frequency) with chgtol 1e-16 C; a deck that
  still ends on its time step runs once more at 2 ps (none did with 1e-16);
- DCO decks: one cycle after the same 2 ns of settling (2.73 ns, 1107 points, against 4.33 ns).

**After** (the committed bench; ngspice's time summed over its decks, one at a time):

| corner | decks | points | ngspice s | load average (start, end) | time |
|---|---|---|---|---|---|
| tt | 11 | 17,741 | 139.8 | 8.3, 9.0 | 12:05 |
| ss | 11 | 17,946 | 126.2 | 9.0, 9.3 | 12:08 |
| ff | 11 | 17,915 | 97.1 | 9.3, 9.2 | 12:10 |

(Run folders copied to /tmp/short-runs/cnt-v8-{tt,ss,ff}-dir.) The same decks, point for point,
with the bench as it was before the zoom's early stops were added (which change nothing in a
passing run), took 105.7, 118.9 and 111.8 s at 11:38 to 11:44 at loads of 6.9 to 9.0: the same
17,741 points at tt took 105.7 s at a load of 7 to 8 and 139.8 s at 8 to 9.
By deck at tt in the run at 11:38 (s): DCO 7.1, 12.6, 14.7; 7.84 GHz coarse 11.6 and zooms 7.9, 8.8, 6.2; 4.5 GHz
coarse 11.1 and zoom 5.4; 3.0 GHz coarse 12.9 and zoom 7.2. The same points took 4.4 to 8.2 ms
each from one deck to the next as the other helpers' load moved. The figures against the landed
bench's (README, Results): offset_spread 0 / 0 / 0 (tt / ss / ff, same); rt_slack_ps 68.9 / 87.1 /
54.7 (68.8 / 87.3 / 54.6); settle_margin_ps 64.2 / 48.7 / 62.6 (74.9 / 67.3 / 56.0). The least
settling margin now comes from a sample 0.33 to 0.42 ps *before* the retiming flop's decision at
the highest frequency (4.85 ps after the edge at tt, 6.15 at ss, 3.84 at ff), which that flop still
takes on the edge just behind RT after a long resolution (docs/notes/clk-sampling-metastable.md:
the figure near the balance point is where the last sample lands); where the landed bench's
samples lay against the decision was not read here. All stay above the 20 ps the logic needs.

**The fault** cnt_offset_varies on a patched copy (`patch -p1` of tests/faults/
cnt_offset_varies.patch in /tmp/short-fault, `make netlist` there), as the fault reruns its row:
tt offset_spread 2 (offsets -1/0/1), 93.8 s of ngspice over 8 decks (11:51, load 9.1 to 8.2); ss
1 (-1/0), 87.1 s over 7 decks (12:18, load 6.7 to 7.0); ff 1 (-1/0), 101.5 s over 8 decks (12:19,
load 7.0 to 6.7): caught at every corner, 282 s for the three in series against the fault's 10
minutes (design review R28), the zoom stopping at each frequency once the offsets differed. Before
that stop was added the tt run took 161 s over 17 decks: the zoom kept narrowing on several
changes at once (4.5 GHz: 0.25 to 0.71 of the period, three levels alike).

**Time steps tried** (the counter deck, load 5 to 8): at 3.0 GHz 5 ps passed five decks at tt;
7 ps and 10 ps ended on their time step (0.93 ns, 0.26 ns: counter bit 0's node xcnt.xb0.x1); at
4.5 GHz 4.44 ps ended on its time step at tt, 3.5 ps passed once with more Newton iterations than
3 ps (27.8 s against 25.5 s); 3 ps ended on its time step twice at ff (a zoom deck at 3.0 GHz, one
at 4.5 GHz) with ngspice's chgtol of 1e-14 and ran through both with 1e-16 C (1973 and 1425
points against about 1920 and 1300 at the other corners); 5 ps with 1e-16 C still ended at the
first CKVC edge (3.0 GHz, ff). A forced-step window about each CKVC edge (the TDC bench's sinusoid, gated by a
pulse) with 10 ps steps elsewhere ended at the first edge too. The DCO deck at 5 ps ran 0.4 % slow
against 2.5 ps (6.513 against 6.540 GHz at tt, 125 C), so it keeps 2.5 ps. The DCO's frequency
still rises 0.2 % from 1.5 to 2 ns of settling (6.524 to 6.537 GHz at tt, 125 C, three-cycle
windows); a fit of that settling puts the end near 6.57 GHz, the `dco` bench's f_high there
(6.565 GHz): the bench's test frequency is about 0.45 % below 1.2 times the settled top, as it was
before this change.

## `instage`

**Before** (the bench as landed, seed 101 only, ss, in a clean copy of commit 372bd6a,
`IWAGRO_INSTAGE_SEEDS=101`, 11:42 to 11:55, load average 7.1 to 9.1, beside the `cnt` runs):

| deck | REF cycles of 4 ns | points | Newton iterations | CPU s |
|---|---|---|---|---|
| line and coarse scan | 18 | 20,069 | 80,446 | 302 |
| lock point and fine scan | 15 | 16,745 | 67,366 | 271 or more (last reading) |

About 575 CPU-s a seed at ss, 1,150 for the two seeds that CI ran (ff was not run); the margin
65.54 ps, as in the README.

**What changed** (scripts/instage.tcl):
- conversions at a compressed slot of six CKV periods (1.33 ns, REF high for half of it) through
  tdc::plan, whose REF period is set for the call and checked on the plan it returns;
- one deck a seed, 15 cycles: a reset cycle and the scan of REF from 14 to 2 ps before the edge,
  3 ps apart, with TRST held high, so that EN stays low and the ring rests while flop 1 and flop 2
  make RT as ever (the input stage's own note on TRST; REF and CKV are ideal sources, and with the
  scan 2 ps apart the decision bracket read the same with the ring running through it: 8 to 10 ps
  at ss, 6 to 8 at ff); TRST released at the last scan's REF fall; one conversion from the reset state, not
  used; 4 conversions at each line window (1.25 and 1.75 T).
  The landed bench's second deck (eps at the lock point and a fine scan 0.25 ps apart) is gone:
  the line places the lock point to some 6 ps at best (below), so flop 1's decision to 1.5 ps
  either side is enough, and a bisection would need a deck a step, each with its reset cycle;
- seed 101 only (signoff/pending `instage-seeds`): two seeds would take some 190 and 300 CPU-s at
  ss and ff under this load.

**After** (seed 101; `signoff sim signoff/iwagro.toml instage --corner X` in this worktree):

| corner | cycles | points | Newton iterations | CPU s | load average (start, end) | ref_margin_ps |
|---|---|---|---|---|---|---|
| ss | 15 (6 with the ring at rest) | 7,294 | 30,125 | 94 | 6.1, 7.6 | 71.70 |
| ff | 15 (6 with the ring at rest) | 9,549 | 41,876 | 148 | 7.6, 7.3 | 92.10 |

(12:28 to 12:33; run folders copied to /tmp/short-runs/inst-v6-ss-dir and inst-v6-ff-dir.) The
steps that led there, each the same seed one deck at a time: the scan 2 ps apart (18 cycles, 9 at
rest): 8,341 points, 34,376 iterations, 131 CPU-s, 72.20 ps at ss (load 8.4 to 9.1); 10,670
points, 46,401 iterations, 180 CPU-s, 89.49 ps at ff (load 9.1 to 9.4), and 182 CPU-s again at ff
at a load of 5.4 to 6.1; before that, the ring running through the scan and no unused
conversion (17 cycles): 9,651 points, 40,352 iterations, 139 CPU-s, 68.13 ps at ss; 13,430
points, 59,463 iterations, 236 CPU-s, 91.60 ps at ff (load 7 to 9). These decks took 3.1 to 3.9
ms of CPU an iteration against the 1.95 ms that a `tdc` deck took alone.

**The compressed slot against the product's spacing** (seed 101, ss, the committed deck with
IWAGRO_INSTAGE_SLOT=18, a designing run, 12:34 to 12:38, load 6.4 to 7.1, 15,513 points, 61,734
iterations, 214 CPU-s): 59.39 ps against 71.70 ps at 1.33 ns, 12.3 ps lower. The two read the same
decision bracket (8 to 11 ps) and the same mean code at line point A (72.0); at B the product's
spacing read 97.0 and the compressed slot 98.0, a step more, which moves the offset from 42.2 to
29.9 ps. The deck with the scan 2 ps apart read the same pair of means (59.89 ps at 4 ns, 72.20 ps
at 1.33 ns); the deck with the ring running through the scan read 66.16 ps at 4 ns and 68.13 ps at
1.33 ns (2.0 ps apart); the landed two decks read 65.54 ps at 4 ns; at ff the CI run of 7cbf003
read 83.74 ps at 4 ns against 85.45, 91.60, 89.49 and 92.10 ps from four compressed decks here.
Taken together the compressed slot reads seed 101's margin higher than the product's spacing, by
2 to 12 ps at ss, with some 6 ps of scatter from one deck to another (below); the ring's frozen
state drifts for 3.5 ns between conversions at the product's spacing and for under 1 ns at the
compressed slot (design review R17: 36 mV in 4 ns at ss, 125 C), which would start the next
conversion differently, but these runs do not separate that from the scatter.

**What sets the figure's precision.** The lock point is u = T/2 - b/k from a line through two means
of 4 codes. The offset b/k is the difference of two numbers near 300 ps, so a quarter step on one
mean moves the slope by 1 % and the margin by about 3 ps; and single codes are off by up to a step
or two by the ring's read nonlinearity under mismatch (docs/notes/tdc-ring-inl.md). Readings of
the same seed at ss by decks that differ only in what comes before the line: 65.54 ps (the landed
two decks, 4 ns slot), 66.16 (the ring running through the scan, 4 ns slot), 59.39 (this deck,
4 ns slot), 68.13 (the ring running through the scan, 1.33 ns slot), 71.45 (two decks, a coarse
scan 4 ps apart and a fine scan, 1.33 ns slot), 71.70 (this deck, 1.33 ns slot);
the line means moved by up to a step (A 72.0 to 72.25, B 97.0 to 98.0). Line windows of 1.15 and
1.9 T (a wider lever for the slope) read 74.23 ps at ss and 91.73 ps at ff against 68.13 and
91.60 ps with 1.25 and 1.75 T in the same deck (the ring running through the scan, 1.33 ns); the
landed pair, which brackets the lock point more closely, was kept. A margin read to better than
some 6 ps needs more conversions a point or the ring's continuous phase at the freeze, as the architecture
plans for the `tdc` bench; neither fits this budget. The row's limit (25 ps) lies 35 ps and more
below every reading.

**Since (2026-12-22).** The `instage` deck above took 208.9 CPU-s at ff on commit 2935911 at a
load of about 3, over its budget; it now runs at the `tdc` bench's compressed slots with no reset
cycle of its own and a scan of three points (12 cycles, 13.6 ns; 157.6 to 157.8 CPU-s at ff, 92.9
at ss, the same figure at ff and 2.9 ps lower at ss): docs/notes/instage-bench-cost.md.
