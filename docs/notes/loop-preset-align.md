# loop: preset mode's phase alignment at the R_R load (design finding loop-load-phase)

**Asked.** In preset mode (the `loop` bench's mode) the R_R load leaves phiE0 = frac(eps) - 1/2
anywhere in [-1/2, 1/2) period. This is a draw of the DCO's phase at the load. The 5 MHz tracking gear
alone then pulls it in over the cycles of the step's response and of the rows' window (cycles 32
to 63). Before this change, the behavioural loop at tt read lock_phase 1 to 65 ps over eight load
phases, and at ff the step put the logic into a relock (docs/notes/loop-step-inside.md). The task
was a feed-forward phase alignment at the load, with the full lock sequence (mode 0) left unchanged.

**Seen** (the runs below, main's tree). Main relocks for about half the load phases. Where the
load leaves |phiE0| above about 0.25 and the step pushes the same way, the phase error stays past
0.25 for four conversions and the logic relocks. Even without the step it relocks at tt for
phiE0 -0.349, -0.472 and +0.403. When it does not relock, the pull-in of phiE0 lies across the
judged window.

**Change** (commit 125dc50).
- lockproc, new input ALIGN (iwagro_logic ties it to MODE: preset mode only). At the load the
  logic knows phiE0 and KNORM (fine codes per unit of frequency ratio). Over the N cycles from the
  load's update it holds FINE at the filter's code plus
  `d[q] = round(q X / N) - round((q - 1) X / N)`, with `X = phiE0 KNORM` (code-cycles) and q = 1 .. N.
  The d sum to round(X), so the DCO gains phiE0 period to within half a code-cycle. N is the least
  power of 2 from SLEW_MIN = 4 up to 16 whose |X| / N fits between the preset code and the end of
  FINE that the slew moves toward. When none fits, N is 16 and FINE saturates; the filter then has
  the phase the slew could not make.
- The tracking gear runs from the first conversion after the load on `phiE_l = phiE - r`. r is
  the slew still to come at that conversion:
  - phiE0 at the load's conversion and at the next one (the update at edge L+1 comes after
    REF L+1);
  - `phiE0 (N + 1 - j + c) / N` at conversion L + j, for j = 2 .. N + 1;
  - 0 after that.

  Here c = 4.5 / FCW (a table over FCW 12..18, UQ0.8) is how far into the reference cycle a FINE
  update takes effect: RT 1.5 DCO periods after REF at eps = 1/2, and CKR 3 periods after RT, as
  the model's quantiser and the logic bench's plant have it. The filter thus sees the phase as if
  the slew were done. Loop and slew superpose, so the step meets a closed tracking loop.
- The slew runs on cycles, not conversions. A conversion that pd does not pass holds the filter
  (its code, pi_hold, and the integrator), not the slew. A go drops the slew. The anti-windup
  follows phiE_l.
- lockdet judges phiE_l, and counts no conversion toward LOCK while `slewing` (N + 2 updates).
- Fixed point: X SQ11.14; r SQ5.10, rounded; the filter's own code as a 12-bit signed integer.
  KNORM UQ10.4, phiE SQ5.10, FINE 0..511 saturating, as before.
- The full lock sequence is unchanged. The model's trace from reset at FCW 16, tt, 420 cycles
  (418 trace and event lines) is the same byte for byte as main's (`cmp`), with lock at 1202.13 ns.
  These were development runs of `modelrun::case` with mode-0 presets on the tt blocks below:
  main's tree (16:20 UTC) against commit 125dc50 (16:45 UTC).
- The step moves to cycle 16 (modelrun::kstep). The tracking gear runs on the aligned phase from
  conversion 16, the first after the load, and the step's tail is what is left of lock_phase. With
  the step at 17, 16.1 to 21.1 ps at tt and 16.1 to 20.3 at ss; at 16, 14.7 to 19.8 and 13.6 to
  18.8 (table below). The `loop` bench still stops unless the step's first conversion is one of
  the tracking gear. The model closes at 16 at every corner, and so did the transistor run at tt
  on 458a0a6. A transistor loop that closed a cycle later would now stop the bench plainly; it
  would not pass silently. model_err_pct compares cycles 16 to 32. Its baseline is the load's
  conversion alone: the later load at 15 and the step at 16 leave one cycle.
- Logic bench: new cases. Unit cases on a lockproc of their own (SLEW_MIN 2, so every N is
  exercised), with its own clock beside the other cases, closed through an ideal plant:
  - phiE0 +511/1024, -1/2, +3/1024 and -1/1024;
  - the slew lengthened to N 4, 8 and 8 where FINE_P 480, 20 and 500 leave little room;
  - FINE saturated at 511 through a slew of 16;
  - a conversion not used at update 2;
  - a go at update 2.

  System cases, after the decode table: preset mode on plant t, with the DCO's phase moved before
  the load so that it leaves phiE0 +0.460, -0.470 and +0.020, beside the run as it comes
  (-0.220) and again (+0.200). Each gives |phiE| at most 0.0195 period over the 24 conversions
  after the slew, LOCK 148 ns after the load, and no relock. The monitor checks that the filter
  (integrator and pi_hold), not FINE, holds on an unused conversion during a slew.

**Runs** (development bench `slewdev` through `signoff sim` with a configuration of its own outside
the product, not kept. Per corner it measures the blocks once with `modelrun::blocks ctx dir {} 0`,
as the `loop` bench does in its step 1, and keeps them. It then makes the presets with
`modelrun::presets model 16 1` and calls `modelrun::case` with `loop::model_phi 65 8 d kstep step`.
REF is d = 0, 1/8, ... 7/8 DCO period later from cycle 8, without the step (none) and with it.
lock_phase is the peak-to-peak of the DCO's phase at REF over cycles 32 to 63, from
`modeldeck::theta_ref` through `loopmeas::phase_pp`. Blocks measured 2026-12-22 16:07 to 16:20 UTC
(tt presets band 11 fine 221 K_TDC 79.87 KNORM 378.08; ss 9, 234, 58.91, 432.31; ff 14, 205, 103.33,
300.07). Runs 16:17 to 16:45 UTC. This change: commit 125dc50, kstep 16, 16:36 to 16:45. Main:
ed408f8 (its `git archive`), kstep 17. Figures in ps; R marks a run that relocked (a second R_R
load).)

| corner | phiE0 at the load | main, step 17 | main, none | this, step 16 | this, none | this, step 17 |
|---|---|---|---|---|---|---|
| tt | +0.027 | 15.91 | 0.60 | 15.47 | 1.24 | 17.34 |
| tt | -0.098 | 23.69 | 6.97 | 16.04 | 1.19 | 17.91 |
| tt | -0.223 | 47.74 R | 15.47 | 17.33 | 1.23 | 19.20 |
| tt | -0.349 | 52.92 R | 35.69 R | 16.76 | 1.19 | 18.01 |
| tt | -0.472 | 65.02 R | 49.15 R | 19.83 | 3.73 | 21.07 |
| tt | +0.403 | 5.23 | 29.87 R | 14.72 | 1.24 | 16.77 |
| tt | +0.277 | 1.16 | 9.02 | 16.09 | 1.24 | 17.33 |
| tt | +0.303 | 2.14 | 12.40 | 14.90 | 1.08 | 16.14 |
| ss | -0.091 | 24.97 | 7.52 | 14.68 | 3.35 | 17.35 |
| ss | -0.227 | 42.03 R | 17.04 | 15.79 | 3.88 | 17.39 |
| ss | -0.329 | 54.26 R | 23.65 | 18.16 | 3.94 | 19.76 |
| ss | -0.446 | 54.26 R | 44.85 R | 18.75 | 4.17 | 20.34 |
| ss | -0.362 | 55.33 R | 35.00 R | 16.42 | 4.08 | 17.49 |
| ss | -0.497 | 56.55 R | 48.63 R | 17.79 | 3.20 | 20.21 |
| ss | +0.385 | 12.55 | 39.13 R | 15.35 | 4.08 | 16.14 |
| ss | +0.249 | 0.77 | 19.86 | 13.61 | 3.46 | 16.62 |
| ff | -0.252 | 51.88 R | 20.64 | 18.22 | 3.28 | 19.83 |
| ff | -0.339 | 50.45 R | 34.49 R | 18.98 | 2.49 | 19.78 |
| ff | -0.455 | 61.97 R | 46.25 R | 19.80 | 3.13 | 21.03 |
| ff | +0.406 | 11.15 | 38.80 R | 16.39 | 1.02 | 18.43 |
| ff | +0.280 | 5.05 | 19.47 | 17.12 | 1.01 | 17.78 |
| ff | +0.155 | 8.54 | 11.09 | 16.29 | 1.09 | 18.55 |
| ff | +0.029 | 16.29 | 3.11 | 17.57 | 1.01 | 19.18 |
| ff | -0.097 | 24.94 | 8.96 | 16.79 | 2.44 | 19.87 |

Summary over the eight load phases. This change, step 16: 14.72 to 19.83 ps at tt, 13.61 to 18.75
at ss and 16.29 to 19.80 at ff, with no relock. Without the step: 1.08 to 3.73, 3.20 to 4.17 and
1.01 to 3.28. Main: 1.16 to 65.02, 0.77 to 56.55 and 5.05 to 61.97, with relocks at every corner.
The "step 17" column is this change's logic with the step left at 17. It ran on a copy of the
working tree that differs from 125dc50 only in comments and in modelrun::kstep (16:31 to 16:35 UTC).

Why N 4: the same runs with the step at 16 and the least N at 2 and 8 (working-tree copies that
differ from 125dc50 in SLEW_MIN; the copy for 2 predates the parameter and its comments, its
choice starting at 2; 16:19 to 16:30 UTC):

| least N | tt | ss | ff |
|---|---|---|---|
| 2 | 14.90 to 19.83 | 15.35 to 21.03 | 15.98 to 20.63 |
| 4 (this change) | 14.72 to 19.83 | 13.61 to 18.75 | 16.29 to 19.80 |
| 8 | 15.47 to 20.63 | 12.01 to 18.75 | 15.87 to 19.83 |

N 4 holds the slew to 1/8 period a cycle, at most 0.125 KNORM = 54 codes at ss. It stays near the
codes where KNORM was measured (mid +-32). It also keeps the second difference of eps, which pd's
reference line for a one-count disagreement near a counting edge follows, to at most 0.09 period,
7 steps at tt.

**Logic bench** (`signoff sim signoff/iwagro.toml logic --corner tt --out /tmp/slew/logic_signoff`,
commit 125dc50, 2026-12-22 16:42 UTC). 15,984 checks, failures = 1: row logic_bench missed.
9.4 CPU-seconds (0.16 CPU-minutes) against main's 0.12. The miss is "bubbles through a relock to
FCW 12, plant f: no TDC fault (1)". It is kept as a listed miss.

Its cause is a draw, not the slew. The run's mode-0 logic is the same as main's. The preset case
before it now locks at another time, so the case starts from another ring state. There, during
band search after the FCW write, pd's reference line (2 dG[k-1] - dG[k-2]) spans the code jump of
the relock: FINE 199 to 36 for one cycle as the new FCW reaches the tracking gear, then band 16
at mid fine. A bubble's one-count disagreement at ring state 61 is then judged a slip (dG 183,
reference 276, the other counter's reading 31 steps from it), and the conversion becomes a TDC
fault.

Main's logic misses the same case from other starts. In a bench of that case alone, run from 124
ring-state offsets and start delays (`pl.u + off`, `#(off * 0.25)`, off = 0..123), main's RTL
missed 24 and this commit's RTL missed the same 24, each start with the same outcome on both. The
case passed on main because of where main's preceding preset case ends.

**Cause.** Before this change, preset mode closed the loop in the tracking gear on whatever phase
error the load left. The 5 MHz loop takes some 30 cycles over half a period, and relocks when the
error and the step together stay past 0.25. The slew removes that phase in N + 1 cycles, open loop,
from what the logic already holds (phiE0, KNORM). What is left of lock_phase is the step's own
response: REF 0.2 period later at 16, still -0.035 period at cycle 32 and overshooting to +0.04 by
cycle 50 at tt (the tt run at phiE0 -0.472). It leaves 13 to 18 ps at every corner. The slew's
error adds up to 3 ps: KNORM is measured over mid +-32, and for loads near -1/2 the no-step
residual is 3 to 4 ps.

**Open.**
- lock_phase with the step at 16 is met over the eight load phases in the behavioural loop at
  every corner, with 0.2 ps to spare at tt and ff (19.83, 19.80). The step's tail is the limit,
  and only an earlier step, that is an earlier close of the loop (pd's divider, KICK), would move
  it. No transistor loop was run here.
- model_agreement was not run. Both loops now carry the slew of their own phiE0 (matched) in
  cycles 16 to 21 of the comparison, so the slew's error in each loop (KNORM against its true
  K_DCO over the slew's codes) enters model_err_pct. The trace prints pd's phiE, not phiE_l.
- The logic bench's bubbles-through-relock case at FCW 12 on plant f depends on its start (24 of
  124 starts miss with main's RTL and with this one). pd's reference line spans the relock's code
  jump, including the one-cycle FINE 36 while the new FCW reaches the tracking gear before the go.
  Since then closed (commits 6436330 and 02b4869; note "logic: pd's reference for a one-count
  disagreement ran across code steps and off one conversion"). The 24 misses were all in band
  search: a line across a band trial, or one conversion taken as the reference away from the
  target. The case now passes from all 124 starts and the logic bench has no failure.
- c = 4.5 / FCW is the model's and the plant's REF-to-CKR. The transistors' is about 4 periods
  plus delays (docs/interfaces.md, "One reference cycle"). At phiE0 0.5 and N 4 the difference
  misstates r by some 0.006 period for four conversions.
- The architecture's "2 cycles of acquisition gear, tracking by cycle 11" (section "Registers")
  and the review's R21 and R30 describe preset mode as before.

**Transistor runs since** (run L4: `IWAGRO_LOOP_FF=1 signoff sim signoff/iwagro-design.toml loop
--corner C` at tt, ss and ff on commit 4fbe116, the merge of this branch, 2026-12-22 17:17 to
18:05 UTC). The transistor loop closed at conversion 16 at every corner, the load leaving phiE
+0.328 at tt, -0.446 at ss and +0.319 at ff, and each slewed it out: phase_pp over cycles 32 to 63
16.32 ps at tt (lock_phase, met), 15.60 at ss, 13.05 at ff; spur -71.21, -66.10, -68.76 dBc;
REF margin 103.85, 104.32, 113.87 ps. model_agreement, with the model matched to each run's start
(its load's phase error and its DCO's frequency at the preset codes), read 12.70 % at tt, 8.79 %
at ss and 4.89 % at ff: the slew's error enters both loops alike (docs/notes/model-fine-split.md,
run L4r). docs/review.md's R21 and R30 now describe preset mode with the slew; the architecture's
section "Registers" still has the 2-cycle acquisition gear of the plan.
