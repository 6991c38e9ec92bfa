# The `tdc` and `tdcn` benches' cost at R26's plan (measured under load)

**How it is counted.** Each deck's CPU time comes from the shell's `times` after its ngspice run
(LOG.times beside each log, tdc::cpu_times): ngspice's own "analysis time" is wall time, and a deck
with a `.control` block prints no "Total elapsed time". The machine was never idle here: three
other helpers ran their benches beside these, load average 6 to 9 on 8 cores. Under that load a
Newton iteration of the TDC deck cost 3.9 to 5.4 ms of CPU, against 1.95 ms measured alone on this
machine (docs/notes/tdc-ci-cost.md, the lead's six-cycle deck, 2026-12-21). So the CPU times below
are not the "alone on an idle core" the budget asks for; the figure alone is estimated as the
decks' Newton iterations (each log's "Total iterations") times 1.95 ms, and stated as an estimate.

**Where the points go** (the `tdcn` deck L, nominal, first schedule, /tmp/tdcw/prof, 14 ns, 5,557
points, 23,359 iterations): a 1 ns slot takes about 450 points, some 290 of them in the forced
window from 20 ps before REF to 150 ps after RT's launching edge (steps of 1.7 ps), about 160 in
the two idle CKV periods (50 to 60 points a period, as at the product's timing). The free run costs
about 500 points a ns (forced throughout).

**tdcn** (nominal, ss; deck L 32 ns, deck C 42 ns with six edge tests, one deck at a time). Clean
tree, `signoff sim signoff/iwagro.toml tdcn --corner ss` of 2026-12-21 12:05 (folder
build/signoff/iwagro.sim.tdcn/spec/tdcn/ss/tdcn): 132,258 Newton iterations (deck L 56,785, deck C
75,473); CPU 535 s (8.9 min) at load average about 9, 625 s wall; estimated alone 258 s (4.3 min),
within its 5. The same schedule at 11:23 (load 7.5 to 8): CPU 686 s. The first schedule (ten edge
tests, 4 ns free run, 91 ns) took 162,749 iterations (5.3 min alone by estimate, over the budget):
the bench now runs six edge tests and a 2 ns free run. Under the faults deck C never runs (no line):
201 s CPU (gro_reset, 57,532 iterations) and 215 s (instage_bypass, 52,615), load 8 to 9.

**tdc** (eight seeds at ss with mismatch; two decks a seed, deck L 40 ns and deck C 105 ns, about
145 simulated ns a seed, and deck P, nine conversions at the product's spacing, 41 ns, on seeds 101
and 202; two decks at once). `signoff sim signoff/iwagro.toml tdc --corner ss`, started
2026-12-21 11:41 at load average 6.2, ended 13:04 (load 6 to 9 throughout; folder
build/signoff/iwagro.sim.tdc/spec/tdc/ss/tdc, rawfiles deleted once read):
- Newton iterations: deck L 74,557 to 75,285, deck C 184,203 to 195,912, deck P 41,032 and 41,613;
  2,216,594 in all: **about 72 CPU-minutes alone** by the 1.95 ms estimate (9.0 a seed with
  deck P, 8.6 without), within the 80 of the architecture's table;
- CPU time measured under that load: 8,777 s (146.3 minutes), 875 to 1,241 s a seed (deck P 195 s
  each); no deck needed the retry at 1e-18 C;
- wall time 4,688 s (78.1 minutes) with two decks at once, the bench's own run time as it printed
  it. The [[bench]] entry's `minutes` (240) is about three times that, a net for a hung run.

The estimate alone rests on one rate measured on this machine by the lead, not on a run here on an
idle core: the machine was never idle during this work. What would make it a measurement: the
same command with nothing else running, or one deck L and one deck C of one seed alone and the
rest scaled by iterations.

**Measured again, and three seeds in the sign-off** (2026-12-21 evening). The CI run of commit
f2a39f6 ended at its 110-minute guard (docs/notes/loop-cost.md); with the `loop` bench out of the
sign-off for its cost, the `tdc` bench (78 wall minutes in the run of 11:41) is CI's longest chain. The same command on a clean clone
of f2a39f6 (`signoff sim signoff/iwagro.toml tdc --corner ss`, from 17:47 UTC, folder
/tmp/tdcalone/build/signoff/iwagro.sim.tdc/spec/tdc/ss/tdc; beside it two `loop` runs and, until
18:03, some short ngspice runs: load average 3 to 6 on 8 cores), per deck from its LOG.times:
- seed 101: deck L 423.6 s (75,285 iterations), deck C 1,007.5 s (191,487); seed 202: 390.1 s
  (74,705) and 1,042.1 s (195,912); seeds 303 and 404: deck L 395.5 and 394.1 s. That is 5.3 to
  5.6 ms an iteration and some 24 CPU-minutes a seed; deck P of seeds 101 and 202 3.07 and 2.77 CPU-minutes (41,032 and 41,613 iterations); the whole run 194.7 CPU-minutes in all (11,327 s of decks, the rest the bench's own Tcl and the quantiser fits), 100 wall minutes.
- So the eight seeds of R26's plan cost some 195 CPU-minutes here, against the bench's 80 (the
  1.95 ms of the lead's six-cycle deck is not this deck's rate; the run of 11:41, at 3.96 ms an
  iteration under a heavier load, shows how much the machine's rate itself moves).

- The `tdcn` bench on the same clone (19:30 UTC, beside the last `loop` run, then alone): deck L
  248.7 s (56,785 iterations, 4.4 ms each), deck C 354.4 s (75,473, 4.7 ms): 10.1 CPU-minutes,
  612 s wall, twice the 5 it was planned at on the 1.95 ms estimate. Under either fault only deck
  L runs (no line forms, so no deck C): some 4.2 CPU-minutes a fault.

**Taken.** The bench runs the first three of the eight seeds, 101, 202 and 303 (deck P on 101 and
202): some 78 CPU-minutes by the figures above, within 80; with two decks at once about 47
wall minutes. Seeds 404 to 808 run only by hand (IWAGRO_TDC_SEEDS), as a designing run that
prints no figure. This is a skip, listed in signoff/pending (`tdc-seeds`); the
three seeds were fixed by their order in R14's list, not by their figures.

**With the ring of the third attempt and deck R** (commit 8bcd2eb; docs/notes/tdc-freeze-isolation.md,
tdc-release-cal-deck.md). The ring's switches now sit next to each output and its decks need fewer
points: in the CI rehearsal of 8bcd2eb (2026-12-21 from 23:58 UTC, load 3 to 8) deck L took 289.0
to 335.6 CPU-s and deck C 904.3 to 932.4 (against 390 to 424 and 1,007 to 1,042 in the run of
17:47 above), deck P 148.1 and 221.8, deck R 288.4: seed 101 27.9 CPU-minutes with decks P and R,
202 24.3 with deck P, 303 20.4; the bench 74.4 CPU-minutes (its own Tcl included) and 43.2 wall
minutes, within its 80. Eight seeds would cost some 175.

**The `tdcn` bench in one deck** (2026-12-22): docs/notes/tdcn-bench-cost.md (4.10 to 4.83
CPU-minutes for the deck of commit 3fa8ee1 in three runs at a load of 1.3 to 2.1, against the 10.1
above; under either fault the same one deck runs, 4.56 and 5.21 CPU-minutes).
