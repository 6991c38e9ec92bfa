# loop: the cost at ff, and why smaller steps only where flop 1 flips did not hold

**Seen.** The `loop` bench at ff runs its 82-cycle transient with a largest step of 2 ps, since
every 3 ps run of the ff deck ended on its time step at 6.50 ns (docs/notes/loop-ff-timestep.md):
169,724 points, 4,004 s of CPU at load 4 to 8 in the lead's run. With the block decks that give the
presets, the ff run is CI's longest chain and over the 50 CPU-minutes a `loop` run may take (the
architecture, section "Simulation cost and CI's time"; design review R27).

**The abort, read from the waveform.** A development deck of the bench's ff transient (the ff
presets band 14, fine 205, K_TDC 106.8590, KNORM 300.068; a 3 ps largest step; every node written;
/tmp/loopdev/ffp/a3, 2026-12-21) ended at 6.5033 ns, the point of the CI run, after 2,236 points and
7,977 Newton iterations. Through those 6.5 ns KICK is high and the DCO's bias is still settling (VBP
0.663 V at 0.5 ns, 0.356 V at 6.4 ns); the ring runs at a low swing and CKVT crosses mid-rail only
at 0.19, 2.18, 4.29 and 6.49 ns. At the last of these, with REF high since 5.03 ns, flop 1's master
latch takes REF: m2 falls 0.754, 0.652, 0.239, 0.005 V and m1 rises 0.151 to 0.711 V over three
steps of 3 ps, and the run ends there. ngspice with the kit's OSDI model does not recover from that
failed point (docs/notes/tdc-sim-cost.md). With a sinusoidal forcer over the start-up (steps 2.8 ps
on the median) the ring was instead running at about 3.5 GHz by 6.6 ns, KICK still high, and the run
ended at 7.346 ns on the CKVT edge 0.32 ns after REF fell (/tmp/loopdev/ffp/f30): the same flop's
flip after a REF edge, on another cycle.

**The forcer's step here.** The loop deck holds the logic in an XSPICE instance, and ngspice then
sets trtol to 1 ("Reducing trtol to 1 for xspice 'A' devices" in every loop log), so the `tdc`
bench's forcer (a sine of period fper on a 1 pF dummy node, steps of about fper/7.6 at trtol 7)
gives smaller steps in this deck. Measured on the forcer alone with one XSPICE bridge (2 ns, decks
in /tmp/loopdev/fcal): one sine, fper 15, 20, 30, 45 ps: mean steps 0.95, 1.25, 1.84, 2.55 ps;
a sine and a cosine on two nodes (the step then varies less over the period), fper 30, 32, 34,
36 ps: mean 1.51, 1.60, 1.71, 1.80 ps and largest 2.00, 2.25, 2.40, 2.59 ps.

**Tried** (each the bench's ff deck with the same presets; the load average on 8 cores 7 to 9,
other helpers' benches running):
- *v1*: 3 ps largest step; one sine of 30 ps (steps 1.84 ps on average, up to about 2.5) from 0 to
  30 ns and from 20 ps before to 600 ps after each REFIN edge. Ended at 7.348 ns (4,008 points,
  16,764 iterations; `signoff sim signoff/iwagro.toml loop --corner ff`, run folder
  build/signoff/iwagro.sim.loop/spec/loop/ff, its loop.abort.log; the bench's retry was stopped).
- *v2*: the same with a sine and a cosine of 30 ps (steps of 2.0 ps at most) and windows to 420 ps
  after each edge. It passed 7.35 ns and ended at 22.055 ns, inside the forced start-up (14,671
  points, 65,597 iterations; the abort log kept as /tmp/loopdev/v2_abort.log, its deck as
  /tmp/loopdev/v2_loop.sp). Its start-up at 1.5 ps steps cost about 30 s of CPU a simulated ns at
  load 8, against 21 s for the 2 ps deck's first 15.7 ns at load 6.
- Had it held, the windows (31 % of each cycle at 1.5 ps on average, the rest at 3 ps) and the
  start-up would have saved about a fifth of the 2 ps run's points, not a third.

**What this shows.** ngspice is deterministic: the 3 ps deck ended at 6.5033 ns here as in the CI
run, so the 2 ps deck, which went through once (169,724 points), goes through again while the
circuits and the presets stay as they are (the presets at ff this day: band 14, fine 205, K_TDC
106.8590, KNORM 300.068, in every run above). A step of 2 ps or less is no guarantee: the forced
deck of 2.0 ps at most ended at 22 ns, and the lead's 2 ps deck with chgtol 1e-15 at 94.65 ns
(docs/notes/loop-ff-timestep.md). Any change to the ff deck, a forcer included, is a new draw that
only a whole run validates, and an abort after the start costs a second whole run in the retry.
The bench keeps the 2 ps deck at ff; the forcer is not in the bench.

**The bench's cost, one deck at a time** (blocks, then the aperture scan, then the two model
runs, then the transient; the DCO's supply-gain deck left out, as the loop's model runs at the
measurement's own supply, where its supply gain multiplies zero). CPU of `signoff sim` and every
child (`/usr/bin/time -v`); each deck's CPU read from /proc every 5 s:
- tt, 2026-12-21 11:07 to 12:39 (`signoff sim signoff/iwagro.toml loop --corner tt --out
  build/signoff/loop-tt`), load 5.4 to 9.5 on 8 cores: 5,356 + 20 s, 89.6 CPU-minutes (DCO 208 s,
  TDC 333 s, aperture 93 s, model runs about 8 s, transient 4,701 s for 115,462 points and 474,448
  Newton iterations). Figures: phase_pp_ps 18.970, spur_dbc -64.25, power_mw 4.113, ref_margin_ps
  110.688, model_err_pct 10.01, the README's (CI run of commit 7cbf003: 18.97, -64.25, 4.11, 110.7,
  10.0) to their digits; its presets band 11, fine 221, K_TDC 81.3462, KNORM 378.080,
  aperture -7.50 ps. The as-landed bench took 38 minutes alone at tt (design review R27).
- ff, 2026-12-21 11:51 to 14:00 (`signoff sim signoff/iwagro.toml loop --corner ff`, run folder
  build/signoff/iwagro.sim.loop/spec/loop/ff), load 2.1 to 9.5: 7,488 + 31 s, 125.3 CPU-minutes
  (DCO 127 s, TDC 232 s, aperture 77 s, model runs about 1 s, transient 7,038 s for 169,724 points,
  the count of the lead's 2 ps run, and 643,030 Newton iterations). Figures: phase_pp_ps 30.913,
  spur_dbc -67.23, power_mw 4.02, ref_margin_ps 106.4, model_err_pct 4.7, against the README's ff
  figures from the bench run after CI (30.91, -67.23, -, 106.4, 13.1): the same but model_err_pct,
  whose 13.1 came from a run whose model side was not traced here.
CPU seconds here depend on what runs beside a deck, not on the load average alone: the ff DCO deck
took 214, 231 and 127 s in three runs at loads 4.7 to 8.3 (docs/notes/model-cost.md has more).

**Fewer conversions after the step** (an idea weighed, not taken): at tt the model and the
transistors differ most at cycle 66, the third conversion after the step, so 12 conversions would
print the same model_err_pct there (10.01); but at conversion 17 both responses still hold about a
sixth of the step (-0.039 and -0.031 period), so the tail is still compared, and five cycles are
6 % of the transient.

**Open.** Neither run fits 50 CPU-minutes as measured here (tt 89.6, ff 125.3); what they take
alone was not measured (no idle machine during this work); the ff run holds 1.47 times the tt
run's points. What would make it fit without
easing a check lies outside the bench: ngspice restarting an OSDI device's retry from the last
accepted point (a failed point would then cost a retry, not the run, and ff could run at 3 ps like
tt and ss), which is the tools' and worth the kit notes.
