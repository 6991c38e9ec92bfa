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

**tdc** (eight seeds at ss with mismatch; two decks a seed, deck L 40 ns and deck C 105 ns, and
deck P, nine conversions at the product's spacing, on seeds 101 and 202). Per seed: deck L 74,568
to 75,285 iterations, deck C 191,487 to 195,912: about 268,000, 8.7 minutes alone by estimate;
CPU 1,040 to 1,046 s (17.4 min) a seed at load 8 to 9.
