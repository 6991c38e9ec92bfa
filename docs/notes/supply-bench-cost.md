# supply bench: what a run costs, and the lean deck

**Task.** The `supply` bench (three runs: tt, ss, ff) is budgeted at 13 CPU-minutes a run, its
short form `supply_short` (an own row at tt, where the header-tracking fault aims; design review
R28) at 4 (the architecture, section "Simulation cost and CI's time"). Each run is a probe (two
short decks) and two supply decks of the same code, rippled and clean, trap at 200 steps a DCO
period (1.226 ps at 4 GHz), one deck at a time.

**How it is counted.** Each deck's "Total analysis time" (the control block that writes the
rawfile ends with `rusage time` and `quit`: docs/notes/supply-batch-double-run.md), summed over the
decks: one thread a run, and `ps` showed each ngspice at its wall time in CPU time (100 % of a
core). The machine was not idle: other sessions' ngspice runs (TDC, model, loop) kept the load
average at 4.7 to 6.7 on 8 cores throughout, so a run alone would likely cost less; the figures
below are as measured. The bench's run-time line under-counted the children's CPU before commit
of this note's round (the last deck's shell was not reaped: 412.0 s of children's CPU against
790.8 s of ngspice's time in run 4); the bench now reaps each deck's shell.

**Runs** (`signoff sim signoff/tmp_supply.toml BENCH --corner C --out /tmp/supply_runs/NAME`, a
configuration copy of this helper's own, deleted before commit; 2026-12-22, UTC; two runs at once
at most; seconds of ngspice's time a deck, time points in brackets):

| run | commit | bench, corner | settle, periods | probe decks | rippled | clean | total s (min) | points | tie_pp_ps (line alone) |
|---|---|---|---|---|---|---|---|---|---|
| 1 long_tt 20:46-21:01 | 9524848 | supply tt | 30 ns, 10 | 17.0 + 22.6 + 16.2 (8,283) | 408.0 (106,398) | 412.4 (106,398) | 876.2 (14.60) | 221,079 | 11.125 re-read (11.634 printed) |
| 2 short_tt 20:36-20:41 | 9524848 | supply_short tt | 10 ns, 3 | 20.4 + 15.1 + 19.1 (8,283) | 131.2 (32,989) | 130.2 (32,989) | 316.0 (5.27) | 74,261 | 11.114 re-read (12.120 printed) |
| 3 long_ss 20:59-21:14 | 88a6a62 | supply ss | 30 ns, 10 | 10.1 + 13.0 (5,453) | 420.6 (106,398) | 432.2 (106,398) | 875.9 (14.60) | 218,249 | 11.804 (11.962) |
| 4 lean_tt 21:07-21:20 | 0292a8a | supply tt | 10 ns, 10 | 13.2 + 15.3 (5,453) | 383.5 (90,085) | 378.8 (90,085) | 790.8 (13.18) | 185,623 | 11.126 (11.653) |
| 5 lean_ff 21:20-21:33 | 0292a8a | supply ff | 10 ns, 10 | 12.6 + 13.9 (5,453) | 382.9 (90,158) | 356.7 (90,158) | 766.1 (12.77) | 185,769 | 14.051 (14.825) |
| 6 lean_short_tt 21:21-21:26 | 0514b7a | supply_short tt | 5 ns, 3 | 23.2 + 15.9 (5,453) | 126.0 (28,911) | 130.6 (28,911) | 295.7 (4.93) | 63,275 | 11.118 (12.082) |
| 8 final_tt 21:37-21:50 | d41899c | supply tt | 5 ns, 10 | 13.7 + 18.4 (5,453) | 325.0 (86,007) | 368.0 (86,007) | 725.1 (12.08) | 177,467 | 11.126 (11.647) |
| 9 final_ff 21:50-22:04 | d41899c | supply ff | 5 ns, 10 | 15.1 + 16.4 (5,453) | 396.9 (86,076) | 386.8 (86,076) | 815.2 (13.59) | 177,605 | 14.052 (14.839) |
| 10 final_ss 22:00-22:12 | 2287688 | supply ss | 5 ns, 10 | 10.2 + 17.1 (5,453) | 347.4 (86,007) | 338.0 (86,007) | 712.8 (11.88) | 177,467 | 11.812 (11.954) |
| 7 final_short_tt 21:30-21:34 | e113985 | supply_short tt | 5 ns, 2 | 13.9 + 16.4 (5,453) | 79.6 (20,754) | 75.8 (20,754) | 185.7 (3.10) | 46,961 | 11.100 (12.000) |

"Re-read": the run's rawfiles read again with the procedures of commit 88a6a62 (the line fitted
with the ripple's tone, docs/notes/supply-line-fit.md; edges paired by count, docs/notes/
supply-fault-pairing.md); the figures of runs 3 to 5 are the bench's own. A time point cost 3.8 to
4.4 ms of ngspice's time in the supply decks and the probe's 5,453 points some 23 to 39 s. Run 1 and
2's probe ran its second deck twice (the band guess from straight pieces missed the bracket; the
parabola of commit 86923bd hit it at tt, ss and ff).

**What each cut costs** (windows read from the rawfiles of runs 1 and 3, which hold every time
point from 0; a shorter settle is the same deck stopped earlier, so these windows are what a
leaner deck gives; joint-fit figure, ps):

| window | tt (run 1) | ss (run 3) |
|---|---|---|
| ten periods from 30 ns | 11.125 | 11.804 |
| ten from 10 ns | 11.126 | 11.804 |
| ten from 5 ns | 11.126 | 11.812 |
| ten from 2 ns | 11.179 | - |
| three from 5 ns | 11.118 | 11.834 |
| two from 5 ns | 11.100 | 11.836 |
| two from 10, 30, 50, 100 ns | 11.097 (10 ns) | 11.794, 11.790, 11.798, 11.791 |

Settling 5 ns in place of 30 moves the figure by 0.001 ps at tt and 0.008 ps at ss: the clean run
takes out the ring's slow start (the runs differ only by the ripple). Two ripple periods in place
of ten read 0.026 ps low at tt and 0.032 high at ss; the spread of two-period windows over the
run is 0.05 ps at ss. With the line fitted alone, the same windows spread by 0.7 ps (11.634 to
12.303 at tt): that fit is not kept for the short form (docs/notes/supply-line-fit.md).

**The lean decks** (commits 0292a8a to 2287688; commits d41899c to 2287688 change comments and notes only):
- `supply`: settle 5 ns, ten periods: 177,467 points, 12.08 CPU-minutes at tt (run 8; 13.18
  with 10 ns, run 4), the same figure as with 30 ns to 0.001 ps (11.126 against 11.125); at ff
  177,605 points, 13.59 CPU-minutes (run 9: 4.6 ms a point against 4.1 at tt, under a load of 5
  to 7), over the 13 by 0.6 as measured; at ss 11.88 (run 10); run alone on an idle core it would likely cost less
  (the `dco` bench's decks cost 11.0 ms a point alone against 12.0 to 13.6 under load:
  docs/notes/dco-bench-cost.md), which was not measured here. The next cut would be the settle
  to 2 ns (some 4,900 points, 2.8 %; +0.054 ps at tt); ten ripple periods are the least the
  architecture's plan and the bench's own check allow.
- `supply_short`: settle 5 ns, two periods: 46,961 points, 3.10 CPU-minutes at tt (run 7;
  4.93 with three periods, run 6).
Cuts not taken: a coarser step (the specification's 200 steps a period for jitter); one probe
deck (the fine code needs the fine gain at the chosen band); ckvbuf left out (the product's load
on the DCO's nodes); KLU as the solver (`.options klu`, not adopted: on an 8 ns copy of run 5's
rippled deck, 22.97 s against 25.04 s with SPARSE, the same 6,545 points and CLKOUT's 31 edges
within 1 fs, one run each under load; the `dco` decks share the template and were not tried).
