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
- modelmeas: a window that follows a change of band waits 2.5 ns for the table's bands (0.02 %
  left, under the cubic fit's own error) and 3.5 ns for a fine band's mid code and the supply-gain
  deck (about 0.005 % left), from which the fine step, the unit and the supply gain are read. The
  table is fitted on seven bands (0, 5, 10, 15, 20, 25, 31) instead of nine, to hold the deck's
  length; bands 8 and 24 are measured in the fine part of the deck (mid settled, then mid + 31,
  mid + 32 and the top code, which waits 2.0 ns after its swing), and their mid codes check the
  table. Code 0 is no longer measured: the linearity figure runs from mid to the top.
- modelfit::fine_split takes the binary step from mid to mid + 31 and the unit from mid to
  mid + 32, where the loop works; every measured code still enters the linearity figure.
- `loop` (step 6): before the matched model runs, the model's DCO at the preset codes is set to the
  frequency the transistor loop ran at there, read from its own CKVT edges while the codes are held
  and before the step's cycle (loop::preset_freq, loop::model_at), as the R_R load's phase error
  already is: the table's residual error, which the full lock sequence calibrates away, is then not
  in the comparison. The bench prints both frequencies.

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

**Cost.** The `model` bench at tt on this machine, one after the other on 2026-12-22: 6.81
CPU-minutes on commit ed408f8, 7.77 on commit e634582 (7.57 at ss, 7.86 at ff; `signoff sim
signoff/iwagro.toml model --corner C --out DIR`), within its 12 (the first form of this change,
3.5 ns on every band and code 0 kept, took 8.07 to 8.22). The CI rehearsal of 601a8ab measured the
old bench at 10.59 CPU-minutes on the machine of that day; 14 % more there would be 12.1.

**Figures after the change** (the same runs of e634582): lock_time 1.2015 to 1.2020 us at every
corner; bw_mhz 4.46 to 4.92 at tt, 4.57 to 5.10 at ss, 4.60 to 4.90 at ff (5.01 to 5.48 at tt and
4.32 to 5.52 at ss before). Fine step 0.0408 ps a code at tt, 0.0358 at ss, 0.0509 at ff. Table:
0.054 % and 0.104 % at tt, 0.174 % and 0.258 % at ss (the binary band bank's steps, which a cubic
does not follow), 0.057 % and 0.089 % at ff. Supply gain 0.090 a volt at tt, 0.093 at ss, 0.188
at ff: settled, the supply gain at ff is still twice tt's, and the R8 drift run at ff still ends
in a relock (signoff/pending model-drift-ff).

**A fault of the change, found in its first run.** Run L4 (`signoff sim
signoff/iwagro-design.toml loop` at tt, ss and ff on commit 4fbe116, where the step moved to cycle
16) read the transistors' frequency at the preset codes as 4.016790 GHz at tt (0.42 % fast):
the last REF rise while the codes were held was the step's own, 0.2 period late, and 0.2 period
over three cycles is 0.42 %. model_err_pct then read 268.6 % at tt and 245.6 % at ss. Fixed:
loop::preset_freq reads no REF rise from a quarter cycle before the step's cycle (test presetf-4).

**Open.** The `dco` bench's range decks hold their own settle times (docs/notes/
dco-bench-cost.md); whether its figures carry the same 0.1 to 0.2 % is for the DCO's bias issue to
read. The loop bench's presets still come from the model's table, 0.3 to 0.4 % off the transistor
DCO at the preset codes in run L4 at ss and tt (the transistor loop's integrator takes it up); the
logic's own calibration, run on the transistor DCO at the chosen band (mid +- 32), would give
presets within a code.
