# TDC, attempt 2 at ss: both rows still missed, by smaller margins and for other reasons

**Run.** The `tdc` bench in the CI run of commit 7cbf003 (2026-12-20; eight seeds at ss, 0.665 V,
125 C, delvtrand 15 mV sigma, the product's timing; run folder build/signoff/iwagro/spec/tdc/ss of
that CI clone; 6,996 s wall with eight decks at once, 87 to 88 core-minutes a seed).

**What the repairs of design review R14 to R18 did, as the run reads them.**
- R14: every seed counts every ring edge (P0 576 to 584 rises against as many CA steps, the same
  for P15 and CB); CA and CB never disagree; no seed runs fast any more (step 4.32 to 4.36 ps on
  all eight, against 2,000-step errors on two seeds at attempt 1).
- R15: ten reset reads a seed, each s_r = 23 with both counts 0.
- R16: EN/ENB skew -6.8 to +3.4 ps over seeds (seed 505 starts at -6.8 ps); frozen states that
  are no ring state: 0 to 120 a seed (seed 707: 120); the frozen state differs from the running
  state just before the freeze by one step at most.
- R18: K = G(2) - G(1) within -1.49 to +0.60 % of the free run (seed 202 at -1.49 %, over the
  1 % the review asked).
- qnoise_ps 0.120 ps (row tdc_qnoise, at most 0.15: met).

**What misses.**
- tdc_wrong_codes 24 (worst seed; 2 to 24 a seed, 100 in all). Every wrong code listed is exactly
  two steps from the ideal, and they cluster at certain windows (seed 101: sweep point A, 295 ps,
  and D, 450 ps; seed 505: point C, 405 ps), in both signs (74 and 78 about 76).
- tdc_acc_error 4 steps (2.0 to 4.0 a seed over 64 conversions; the line's bow is 0.002 to 0.075
  step, the read nonlinearity by ring state -0.95 to +0.92 step).

**Cause: not yet established.** A code is the difference of two frozen states, so one state read a
step off makes two codes one step off, not one code two steps off; codes two off in both signs
point at a state read two steps off or at a ring front that advances by two steps in one read (the
skip-5 ring's front spans six to eight nodes part-way, docs/notes/tdc-freeze-skew.md). Seed 707,
with the most invalid frozen states (120), has the fewest wrong codes (2), so invalid states
alone are not it. Next: read the waveform of seed 101 at cycles 24 to 28 (the frozen nodes at CKR,
the decode of each, the window), before changing a circuit. Attempt 2 of 3 for both rows.
