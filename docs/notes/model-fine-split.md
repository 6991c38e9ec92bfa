# model: the DCO's table and fine split read before the ring had settled (model_agreement)

**Asked.** model_agreement at tt missed: 31.25 % of the step in run L2 (commit 458a0a6), the
load's pull-in taken as the cause (docs/notes/loop-step-inside.md), not traced further.

**Run L3** (`signoff sim signoff/iwagro-design.toml loop --corner tt` in a worktree at commit
ed408f8, 2026-12-22 16:04 to 16:39 UTC, 34.5 CPU-minutes, the same figures as L2 to the last
digit: phase_pp 8.718 ps, model_err_pct 31.25). Its CLKOUT, REF and CKVT waveform was read cycle
by cycle (a development script: the DCO's phase at each REF rise from the CKVT rises around it,
beside the logic's trace):
- While the preset codes are held (band 11, fine 221, cycles 13 to 15, before the R_R load) the
  transistor DCO runs at 3.998792 GHz; the model's table gave 3.999960 GHz there: 1.2 MHz, 0.03 %
  faster, so the transistor loop's integrator has 2 to 3 fine codes of frequency error to take up
  over the compared cycles and the model's has none. The transistors' phiE holds +0.04 to +0.09
  for twenty cycles after the step while FINE sits at 223 to 224; the model's runs back to 0.
- Over the codes the loop visits the transistor DCO steps 0.041 ps a code, with no step at a
  thermometer unit's edge (223 to 224: 0.042 ps); the model had 0.0389 ps a binary code and a unit
  of 1.3068 ps, 33.6 binary codes, so +1.6 codes at every unit's edge.

**Cause, measured.** The `model` bench's DCO deck held each band of its table for 0.3 ns before a
1.5 ns window. A development deck at tt (bands 0, 4, 8, then band 8 three times more, 0.3 ns before
each 1.5 ns window) read band 8 at mid code 4.419401, 4.413030, 4.411667, 4.411440 GHz, against
4.411343 GHz from a deck that reaches it by one-code steps: after a change of band (about 12 % of
the frequency) the ring's rail and bias settle with a time constant of about 1.1 ns, and 0.3 ns
after it the frequency reads 0.18 % fast. Every band of the table, the fine split (mid code taken
from the band list, the other codes from windows after small steps) and the supply gain (band 24
read 0.3 ns after band 8) carried it. The split's fit over the whole range also mixed the period's
bow over the units into the binary step.

**Change.**
- modelmeas: every window that follows a change of band, or the fine code's swing from an end to
  mid, waits 3.5 ns (about 0.005 % left). The table is fitted
  on seven bands (0, 5, 10, 15, 20, 25, 31) instead of nine, to hold the deck's length; bands 8 and
  24 are measured in the fine part of the deck (ends, then mid settled, then mid + 31 and
  mid + 32), and their mid codes check the table. The supply-gain deck waits 3.5 ns too.
- modelfit::fine_split takes the binary step from mid to mid + 31 and the unit from mid to
  mid + 32, where the loop works; every measured code still enters the linearity figure.
- `loop` (step 6): before the matched model runs, the model's DCO at the preset codes is set to the
  frequency the transistor loop ran at there, read from its own CKVT edges while the codes are held
  (loop::preset_freq, loop::model_at), as the R_R load's phase error already is: the table's
  residual error, which the full lock sequence calibrates away, is then not in the comparison. The
  bench prints both frequencies.

**Replays** (development runs: the loop bench's steps 6 and 7 against run L3's transistor trace,
the blocks measured at tt as the bench measures them, L3's presets band 11, fine 221, K_TDC
79.8718, KNORM 378.080; 2026-12-22 16:45 to 17:08 UTC):

| model's DCO | at (11, 221) | binary step, unit | model_err_pct |
|---|---|---|---|
| as in L3 (0.3 ns settle) | 3.999960 GHz | 0.0389, 1.3068 ps | 31.25 |
| as in L3, band 11 set to the transistors' frequency | 3.998750 | 0.0389, 1.3068 | 15.38 |
| the same with the step and unit of a settled deck at band 11 | 3.998750 | 0.0410, 1.312 | 9.04 |
| this change, table alone | 3.998878 | 0.0409, 1.3067 | 12.21 |
| this change with loop::model_at | 3.998792 | 0.0409, 1.3067 | 6.35 |

The settled table at band 11 is within 0.002 % of the transistor run; its largest error over the
fitted bands is 0.049 %, 0.091 % at band 8 (left out of the fit), against 0.094 % and 0.167 %
before. Linearity of the period in the code 0.62 % of the range (1.45 % before).

**Open.** The `dco` bench's range decks hold their own settle times (docs/notes/
dco-bench-cost.md); whether its figures carry the same 0.1 to 0.2 % is for the DCO's bias issue to
read. The supply gain now comes from settled windows; the model's drift run (R8) at ff is to be
read against it.
