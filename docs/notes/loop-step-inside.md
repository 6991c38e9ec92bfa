# loop: the step inside the 64 cycles (design review R21, R30): the loop closes at cycle 15, not 9

**Asked.** The architecture (section "Lock sequence", registers) has preset mode's acquisition
gear last 2 cycles "so that tracking starts by cycle 11 and the phase step at cycle 12 leaves 20
cycles of the 5 MHz loop's settling before the last 32 are judged" (R30), so that the `loop`
bench runs the specification's 64 cycles rather than 82.

**Seen: where the cycles went** (the behavioural loop at FCW 16 with the bench's presets, its
`logic_trace` lines; development runs of `modelrun::case` as the bench calls it, through a
development bench of `signoff sim` on blocks measured at each corner, tree of commit 2935911,
2026-12-22 03:17 to 03:28 UTC). Cycle k starts at REF's rise k (RSTN rises 0.48 ns before
rise 0); a conversion is numbered by the REF edge it measured, as the bench numbers it.
- REF rises 0 and 1: the REF domain's reset synchroniser. KICK stays high through it and for
  KICK_N = 4 REF cycles more (seq), and the model's DCO does not run while KICK is high: the
  first CKR edge comes in cycle 5 (22.44 ns at tt).
- CKR edges 5 and 6: the CKR domain's reset synchroniser.
- The cosim master waited for the fourth REF rise and wrote CFG (SETTLE 2, ACQ 16) at rise 5,
  PRESET at 7, KPRE at 9 and CTRL (MODE 1) at 11. regs started a transfer to CKR for each write
  as soon as none was open: CFG's at rise 6, taken at CKR edge 9 (two synchroniser flops after
  the CKR domain's reset), acknowledged back at rise 12; PRESET, KPRE and CTRL went together at
  rise 12 and were taken at edge 14.
- seq's first go came at edge 10, once CFG's SETTLE 2 had arrived: band search (state 1) with
  the registers' reset values, MODE 0. The CTRL write's relock gave the preset go at edge 15;
  PRESET (state 5) held the codes two cycles; the go had also changed K_TDC, and pd's serial
  1/K_TDC (19 quotient bits, 4 a cycle) was ready six cycles later: R_R load at conversion 22
  (phiE -0.360 at tt, -0.480 at ss).
- ACQ 16 cycles of the acquisition gear: the first tracking conversion is cycle 39 (tt and ss).

So the 22 cycles to the load were: 5 of KICK, 2 of CKR reset, 7 of a second register transfer
queued behind the first, 2 of the go, 6 of the divider; then 16 of acquisition.

**Change** (commit 458a0a6; the full lock sequence, MODE 0, is unchanged: the model's trace from
reset at FCW 16, tt, 420 cycles, is the same line for line before and after, lock at 1202.13 ns,
a development run of the same two trees).
- regs: no transfer to CKR starts while a write is under way on the port (PSEL and PWRITE), so
  writes made back to back cross together: one transfer, one crossing.
- seq: a CTRL write into preset mode gives the first go at once; it no longer waits for SETTLE
  (the preset codes need no settling from reset: the PRESET state holds them before the load).
  A full-sequence start is as before.
- lockproc: until the first go, K_TDC to pd is the register's, so 1/K_TDC of the preset K_TDC is
  under way while the start crosses and the codes settle.
- iwagro_logic: preset mode has no acquisition gear, whatever CFG.ACQ holds: the R_R load closes
  the loop in the tracking gear (see the runs below for why not 2 cycles).
- The cosim master (a test harness, not synthesised) writes from the first REF rise, so that its
  first access phase falls on rise 2, the first the REF domain takes, and in preset mode writes
  PRESET, KPRE and CTRL only (CFG holds nothing preset mode uses while CNT_OFS is at its reset
  value): rises 2, 4 and 6, back to back, one transfer at rise 7.

No port changes. A separate APB reset (PRESETn) would not help here: in the bench REF and RSTN
both start at cycle 0, and the registers wait for CKR in any case.

**New timeline** (the same development runs on commit 458a0a6, tt, ss and ff alike): the
transfer is taken at CKR edge 9; pd restarts its divider at edge 10 and has 1/K_TDC after edge 15;
the go at edge 10 puts the preset codes out from edge 11; the R_R load is conversion 15, and
conversion 16 is the first in the tracking gear. 11 is not reached: the DCO starts in cycle 5 under
KICK (R6), the CKR domain's reset and the crossing's synchroniser take four CKR edges after it,
and pd's divider six cycles after the register arrives. What would take cycles off is not in this
change: a shorter KICK (the DCO's start-up, R6), a divider of more quotient bits a cycle (pd), or
taking the register into pd's divider on the synchronised request itself (one cycle).

**The step** comes at cycle 17 (modelrun::kstep): its first conversion is the second in the
tracking gear in the model, one cycle of room for a transistor loop that closes a cycle later.
The bench now checks that the step's first conversion is one of the tracking gear (the first
tracking conversion at or before the step; it used to ask for one cycle more). The run is 65
cycles (the 64 and the cycle whose CKR reads conversion 63); the rows read cycles 32 to 63 against
REFIN as driven, the step in it. model_err_pct compares 17 conversions, cycles 17 to 33: as many
as the figures before it compared, and more than the 15 that fit before cycle 32 (the comparison
asks 16 at least).

**Runs of the behavioural loop** (development runs as above, commit 458a0a6 and the same tree
with the preset acquisition gear's length edited, 2026-12-22 03:30 to 03:43 UTC; phase peak to peak
over cycles 32 to 63 from the DCO's phase at REF, which is the phase of CLKOUT against REFIN but for
a constant; the step of 0.2 DCO period at the cycle after the first tracking conversion):

| preset acquisition gear | first tracking conversion | step at | tt, no step | tt | ss, no step | ss |
|---|---|---|---|---|---|---|
| none (the change) | 16 | 17 | 0.60 ps | 15.91 ps | 7.52 ps | 24.97 ps |
| 2 cycles | 18 | 19 | 2.10 ps | 22.93 ps | 9.82 ps | 20.41 ps |
| 4 cycles | 20 | 21 | 1.86 ps | 28.09 ps | 4.11 ps | 24.30 ps |
| 8 cycles | 24 | 25 | 0.69 ps | 34.49 ps | 3.40 ps | 32.33 ps |

At ff (none, step at 17): 20.64 ps without the step, 51.88 ps with it; the R_R load left phiE
-0.252, the step took it past -0.25 for four conversions, and the logic relocked (a second load at
conversion 25).

The R_R load leaves phiE = frac(eps) - 1/2 (R9's lock point), which the bench's presets give
as +0.027 at tt, -0.091 at ss and -0.252 at ff in the model: a draw of the DCO's phase at the
load, not a property of the corner. REF moved later from cycle 6 in the model (before the loop
closes; it moves nothing but that phase) gives the spread at tt:

| phiE left by the load | +0.240 | +0.277 | +0.152 | +0.027 | -0.098 | -0.223 | -0.349 | -0.472 |
|---|---|---|---|---|---|---|---|---|
| none, step at 17 | 1.29 | 1.04 | 6.97 | 15.91 | 24.31 | 47.12 | 52.30 | 65.02 |
| 2 cycles, step at 19 | 444.58 | 401.26 | 491.54 | 22.93 | 23.70 | 434.78 | 483.20 | 312.18 |

(ps; no step, none: 10.89 ps at +0.240 and 49.77 at -0.472; 8 cycles: 14.28 and 13.18 without
the step, 50.64 and 16.53 with it at 25.) With 2 cycles the shift comes while the load's phase
error is still large, and the bumpless shift turns it into a frequency error in the integrator
(docs/notes/loop-step-before-shift.md): the phase ran hundreds of ps off. Without the gear there is
no shift. The step of REF later drives phiE down by 0.2: a load that leaves phiE below about -0.05
adds to it, and the 32 judged cycles carry both tails.

**Cause (of what is left).** The loop closes at cycle 15, six cycles after R30's plan; the load's
phase error is pulled in by the 5 MHz tracking gear over the same cycles as the step's response.
lock_phase at tt is met in the model with the bench's presets (15.9 ps), but only because that
load left +0.027: over the spread of the load's phase the model reads 1 to 65 ps.

**Model against transistors.** The load's phase error differs between the model and the
transistors, and its pull-in lies across the compared cycles: the model run is now matched to the
transistor run's load (loop::model_matched: REF later in the model from cycle 8 until its load
leaves the transistors' phiE within a TDC step, at most three step-free runs). With a model run
standing in for the transistors (its load at -0.273 and +0.215), the matched comparison read 6.3 %
and 12.7 %, the unmatched 97.4 % and 81.1 % (development runs, tt, commit 458a0a6).

**Transistor run** (`signoff sim signoff/iwagro-design.toml loop --corner tt` in a worktree at
commit 458a0a6, 2026-12-22 03:44:47 to 04:54:42 UTC; load 3.6 at its start, 1.8 at 03:58 and under
1 at its end, on 8 cores; run folder build/signoff/iwagro-design.sim.loop/spec/loop/tt):
- Timeline as the model's: CKR ran from cycle 2 (the ring runs under KICK here), the preset codes
  from cycle 11 (BAND 11, FINE 221), the R_R load at conversion 15 leaving phiE +0.341, the
  tracking gear from conversion 16, the step's first conversion 17 (phiE +0.140 there).
- phase_pp_ps 8.718 (lock_phase, at most 20: met): CLKOUT's edge after REFIN falls from 136.41 ps
  (cycle 32) to 130.30 (44), holds to 131.43 (54) and ends at 127.69 (63), the load's pull-in and
  the step's tail together, as the sweep above has it for a load that leaves phiE above +0.15.
  spur_dbc -65.40, power_mw 4.123, ref_margin_ps 115.49 (all met); CLKOUT at 1.000049 x FCW x fref,
  lock point eps 0.532 (0.515 to 0.553).
- model_err_pct 31.25 (model_agreement, at most 20: **missed**), at cycle 30. The matched model
  (REF 0.4766 period earlier from cycle 8, three step-free runs) loaded at conversion 15 with phiE
  +0.353. Each run less its mean over cycles 15 and 16, from cycle 17: model -0.237, -0.263,
  -0.275, -0.300 ... -0.351 at 33; transistors -0.201, -0.238, -0.238, -0.251 ... -0.288. Both
  carry the pull-in of the load's +0.34 (the step-free model moves 0.288 period over the compared
  cycles, 144 % of the step), and the model pulls it in faster: the difference grows to 0.0625
  period by cycle 30, 31 % of the step and 12 % of the 0.54 period the two responses move.
- Cost: the transient 3,647 s (65 cycles, 261 ns: 4.3 ns a minute), blocks and aperture scan
  526 s, model runs 20 s; the bench 69.72 CPU-minutes (4,183.1 s, its own last line). Against run L
  (82 cycles, 101.4 CPU-minutes, the transient 91.5 at 3.6 ns a minute at load 3 to 6): 65 cycles at
  L's rate would be some 72 minutes of transient, so the cut saves about a fifth, the rest of the
  difference is this machine's lighter load. Still over the budget of 50.

**Cause (hypothesis, from the responses above; not traced further).** The comparison is no longer
of a step from lock: the load's phase error, drawn afresh in each loop, is pulled in across the
compared cycles, and the model's tracking loop pulls a 0.34-period error in faster than the
transistors' (model_err_pct on the clean step of run L was 10.01 %). Matching the load's phase
error takes out the draw, not a difference in the loops' speed, which a pull-in 1.7 times the step
shows at 1.7 times its size.

**Open.** For the lead: model_agreement at tt missed (31.25 %) with the step inside the 64 cycles;
lock_phase met (8.72 ps) with this run's draw, and the model's spread says 1 to 65 ps over the
draw. The architecture's "2 cycles of acquisition gear, tracking by cycle 11" is not what the
logic does now: none, and tracking from cycle 16.
