# The `tdcn` bench within its 5 CPU-minutes: one deck, planned from the plan's line

**Asked.** The architecture (section "Simulation cost and CI's time") and design review R26 give
the `tdcn` bench 5 CPU-minutes a run: the TDC with nominal transistors at ss, the edge tests and 16
conversions of a fixed interval, with its own rows on its wrong codes and running error. It cost
9.9 in two decks, one after the other (docs/notes/tdc-bench-cost.md).

**Where the time went** (the bench before this change, commit 2935911:
`IWAGRO_TDC_KEEP=1 signoff sim signoff/iwagro.toml tdcn --corner ss`, 2026-12-22 03:20:57 to
03:32:52 UTC, load average 3.4 to 4.6 on the 8 cores from other work; time points counted per
cycle in the kept rawfiles). CPU 699.8 s (11.66 minutes: deck L 319.8 s, 58,098 Newton
iterations; deck C 380.0 s, 77,383), 31,456 time points; wrong_codes 0, acc_err_lsb 1.000, step
4.288 ps. A conversion in a 4-period slot costs some 450 points: about 300 in the forcer's window
(20 ps before REF's rise to 150 ps after RT's launching edge, steps of 1.6 to 1.7 ps) and 150 in
the idle CKV periods; a slot with REF within 20 ps of its edge (5 or 6 periods, the forcer on to
the third edge) some 560 to 630.

| part | points | share |
|---|---|---|
| deck C: six edge tests and the eleven conversions that placed their freeze points | 9,313 | 30 % |
| 16 conversions of the half-step window | 7,447 | 24 % |
| deck L: three conversions at each of four intervals | 5,708 | 18 % |
| deck L: the aperture scan (REF 16 to 2 ps before its edge, 8 slots of 5 to 7 periods) | 4,601 | 15 % |
| the reset cycle (REF high 2 ns) and first conversion, once in each deck | 2,405 | 8 % |
| the free run (2 ns, the forcer on throughout) | 1,445 | 5 % |
| deck L's last conversion, after the free run | 535 | 2 % |

**What changed** (scripts/tdcn.tcl; tdc.tcl's tdc::plan_c and tdc::line_points take options that
the `tdc` bench's decks do not use).
- *One deck.* Deck C was planned from deck L's line, so the two could not be one deck. The deck is
  now planned before it runs from the plan's line, tdcn::plan_line (K, offset, flop 1's aperture,
  the ring's phase at the reset read, the free run's advance, the earlier start of REF near its
  edge, as this bench measured them on the clean tree; the nominal bench is deterministic), and is
  judged against the line it measures itself. The bench checks that the plan held (every frozen
  state within two steps of its planned freeze point, the tests 0.5 ps either side of the aperture
  taken at the CKV edges either side of it, the fixed window within 0.15 step of a half step of the
  measured line); a plan that no longer holds fails the run and prints the values to put in
  tdcn::plan_line. The reset cycle runs once, with REF high 0.5 ns; no conversion before the free
  run.
- *No positioning conversions.* The free run comes right after the reset, and its length (1.0 to
  1.27 ns) places the first edge test's freeze point; the six tests follow one another in the order
  (tdcn::chain, of the 720) whose own advances keep every freeze point within 2.5 steps of P0's
  rising transition with the smallest gaps, the test at the aperture itself last (either edge may
  take REF there). The plan counts the 0.54 step by which REF 0 to 20 ps before its edge starts the
  ring sooner (EN rises 83.7 to 84.1 ps after REF against 86.2 to 86.4 further ahead). The test past
  the aperture is launched from the edge after B, a 4-period slot.
- *No scan.* The aperture comes from the plan's line; the tests either side of it show on every
  run where flop 1 decides (between 8.75 and 9.25 ps in these runs, with 9.0 taken late in the run
  of 2935911).
- *One conversion an interval.* Each conversion's advance is taken from its own EN rise to the
  next conversion's (tdcn::advances), not from REF's rise to REF's rise, so the next conversion may
  have another lead: the ring starts a fixed delay after EN, but 0.1 to 0.4 ps later or sooner after
  REF from one lead to another (docs/notes/tdc-continuous-line.md), which is why tdc::advances takes
  only pairs of one lead. Shown on the rawfile of the deck of commit 0419a99 (two conversions an
  interval, run of 03:40 below): taken EN to EN, the second conversion of each interval (followed
  by the next interval's lead) advanced 74.3025, 77.0597, 81.2443, 83.6300 steps against 74.2917,
  77.0575, 81.2550, 83.6180 for the first (followed by its own lead): within 0.012 step, where REF
  to REF gave 0.036 step apart at 50 ps; within one lead the two references agree to 0.005 step.
  Interval D at 90 ps, not 92 (a lead of 90 ps or less keeps the slot before it at 4 periods).
- *The forcer* opens 60 ps after REF's rise (the ring starts 86 ps after it) in the conversions away
  from the aperture, 20 ps before it in the edge tests; it closes 150 ps after the free run's REF
  fall, not 300. Free run of 1.0 ns, not 2 (about 140 crossings in the fit's window against the 125
  it needs); no conversion after it.

Where the points go now (the deck of commit 3fa8ee1, run of 04:03 below): 13,508 in all; the 16
conversions of the fixed window 7,129, the six edge tests 3,290, the four interval conversions
1,779, the free run 793, the reset cycle (with the start from rest) 517.

**Runs** (nominal transistors, ss, 0.665 V, 125 C; the cells of the clean tree's `signoff sim`; hand
runs are `tclsh scripts/tdcn.tcl` with the SIGNOFF_* variables of that `signoff sim` run, in folders
under /tmp/tdcn-work).
- **Commit 3fa8ee1** (this deck), hand run 2026-12-22 04:03:46 to 04:07:55 UTC, load average 1.5 to
  2.0 (one run of other work beside it): **245.7 s CPU (4.10 minutes)**, 58,859 Newton iterations
  (4.17 ms each), 13,508 time points, 249 s wall; wrong_codes 0, acc_err_lsb 0.972, step 4.28808
  ps. Line: the slope through the intervals 0.057 % from the free run's, bow within 0.043 step;
  fixed window 322.36 ps at 79.4859 steps of the line, its own continuous advance 79.4703 (-0.0156),
  codes 79 79 80 80 79 79 80 80 79 79 80 79 80 79 80 79; the edge tests froze at s = 0, -2, 1, -2,
  -2, 2 (planned +0.80, -1.72, +1.72, -0.33, -0.81, and -1.18 for the test at the aperture, 9.25 ps,
  which flop 1 took at the edge after B), their codes within 1.23 steps of the line.
  `signoff sim signoff/iwagro.toml tdcn --corner ss` of the same commit: see the last item.
- Commit 0419a99 (two conversions an interval, 32 cycles): hand run 03:40:11 to 03:45:00, load 2.1
  rising to 3.6, 285.8 s CPU, 66,446 iterations (4.30 ms each), 15,267 points; wrong_codes 0,
  acc_err_lsb 0.933. The same deck through `signoff sim` (03:52:53 to 03:57:58, load 1.8 to 2.0):
  301.1 s CPU (5.02 minutes), the same 66,446 iterations (4.53 ms each) and figures: the machine's
  rate moved 5 % at the same load, and this deck had no margin.
- The first form (a conversion before the free run, two an interval, its plan's line from the run of
  2935911): 03:32:47 to 03:38:22, load 3.9 to 4.5 (beside the run of 2935911's deck C), 332.0 s,
  69,954 iterations; wrong_codes 0, acc_err_lsb 1.672 (the window at 79.4727 of its line, own
  advance 79.4429). Its measurements set the plan's line.
- Tried and not taken: chgtol 1e-16 C outside the forced windows (0419a99's deck, 03:58:48 to
  04:02:51, load 1.5 to 2.0): 238.3 s, 57,115 iterations (-14 %), but the slope through the intervals
  came 0.56 % from the free run's (0.03 % at 1e-17) and the bow doubled: the REF-to-EN start, no
  longer forced, is integrated less well. acc_err_lsb 1.237.
- **Commit 3fa8ee1 through `signoff sim signoff/iwagro.toml tdcn --corner ss`** (2026-12-22
  04:14:29 to 04:19:24 UTC, load average 2.0 to 2.1, one ngspice run of other work beside it):
  **289.9 s CPU (4.83 minutes)**, the same 58,859 iterations (4.93 ms each) and the same figures as
  the hand run (wrong_codes 0, acc_err_lsb 0.971851, step 4.2881 ps); 293 s wall. The same command
  again on commit deb8a34 (the same deck; 04:20:50 to 04:25:21, load 1.3 to 2.0, the other work's
  one ngspice run beside it): **266.2 s CPU (4.44 minutes)**, 58,859 iterations (4.52 ms each), the
  same figures, 270 s wall. Over the three runs of this deck at one load the machine's rate moved
  18 % (4.17 to 4.93 ms an iteration): 4.10 to 4.83 CPU-minutes, within the 5 with 3 to 18 % to
  spare. Its iterations are 43 % of the two decks' (58,859 against 135,481).

**The clean figures moved** (acc_err_lsb 1.000 before; 1.672, 0.933 and 0.972 in the decks above).
The running sum over 16 codes is 16 times the interval's own advance less the line (-0.016 to
-0.030 step a conversion here, the line's bow at the window: -0.25 to -0.5 step over 16) plus the
difference of the read errors of the first frozen state and the state reached (the nominal read
is up to about a step off at some states, docs/notes/tdc-nominal-read.md). Which states the
interval visits depends on where it starts, which every schedule changes: on this TDC the figure
lies between about 0.9 and 1.7 by schedule, the row's limit (1 step) inside that range. The first
form's 1.672 was taken with the window 0.027 step off the half step of its measured line (its plan
came from the two-deck bench's line); the committed plan's line is the first form's measurement.

**The `tdc` bench's decks are unchanged.** tdc::plan_c takes three keys that only this bench
gives (fg_from, fg_after, early) and tdc::line_points a count of advances (two unless given). The
PWL texts (REF, CKV, TRST, CAL, CALW, the forcer's gate) and end times of seven of the `tdc` bench's
plans, written by tdc.tcl of commit 2935911 and of this change (deck L, deck C from four lines:
K 0.2332, 0.2317, 0.2290 and 0.2350 steps/ps with their offsets, apertures and phases, deck P, deck
R), are the same to the byte (script /tmp/tdcn-work/cmp/plans.tcl, 2026-12-22, against both
commits).

**Not done.** The cost was not measured on an idle machine (other work ran throughout, at a load
of 1.5 to 2.1 in the runs of this deck). What is left to cut costs accuracy or the judged cases:
chgtol 1e-16 (above); a forcer that opens later or closes sooner, some 1 to 2 % each; the 16
conversions of the fixed window are 53 % of the points, the six edge tests 24 %. The `tdc` bench
still runs its scan, its positioning conversions and its two decks a seed.
