# model: a supply drift after lock (design review R8): FINE follows, and at ff the lag reaches the loss-of-lock threshold

**Run.** The `model` bench's drift case (modelrun::drift_case): the full lock sequence from reset at
the FCW whose locked fine code has the least room, then the DCO's supply moves 35 mV over 250
reference cycles (1 us) from cycle 560 (2.24 us, after LOCK at 1.20 us) toward the end of the
specification's supply range (0.665 to 0.735 V) that pushes FINE toward its nearer end, and holds
for 90 cycles; the DCO's supply gain is the one the bench measures at the corner (+-20 mV at bands 8
and 24). Runs, 2026-12-20: `signoff sim signoff/iwagro.toml model --corner tt` at commit f427c02
and `--corner ss` at commit 22ce79d in this worktree (run folders build/signoff/iwagro.sim.model/
spec/model/tt and ss; the model bench's code is the same at both commits but for the lock plot),
and `--corner ff` in a clean copy of commit 314988a (/tmp/iwagro-loop/copy2/build/signoff/
iwagro.sim.model/spec/model/ff).

| corner | supply gain | FCW | locked FINE | supply | FINE after | excursion (model's gains) | largest phiE | LOCK |
|---|---|---|---|---|---|---|---|---|
| tt | 0.290 GHz/V at 4 GHz | 18 | 184.1 | 0.700 to 0.735 V | 169.5 | -14.6 (-13.4) codes | 0.123 period | held |
| ss | 0.280 GHz/V | 18 | 302.3 | 0.665 to 0.700 V | 287.3 | -15.0 (-15.4) | 0.111 | held |
| ff | 0.725 GHz/V | 16 | 204.4 | 0.735 to 0.700 V | 236.0 | +31.6 (+30.5) | 0.252 | held |

**Seen.** The loop follows the drift at every corner: FINE moves by what the DCO's supply gain asks
(to within 1.2 codes of the prediction from the measured supply gain and the model's K_DCO), stays 170 codes or more from either end, and LOCK holds.
During the ramp the phase error sits at a steady lag: 0.11 to 0.12 period at tt and ss and 0.25
period at ff, where lockdet declares a loss of lock after four conversions beyond 0.25.

**Cause.** A type-II loop follows a frequency ramp with a constant phase error, the ramp's rate in
fine codes a cycle over the integrator's gain rho_n KNORM: at ff 31.6 codes in 250 cycles over
1.68e-3 x 300 = 0.50 codes a period a cycle gives 0.25 period. The ff corner's supply gain, 2.5
times tt's, makes the ramp's rate 2.5 times larger.

**What it means.** The fine range holds the drift with room (R8). A drift of 35 mV within 1 us is
at the edge of what the tracking loop follows at ff without a loss of lock; a slower drift lags in
proportion (a thermal drift over milliseconds, by three orders less), while a faster supply change
of that size at ff would relock. The supply's sensitivity at ff (0.725 GHz/V against 0.29 at tt)
is the DCO's; the loop's tracking gains are the logic's: both for the lead to weigh, nothing changed
here.

**Seen again** (2026-12-22): the same drift run at ff now ends in a loss of lock. In the CI
rehearsal of commit 601a8ab, and in `signoff sim signoff/iwagro-design.toml model --corner ff` on
commits 0c86175 and 2935911 (05:11 and 06:15 UTC, the same lines in all three), the phase error
climbs to 0.24 during the ramp and sits at 0.23 to 0.25 through it. It reads 0.25098 (257/1024)
on the last four conversions of the ramp, so lockdet sets LOL and the logic relocks. FINE is then
at 235, +30.4 codes, as the gains predict. tt and ss hold (largest 0.120 and 0.125 period). Commit 2935911
predates this session's changes to the logic, so they are not the cause. What moved the lag from
0.252 with LOCK held (CI run of 7cbf003) to LOL was not traced; the TDC's ring changed in between
(its step, and so phiE's grid, with it). The cause above stands: at ff the ramp's rate over the
integrator's gain puts the lag at the threshold itself. Open, `model-drift-ff` in signoff/pending:
the DCO's supply gain at ff (the bias issue) or the loop's tracking gains would give it room.
