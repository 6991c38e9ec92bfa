# CI did not finish in its 120 minutes: where the time goes, and what was cut

**Seen.** The project's CI on commit 2f63c2e did not end within its 7,200 s. The rehearsal of
commit 7cbf003 on this machine had taken 137 minutes, and since then the loop bench at ff reruns
its transient with a 2 ps largest step after the abort at 6.5 ns (docs/notes/loop-ff-timestep.md),
some 50 to 67 minutes of one core more. In that rehearsal the `tdc` bench ran from minute 9 to
minute 127 and the planted faults, which start only when every bench has ended, from 127 to 138.

**What the machine does** (the first six cycles of the CI's run-1 deck of seed 101 at ss, copies
run side by side, 2026-12-21, folder /tmp/lead/perf): one run alone took 49 s (6,357 points,
25,162 Newton iterations: 1.95 ms an iteration, 8.2 s a REF cycle). Four at once took 64 to 67 s
each, eight at once 71 to 88 s, sixteen at once 146 to 153 s (ngspice's "analysis time" is wall
time; each run's CPU time was 75 to 79 s at eight and at sixteen). The eight cores carry some 4.5
to 5.5 such runs' worth of work, however many are started. Counted in run-minutes (minutes of one
run alone), the rehearsal of 7cbf003 held about 700 before the faults, 423 of them the `tdc`
bench (8 seeds x 387 REF cycles x 8.2 s): about 5.5 run-minutes a minute of CI.

**The budget.** Design review R5 gives the TDC's seeds 30 minutes on the free cores and the whole
sign-off 80 minutes on 8 cores; CI stops at 120. Without the `tdc` bench the benches hold some 280
run-minutes (loop about 125 with ff's 2 ps rerun, instage 76, dco 50, cnt 15, model 12), some 50
minutes of the machine. Eight seeds of the `tdc` bench alone fill 77 minutes more, before the faults'
tail: CI cannot end within 120 minutes with them, whatever else is cut.

**Taken.**
- *One seed in CI, not eight.* The bench runs seed 101 (53 run-minutes); 202 to 808 are run with
  IWAGRO_TDC_SEEDS (a designing run, which prints no figure). This is a skip, and it stands in
  signoff/pending (`tdc-seeds`): the rows tdc_wrong_codes, tdc_acc_error and tdc_qnoise are judged
  on one mismatch sample in CI. In the CI run of 7cbf003, with all eight (its log,
  spec/tdc/ss/command.log), seed 101 gave 24 wrong codes (202 to 808: 13, 7, 12, 16, 9, 2, 17), a
  running-sum error of 4.0 steps (2.0, 2.0, 2.0, 2.5, 2.5, 3.5, 3.0), qnoise 0.1153 ps (0.1096,
  0.1151, 0.1197, 0.1173, 0.0925, 0.1144, 0.0945) and a calibration error of -0.76 % (-1.49, -0.36,
  +0.35, -0.14, -0.11, +0.60, +0.37 %): the worst wrong-code count and running sum of the eight, not
  the worst qnoise (seed 404) or calibration error (seed 202). That is one run's reading, not a
  rule: a fault that shows on one seed in eight is likely missed by one. Four seeds, then two, were
  tried first (below): with two, the rehearsal of commit 0da185c still put the loop at ff, CI's
  longest chain, near minute 110 (its transient at 3.4 ns a minute with nine processes running).
- *Run 1 in four decks.* A seed's run 1 (266 cycles) is four decks side by side, each from its
  own reset: the scan with sweep point A (74 cycles), then B, C and D (66 each); run 2 (121
  cycles) starts when all four are read. A seed's chain falls from 387 cycles to about 195, for
  six cycles more a seed. The rehearsal of commit fcd8324, with run 1 whole and niced, showed why:
  while the three loop runs and the other benches held the cores, the TDC's four decks got what was
  left and had reached 104 to 108 ns of their 1,065 after 13 minutes (the rehearsal was stopped at
  minute 27 to take this in).
- *Priority and few processes.* The TDC's decks (and the input-stage bench's, which share its
  runner) run at nice 10, so that the loop's three transistor runs, CI's longest chains, and the
  single runs of the other benches take a core first; and the `tdc` bench keeps four decks at once,
  the `instage` bench one (a corner), the `cnt` bench one, where they kept eight, four and (briefly)
  three. A rehearsal of commit 3aec9f5
  with eight and four (two corners of `instage`: 16 niced decks beside the loops, the `cnt` bench and
  the rest; load average 17 to 19 on 8 cores) ran the loop's transient at tt at 4.0 ns of 329 a
  minute, against about 8.7 alone: a niced process still runs on every core left idle and still
  evicts the others' caches, so each process beyond the cores slows the loops. It was stopped at
  minute 22 and restarted with four and two decks and four seeds (commit bab89b7): then the load
  average was 11 to 15, the loop's transient at tt ran at 4.0 ns a minute, and at ff, with its 2 ps
  step, at 2.5 to 3.3 ns a minute (6.6 alone), which would have ended the ff run near minute 120;
  the loop runs had started at minutes 16 to 18, after the dco and model benches' first runs and
  the loop's own block decks (the aperture deck took 414 s beside them). It was stopped at minute 28.
  This machine is bound by its memory more than by its cores: the busier it is, the slower each run,
  and the loop at ff (about 50 minutes of one core alone at 2 ps) is CI's longest chain.
- *The loop at ff from a 2 ps step*: every 3 ps run of the ff deck ended at 6.5 ns, so the bench
  starts ff at the retry's step and saves the three minutes of the aborted start.
- *Two seeds of `instage` too*, one deck at a time. The input-stage bench (own row ref_margin,
  design review R19) runs seeds 101 and 202 of its eight (signoff/pending, `instage-seeds`): in the
  CI run of 7cbf003 seed 101 held the least margin at both corners (ss 65.54 ps, then 202 at 94.45;
  the other six 68.68 to 83.97; ff 83.74, 202 at 94.89, the others 85.97 to 94.69). The spread over
  seeds (about 29 ps at ss, from the TDC line's offset under mismatch) is why the bench does not
  run nominal transistors only.
- *Side by side within a bench.* The dco bench runs its two supply-gain and two drift decks at once
  (`signoff sim ... dco --corner tt`: the same kvdd_ghz_v and drift_margin_mhz at all three
  temperatures as the CI run of 7cbf003, 404 to 418 s a point); the cnt bench its three frequencies
  (253 s against 468, the same figures at tt); the model bench runs the DCO's two decks and the TDC's at once, then its three
  FCWs at once (`signoff sim ... model --corner tt`: 244 s against 866 s in the rehearsal, the same
  lock times and bandwidths to the printed digit); the loop bench runs flop 1's aperture deck beside
  those block decks (tt: the same presets and aperture, 121 s for all four). Both matter most at the
  end, where the kdco_bypass fault reruns the model bench at every corner.
- *A retry.* A TDC deck that ends on its time step runs once more at a tenth of the charge
  tolerance (1e-18 C) before it is read (tdc::retry_deck); none did at 1e-17 in the rehearsal.

**Tried and not taken.**
- *Two sweep points about the fixed interval* (run 1 from 266 to 138 cycles): design review R17
  found exactly that a line from two points with the fixed interval between them reads 0.07 step
  of bow a conversion as 4.5 steps over 64, and asks at least four. Reverted before any run.
- *Time-step settings* (the six-cycle deck; points and Newton iterations against 6,357 and 25,162):

| change | points | iterations | frozen ring nodes at the reads, against the deck before |
|---|---|---|---|
| chgtol 1e-16 C outside the forced windows | 4,861 | 19,257 (-23 %) | within 1 mV a cycle |
| trtol 20 | 4,574 | 18,073 (-28 %) | 7 mV a cycle, growing: a phase error |
| reltol 2e-3 | 5,200 | 20,385 (-19 %) | 3 to 4 mV a cycle |
| gear integration | 8,444 | 33,962 (+35 %) | - |
| chgtol 1e-15 | ended on its time step at 37 points | | |
| trtol 20 and chgtol 1e-16 | ended on its time step at 40 points | | |

  chgtol 1e-16 has the accuracy of 1e-17 (docs/notes/tdc-sim-cost.md) but not its robustness. In
  two full runs of the bench at ss (2026-12-21; logs in /tmp/lead/val/hold-run1-logs and
  /tmp/lead/val/chg16-run) run-1 decks ended on their time step at 1e-16 at the start (seeds 202,
  606, 808, 0.29 to 0.31 ns: the first CKV edges on nodes at 0), 43 and 76 ps after the forced
  window closed (seeds 303, 505: the counters still rippling) and, with both of those covered by a
  forced window from 0 to 0.7 ns and 100 ps longer windows, in an idle stretch (seed 101 at
  364.8 ns, 47 ps after a CKV rise, after 27 minutes of work). Each such deck runs again from its
  start, so 1e-16 costs more than it saves.
- *CKV held in the idle part of quiet cycles*: decks then ended on their time step at 1e-17 too
  (docs/notes/tdc-ckv-hold.md).
- *The loop at ff with cheaper steps than 2 ps* (the ff deck of the rehearsal): a 3 ps step with
  cshunt 1e-18 F ended at 7.62 ns, a 2.5 ps step at 9.78 ns, 3 ps with the TDC's forcer (about
  2 ps steps) for the first 40 ns at 10.59 ns. Read from the 3 ps run's waveform (/tmp/lead/ffG):
  at 6.50 ns flop 1's master latch of the input stage flips within three steps (m2 from 0.754 to
  0.005 V, m1 from 0.151 to 0.711 V) on a CKVT edge, ff at -40 C. The rerun keeps 2 ps.

**Expected now** (run-minutes): tdc 53, loop about 130 (ff's 2 ps run alone about 50), instage 19,
dco 50, cnt 15, model 12: some 280, then the faults' tail; the loop at ff is the longest chain. This
setting was not rehearsed whole in the session that made it (the rehearsal of commit 0da185c, with
two seeds, is in docs/review.md, R5, and the README's Run times).
