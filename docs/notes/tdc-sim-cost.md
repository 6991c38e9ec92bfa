# TDC bench: the time step and the cost of a conversion at the product's timing

**What the bench needs.** Eight seeds at ss with mismatch, each about 387 REF cycles of 4 ns:
run 1 (266 cycles: a reset, one conversion, an 8-point aperture scan, four sweep points of 64)
and run 2 (about 121: eight TRST releases, a proper reset, 64 conversions of the fixed interval,
ten edge tests with their positioning conversions, 16 calibration windows, a free run). That is
about 1.55 us of simulated time a seed. The ring runs some 0.4 ns of every 4; CKV toggles the
input stage's four flops at 4 GHz throughout.

**ngspice with the kit's OSDI model cannot recover from a failed time point** (seen here, and
the cause of the lead's aborted 20 ps and 50 ps runs). A single Newton failure ends the run with
"Timestep too small" at a step of about 1e-22 s, whatever the options: itl4 = 10, 40, 100 or 200
gives the same total iteration count and the same abort (decks /tmp/iwagro-tdc/proto/bt.sp,
bt2.sp: one TSPC flop, 50 ps largest step; trtol up to 1000 changes nothing either). Reading
ngspice's src/osdi/osdiload.c: an OSDI device is evaluated at CKTrhsOld, the last Newton iterate,
with no handling of MODEINITPRED, so after a rejected point the retry starts from the failed
iterate rather than from the last accepted solution. Every failure seen began on a step that
crossed a fast edge of a flop's floating node (a B-source clock with no breakpoints fails even
at 5 ps; a PWL clock, whose corners are breakpoints, passes at 5 and 20 ps and fails at 10 and
50 ps). Runs that never fail are those whose steps stay small wherever a node moves fast. This is
a fact of the tools here, not of the design; the lead may want it in the kit notes.

**Accuracy, measured against a 0.25 ps reference.** Six cycles at ss, nominal transistors, the
same window (u = 130 ps) five times (decks /tmp/iwagro-tdc/proto/aR.sp and variants; the
continuous ring position read from the frozen node voltages, scripts in the same folder):

| time step | points (6 cycles) | error a conversion (steps) | its spread |
|---|---|---|---|
| 0.25 ps everywhere (reference) | 97229 | 0 | 0 |
| 0.5 ps forced while the ring runs, chgtol 1e-17 elsewhere | 11141 | -0.004 | 0.002 |
| 1 ps forced, chgtol 1e-17 | 7664 | -0.013 | 0.003 |
| 2 ps largest step everywhere (the first cut's setting) | 13123 | -0.050 | 0.007 |
| 2 ps forced, chgtol 1e-16, largest 100 ps | 4898 | -0.052 | 0.007 |
| 2 ps forced, chgtol 1e-15 | 4254 | -0.052 | 0.007 |
| 3 ps forced, chgtol 1e-16 | 4297 | -0.12 | 0.09 |
| chgtol 1e-18, no forcing, largest 50 ps | 9287 | -0.019 | 0.001 |
| chgtol 1e-16, no forcing | 4880 (32 ns deck) | up to 1.4 | large |

The error of a time step is nearly the same for every conversion of one window: a slightly slow
ring, which the line absorbs. What would reach the running sum is its spread from conversion to
conversion: 0.007 step with 2 ps forced steps, some 0.06 step over 64 conversions as a random
walk. The codes of the 2 ps runs equal the reference's except where a node sat within a few mV of
VDD/2 at a read (one read of seven in the 32 ns deck, a step either way), as the first cut's 2 ps
setting did. The bench uses 2 ps forced steps (a dummy node driven by a sinusoid of 15 ps period,
gated by a PWL that the script opens from 20 ps before each REF rise to 150 ps after the last CKV
edge that may launch RT, and over each calibration window and the free run), chgtol 1e-17 C and
100 ps at most elsewhere. 1e-15 and 1e-16 were faster and gave the same codes on that deck, but
1e-14 (ngspice's default) aborted even with the forcer (aJ.sp), 1e-15 without it (c15.sp), and
1e-16 aborted in the first full run at the 34th ns of seed 202 (the counters still rippling 50 ps
after the forcer closed, a 42 ps step into a counter bit's edge; deck /tmp/iwagro-tdc/rob/r202b.sp),
where 1e-17 passed (r202c.sp, 28 % more points) and a 40 ps largest step did not (r202t.sp).

**The operating point.** With the master-slave flop 1 (two latches) and the cross-coupled EN/ENB
pair, the operating point at t = 0 failed for seed 303 (with and without .nodeset on flop 1's
latches; deck r303b.sp). The decks therefore start without one (uic): every node at 0 but flop 1's
latch nodes (.ic at the state REF = 0 gives them); TRST is high for the whole first REF cycle, so
the ring, the counters and the flops settle before the first conversion (o303a.sp passed).

**Cost.** With the CKV edges as PWL corners (breakpoints: ngspice restarts at first order with a
tenth of the next interval after each) and the flops' floating nodes, a frozen CKV period costs
some 33 points at 1e-16 (26 at 1e-15); the ring's window some 300 to 370 points a cycle. On this
machine, loaded by the other helpers, a point of the 486-transistor TDC costs about 11 ms (4.1
Newton iterations): the first full-length run 1 of one seed (seed 101, 8 conversions a sweep
point, 42 cycles) took 437 s of CPU for 168 ns, 894 points a cycle.

## Where the points go, measured (second cut of the bench's cost)

**Profile.** Eight cycles at ss, seed 101's mismatch, the bench's settings (deck
/tmp/iwagro-tdc2/prof/p0.sp: a reset, one conversion, six sweep conversions at u = 90, 90, 155,
155, 45, 200 ps; 96.5 s of CPU, 8,393 points, 33,656 Newton iterations: 11.5 ms a point, 2.9 ms an
iteration). Points in each 250 ps of a conversion cycle, from 2 ns before the base CKV edge B:

| part of the cycle | points | share |
|---|---|---|
| 13 CKV periods with the ring frozen (REF low, and REF high after the read) | 44 to 57 each, ~640 | ~60 % |
| the three periods of the ring's window (REF rise to RT + 150 ps, forced 2 ps steps) | 380 to 445 | ~40 % |
| a whole conversion cycle | 1,027 to 1,083 | |

Within a frozen CKV period the points sit in the 40 ps after each CKV edge, at steps of 0.3 to 5
ps: the flops' nodes switch on every edge (flop 1's clock inverter and latches, the TSPC nodes of
flops 2 to 4), and each PWL corner restarts the integration at first order.

**Candidates.**
- CKV held in the idle part of each cycle: 22 % fewer points, 15 % less CPU, but the codes differ
  from a run with CKV running (docs/notes/tdc-ckv-hold.md): not used.
- KLU in place of Sparse 1.3: the same deck took 100.9 s against 96.5 s (p0k.sp): the cost is the
  BSIM-CMG evaluation, not the matrix.
- chgtol 1e-16 (22 % fewer points, the accuracy of 1e-17 in the table above) aborted once in a
  full run (seed 202, above); a run that aborts gives no figure, so it is not taken without a
  full run that shows it safe at every seed.
- Cycles: the rows need 4 x 64 sweep conversions and 64 of the fixed interval (320 of the 387
  cycles); the scan (8 cycles) gives the aperture for the edge tests of run 2, the releases (16),
  edge tests (about 25 with their positioning) and calibration windows (19) are the review's
  checks. Nothing left to drop that no check needs.

**The order of the decks.** Splitting run 1 in two decks of about equal length (the scan with
sweep points A, B; then C, D, each from its own reset) was tried on paper: an event simulation of
the pipeline with deck times of 1,780, 1,680 and 1,360 s (scaled from the lead's run of seed 101,
12.9 and 10.8 s a cycle; /tmp/iwagro-tdc2/sched.tcl, sched1.tcl) ends the eight seeds at 167
minutes with run 2 one at a time while first decks wait, 185 with run 2 always first, and 160
with the bench's two decks a seed at four at once (eight seeds fill the four cores twice). The
bench keeps its two decks.

**Outcome.** The bench's cost is what it was: about 60 to 80 core-minutes a seed (~387 cycles x
~1,050 points x 11 to 13 ms), some 160 minutes of wall time for eight seeds on four cores. The
25-minute plan needs about 12 core-minutes a seed, a fifth of what the cycles the rows need cost
at the product's timing with this model, even with CKV held.

**The full run of 2026-12-20 (attempt 2, not finished).** `signoff sim signoff/iwagro.toml tdc
--corner ss`, four decks at once, started 20:16 (run folder build/signoff/iwagro.sim.tdc/spec/tdc/
ss/tdc). Run 1 of seeds 101 to 404 advanced at 19 to 25 ns of simulated time a minute a deck, the
8 cores' load average about 7 (20:25), and reached 0.89 to 0.91 us of its 1.065 us
by 20:57 (41 minutes): about 48 minutes for run 1 at that load. At 20:57 the lead stopped the
four ngspice runs (and the loop bench's development runs) to give the cores to CI, which runs the
same bench (its eight seeds at once) in its own clone from commit 7cbf003. This run printed no
figure; the TDC rows' figures of attempt 2 are CI's.
