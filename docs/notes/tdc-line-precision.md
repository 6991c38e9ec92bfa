# TDC: with mismatch, a line from a few conversions at four intervals is too coarse for the running sum (open, for the lead)

**The need.** The row tdc_acc_error judges the running sum of 64 codes of a fixed interval against
the line's value there: a line off by e steps a conversion adds 64 e. To judge +-1 step, the line
must hold to a few thousandths of a step.

**Seen** (the `tdc` bench's deck L at ss, seeds 101 and 202, 2026-12-21 11:06 to 11:32, run folder
build/signoff/iwagro.sim.tdc/spec/tdc/ss/tdc, stopped at minute 34 to change the line; the decks'
rawfiles read again with /tmp/tdcw/peek/peek.tcl). With 15 mV mismatch the ring's continuous
advance from one start to the next scatters with the state it starts from: within one interval,
conversions of the same window and lead differ by up to 0.44 step (seed 101: largest distances
from the interval's mean 0.043, 0.217, 0.419, 0.444 step; seed 202: 0.039, 0.157, 0.136, 0.223),
against 0.001 to 0.009 step with nominal transistors. The intercepts themselves scatter 0.07 to
0.2 step about the free run's pattern, which over 60 to 90 crossings puts each intercept within
about 0.02 step: the scatter is the ring's, not the measure's. The slope through the four
intervals came out 2.8 % (seed 101) and 0.3 % (seed 202) from the free run's.
- With three advances an interval (four conversions), the line's offset has a standard error of
  0.084 step on seed 101: 5.4 steps over 64 conversions, five times the row's limit.
- The fixed interval's own continuous advance over its 63 pairs is far better held (the sum
  telescopes: its error is the difference of two start delays over 63, about 0.006 step):
  81.539 steps against the line's 81.500 on seed 101 (+0.039 step a conversion, 2.5 steps over
  64), 79.495 against 79.500 on seed 202. The running sum of the codes against that own advance
  was 1.85 (101) and 1.46 steps (202), against the line 3.5 and 1.5 (the first line, fitted
  slope).

**All eight seeds** (the full run of 2026-12-21 11:41 to 13:04, the line's slope from the free run;
folder build/signoff/iwagro.sim.tdc/spec/tdc/ss/tdc): the offset's standard error 0.084, 0.041,
0.071, 0.054, 0.048, 0.025, 0.041, 0.070 step (seeds 101 to 808), that is 5.4, 2.6, 4.5, 3.5, 3.1,
1.6, 2.6, 4.5 steps over 64 conversions; the fixed interval's own advance less the line +0.009,
-0.003, +0.018, -0.024, +0.010, -0.043, -0.025, -0.050 step a conversion. Running sums against the
line (the row's figure): 2.0, 1.5, 2.0, 1.5, 2.5, 3.5, 2.0, 4.5 steps; against the interval's own
advance: 1.69, 1.64, 1.33, 1.81, 2.37, 1.31, 1.05, 2.11 steps. The seeds with the largest figures
against the line (606: 3.5, 808: 4.5) are those whose own advance lies farthest from the line
(-0.043, -0.050 step, 2.7 and 3.2 steps over 64); against their own advance they give 1.31 and 2.11.

**What it means.** Design review R26's line (K from the free run, the offset from a few
conversions at four intervals) holds for nominal transistors (tdcn: standard error about 0.003
step, 0.05 step over 16) but not with mismatch at ss: there the row's figure mostly measures the
bench's line, not the TDC. The bench prints, per seed, the offset's standard error (and the
steps it makes over 64), the fixed interval's own advance less the line, and the running sum
against that own advance, beside the row's figure.

**What would close it** (the lead's choice; not done here). Either judge the running sum against
the fixed interval's own continuous advance (a continuous measure of the ring from crossing times,
independent of the codes, held to about 0.006 step; it would no longer see a bias of the ring's
advance at that one window against the TDC's mean transfer), or give the line some 3,000
conversions (0.084 step x sqrt(12 / 3,000) = 0.005 step), which no budget allows. The spread
itself (the ring's advance depending on the state it starts from, up to 0.44 step with
mismatch) is a property of the TDC that the next issue's repairs may reduce.
