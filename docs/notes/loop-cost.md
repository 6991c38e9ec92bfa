# loop: over its CPU-minute budget at tt too, and why the solver's settings do not cut it

**Seen.** The CI run of commit f2a39f6 stopped at its own 110-minute guard with the faults' reruns
only 75 s old: the main phase had taken some 108 minutes. In the CI rehearsal of commit
da5a1f0 (a clean clone, 2026-12-21 15:18 UTC) the `loop` run at tt spent 10.2 wall minutes on its
block decks and aperture scan, then simulated 49.6 ns of its 329 ns transient in 13.8 minutes
(3.6 ns a minute at a load of 4 to 8): some 100 minutes for the run, the longest of that phase. The architecture's budget for
a `loop` run is 50 CPU-minutes alone, set when the run took 38 alone "as landed".

**Measured** (the rehearsal's tt deck, loop.sp, run by hand on this machine with one ngspice a
deck and six at once at most, 2026-12-21 17:38 to 18:01 UTC; the decks in /tmp/lalone):
- The deck holds 966 FinFETs (dco 260, of which the fine decoder 96 and the fine bank 80; tdc 468;
  cnt6 177; reftime 22; ckvbuf, outbuf, bias and refbuf 39), against 707 when the 38 minutes were
  measured; and it runs 82 reference cycles (the specification's 64, then the step and 17
  conversions, docs/notes/loop-one-run.md), against 64 then.
- Its first 12 ns: 166 CPU-s, 4,155 time points, 14,134 Newton iterations (11.7 ms an iteration,
  12 us a FinFET an iteration). Its first 40 ns: 632 CPU-s, 13,943 points, 53,677 iterations (3.85
  a point). 87 to 91 % of the steps sit at the largest step of 3 ps: the step limit, not the
  truncation error, sets the number of points.
- So the transient alone costs about 3.8 simulated ns a CPU-minute: 86 CPU-minutes for its 329 ns,
  and 67 for the specification's 64 cycles alone, before the block decks.
- The whole bench at tt on a clean clone of commit f2a39f6 (`signoff sim signoff/iwagro.toml loop
  --corner tt`, 2026-12-21 17:47 to 19:29 UTC, beside the `tdc` bench's two decks and a `loop` run
  at ss: load 3 to 6 on 8 cores) took 101.4 CPU-minutes: the transient 5,489 s (91.5 minutes, 3.6
  ns a minute), the block decks and aperture scan some 9.6. Its figures equal the CI run of commit
  7cbf003's to the last digit (phase_pp 18.97 ps, spur -64.25 dBc, power 4.113 mW, REF margin
  110.69 ps, model agreement 10.01 %).

**Tried** (each the same deck to 12 ns, or to 40 ns where named; user CPU against 165.8 s):
- reltol 2e-3: 153.0 s (-8 %); trtol 14: 165.6 s (no change: ngspice sets trtol to 1 for any
  XSPICE device, "Reducing trtol to 1 for xspice 'A' devices"); reltol 3e-3 with trtol 14: 163.5 s;
  method gear: 175.3 s (+6 %); chgtol 1e-13: 166.0 s.
- xtrtol 7 (ngspice's own override of that reduction, "Override trtol to 7"): 166.6 s to 12 ns and
  584 s against 632 s to 40 ns (-7.6 %; 97 % of the steps then at 3 ps); xtrtol 3: 164.4 s.
- A largest step of 5 ps with xtrtol 7: the run ended on its time step at 5.69 ns (as the 6 ps and
  ff decks did, docs/notes/loop-sim-cost.md, loop-ff-cost.md).

None of these is taken: the best, 8 %, is inside the scatter of a loaded machine and would not
bring 86 minutes to 50.

**Cause.** The cost is points times iterations times device evaluations, and the largest step
fixes the points: 83 a DCO period, the fewest that keep the frequency (the 6 ps deck slipped a
period). Since the budget was set the deck grew by 37 % in FinFETs and the run by 28 % in cycles.

**What follows.** The `loop` bench leaves the sign-off until it is cut (the rule for a bench over
its budget): its rows lock_phase, ref_spur, power_analog, model_agreement and ref_margin_loop
stand open in signoff/pending with this cost, and the bench runs by hand through
signoff/iwagro-design.toml (`make loop`). The cuts that remain are not the solver's: the step
inside the 64 cycles once the logic tracks by cycle 11 in preset mode (design review R30, the
logic's issue) saves 17 cycles; the rest needs fewer device evaluations a simulated ns (the kit's
BSIM-CMG through OSDI costs some 12 us a FinFET an iteration here) or a budget that the
architecture sets for the deck as it now stands.
