# loop: the transistor run at ff ended on its time step at 6.5 ns

**Seen.** In the CI run of commit 7cbf003 (2026-12-20), the `loop` bench at ff stopped its
transistor run at 6.50 ns of 329 ns: "doAnalyses: TRAN: Timestep too small; time = 6.5033e-09,
timestep = 3.75e-24" (run folder build/signoff/iwagro/spec/loop/ff of that CI clone, loop.log).
The bench printed no figure at ff, so ref_spur, model_agreement and ref_margin_loop had no value
there. The runs at tt and ss of the same commit went through. The development run at ff before
it had been stopped before its transient began, so this deck had not been run to its end.

**Cause (as far as read).** The TDC's notes measured that ngspice with the kit's OSDI model cannot
recover from a failed time point: the retry starts from the failed Newton iterate, so one failure
ends the run, and failures come on steps that cross a fast edge of a floating node
(docs/notes/tdc-sim-cost.md). The loop deck uses ngspice's own charge tolerance, so the step is
set by the 3 ps ceiling and the truncation error of the larger charges only. Which node failed at
6.5 ns (during the first band and reset cycles, ff at -40 C) was not read.

**Fix.** The bench runs the transient as before; on that abort only, it runs the same deck again
from the start with a largest step of 2 ps and prints that it did; an abort then is an error (loop::run_transient, tests in tests/loop.test). A run
that needs no retry is the same run as before, so the figures at tt and ss of the CI run stand. A
smaller charge tolerance was tried and set aside: 1e-15 aborted later (with 3 ps and with 2 ps
steps) and 1e-16 costs three times as much a nanosecond (runs below), which CI cannot carry.

**Runs** (the CI's ff deck alone, 2026-12-20, the machine carrying CI's last benches, load about
11 on 8 cores; folders under /tmp/lead/):
- ffx/C, ngspice's own tolerance, to 6.4 ns: 2,198 points, 39 s of CPU (the CI run aborted just
  after, at 6.50 ns).
- ffx/A, chgtol 1e-15, to 14 ns: no abort, 6,305 points, 151 s of CPU (about 11 s a ns, the cost of
  the tt run without retry).
- ffx/B, ngspice's tolerance with a 2 ps largest step, to 14 ns: no abort, 7,173 points, 144 s.
- ffchg, chgtol 1e-16: no abort to 8.77 ns, and the bench's own retry at 1e-16 (signoff sim loop
  --corner ff in the main worktree) ran to 30 ns without abort, at about three times the cost a ns
  of 1e-15; both were stopped for time.
- ffA, chgtol 1e-15, the whole 329 ns: aborted at 24.67 ns (448 s wall, 332 s of CPU).
- ffB, a 2 ps largest step and ngspice's own tolerance, the whole 329 ns: ran to its end with no abort (169,724 points, 4,004 s of CPU, 67 minutes on a machine at load 4 to 8): the bench's retry.
- ffD, 2 ps and chgtol 1e-15, the whole 329 ns: aborted at 94.65 ns (1,616 s of CPU).
