# TDC line from the ring's continuous phase (design review R17 as revised by R26)

**Method** (scripts/tdc.tcl, tdc::free_fit, tdc::intercept, tdc::advance, tdc::cont_line; tested in
tests/tdc.test on small data with known answers).
- *The free run.* With CKV held low and REF high, RT never rises and EN = REF: the ring runs free.
  Every VDD/2 crossing of the 31 nodes is one ring step, and its node and direction give its ring
  position p (0 to 61, the canonical order of scripts/lib/gro.tcl). The step tau is the mean time of
  62 m steps between crossings of one position m ring periods apart (so each position's own offset
  cancels); each position's offset d_p (in steps, mean 0) is its mean residual against a + i tau.
  K = T / tau, in steps a CKV period.
- *A conversion's intercept.* Its crossings from EN's rise + 50 ps to EN's fall - 15 ps, numbered
  along the ring from the first one's position, give a = mean(t - (i + d_p) tau): the time at
  which the ring, running as in the free run, would have stood at position 0 (modulo 62 tau).
- *Its advance.* The ring starts a fixed delay ds after REF's rise r and stops a fixed delay after
  RT's launching edge, so from one start to the next it advances
  A_j = ((r_(j+1) - a_(j+1)) - (r_j - a_j)) / tau steps, modulo 62, taken on the branch nearest EN's
  high time over tau. This is exact when ds is the same for both conversions: only pairs of
  conversions with the same REF lead are used (see below).
- *The line.* Its slope is the free run's (1 / tau steps a ps, design review R26: K from a free
  run); its offset the mean over four intervals (REF 50, 62, 80, 92 ps before its edge: windows
  300 to 342 ps) of each interval's mean advance less the slope times its mean window; each
  interval's distance from the line is the bow. The slope of the least-squares line through the
  four is printed beside the free run's, and a ring whose phase does not carry from one conversion
  to the next (the slope through the intervals more than 25 % from the free run's) gives no line.
  The fixed interval's window is the half-step point of the line between the second and third
  intervals; its own continuous advance (its consecutive pairs) is printed beside the line's value
  there, with the running sum against it.

**Measured** (`signoff sim signoff/iwagro.toml tdcn --corner ss`, 2026-12-21 10:42, nominal
transistors, the first schedule with intervals at REF 30, 55, 80, 105 ps; folder
build/signoff/iwagro.sim.tdcn/spec/tdcn/ss/tdcn; rerun by hand in /tmp/tdcw/an with the rawfiles
kept, the same decks):
- free run of 4 ns: tau 4.3262 ps, K 57.787 steps a CKV period, crossings within 0.001 step of
  the fit, none out of order, position offsets 0.07 step peak to peak (nominal);
- within an interval, conversions followed by one of the same lead agree to 0.01 to 0.02 step
  (30 ps: 70.771, 70.795; 55 ps: 76.339, 76.323, 76.334; 80 ps: 82.150, 82.139, 82.194;
  105 ps: 87.961, 87.966); the 15 pairs of the fixed interval (318.35 ps) 79.388 to 79.425;
- the slope through the intervals 57.92 steps a CKV period against 57.79 from the free run
  (+0.23 %), offset 24.9 ps. In the final schedule (2026-12-21 11:23, same folder) the intervals'
  advances lay within 0.001 to 0.009 step of their means, the slope through them 0.47 % above the
  free run's, the bow within 0.015 step, and the fixed interval's own advance 0.018 step below the
  fitted line (that run fitted the line's slope too; the bench now takes the free run's: see
  docs/notes/tdc-line-precision.md).

**Failure met: pairs across REF leads, and an interval where the start moves** (fixed).
- *Seen.* In that first run one conversion of an interval could lie 0.25 to 0.3 step from its
  neighbours (30 ps: -0.079 step from the line where its two neighbours gave +0.142 and +0.166;
  105 ps: +0.273 where the others gave -0.043, -0.038), and the fixed interval's own advance lay
  0.095 step below the line, which over 16 conversions is 1.5 steps of running error that the TDC
  did not make.
- *Cause.* EN's rise after REF's (at VDD/2) moves with REF's lead on the CKV edge that flop 1
  samples: 82.6 ps at 30 ps lead, 83.8 at 55, 83.7 at 80, 83.4 at 105, 81.3 to 82.0 at 2 to 16 ps
  (read from the rawfile). The odd conversions were the last of their interval, paired with the
  next interval's start: A then carries the difference of the two start delays (82.6 - 83.8 =
  -1.2 ps, -0.28 step). And at 30 ps the ring runs about 1 ps longer than the line through the
  others, which tilted the line at the fixed interval. REF near flop 1's aperture (the scan, 2 to
  16 ps) shows the same, about +0.3 to +0.4 step against the line.
- *Fix.* An advance is taken only from a conversion followed by one of the same kind and lead
  (tdc::advances; test tdc-advance-lead); the intervals moved to 50 to 92 ps, where the start delay
  is flat to 0.1 ps; each interval has four conversions (three pairs) in `tdc`, three (two pairs) in
  `tdcn`.
