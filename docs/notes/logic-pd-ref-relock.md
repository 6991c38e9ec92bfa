# logic: pd's reference for a one-count disagreement ran across code steps and off one conversion (design failure, fixed)

**Seen.** On branch loop-slew2 at 797c670, the logic bench (`signoff sim signoff/iwagro.toml logic
--corner tt --out /tmp/pdref/run1`, 2026-12-22 16:48 UTC) had one failure: "bubbles through a
relock to FCW 12, plant f: no TDC fault (1)". The case was then run alone from 124 starts, by the
method of the note on preset mode's phase alignment (`#(off * 0.25)`, `pl.u + off`, off = 0..123). It missed at 24 starts: 1 to 8, 13,
24, 42, 48, 63, 68, 70, 71, 81, 83, 87, 92, 103, 106, 110 and 118. These are the same 24 that the note
"loop: preset mode's phase alignment at the R_R load" (section Logic bench) reports for main's RTL.

**Trace** (a development probe of pd at each CKR: the decode, the reference, the plant's true
window; not kept). Each of the 24 misses falls in band search, not on the relock's FCW write. A
bubble beside the front puts the counters one count apart near an edge, and pd takes the working
ring's reading for a slip. The misses come in two kinds:
- **The line spans a band trial (11 starts: 1 to 8, 13, 63, 87, 106).** The band goes from 24 to
  28 at CKR edge e. The line through dG[e-1] 223 and dG[e] 189 predicts 155. The conversion read at
  e+1 gives dG 345 (the plant's window: 343), and the other counter's reading, 283, is nearer the
  line: 128 steps against 190. The trial moved the slope of eps by about one period a cycle.
- **One conversion as the reference, away from the target (13 starts).** At band 16 or 24 the
  DCO runs 0.2 to 0.35 period a cycle off FCW 12, so eps moves 30 to 60 steps a cycle. When the
  last conversion had another DCO edge count, pd took dG[k-1] alone as the reference (it was "not
  like" the one before). The in-bench miss is of this kind. At 51,223.5 ns, band 24, ring state
  61: dG 252 (window 254), reference 286 (dG[k-1]), other reading 314. The distances were 34 and
  28 steps, so pd called it a slip. The line through the last two, 313 and 286, would have given
  259. The conversion before those two had edge count 14 and the rest 13, and only the last
  cycle's count bears on the line.

The one-cycle FINE drop is there at every start: FINE goes from 199 to 34 between the CTRL write's
arrival and the go. No miss at any of the 124 starts falls on a conversion near it. The earlier
account (dG 183, reference 276) was not found again at this commit.

**Cause.** pd's reference (design review R15) had no notion of the lock process's code steps. A
band trial, the band chosen, a K_DCO code or a go changes the slope of eps by up to a period a
cycle, and the line ran straight across it. For REF windows it also fell back to a single
conversion, which assumes eps is still, and that is true only near lock. The edge-count rule asked
more than it needs: the count of the cycle before the last one does not matter.

**Change** (commits 6436330 and 02b4869; rtl/pd.sv header, "A counter one count off near an edge").
- lockproc gives `code_step` for the cycle after any edge at which it steps BAND or FINE: a go, a
  band trial, the band chosen (when it differs), the two K_DCO codes, and the frequency preset
  (when it differs). The loop filter's updates and the slew are not steps: the line follows them.
- pd delays `code_step` by one cycle (`step_q`). In the cycle after the step pd judges the
  conversion read at the step's edge, which was frozen before the step. The next two conversions
  (the first holds part of the step, the second all of it) have no reference, and the run starts
  again from the first of them. The third conversion's line runs through the two read after the
  step. The first cut (6436330) used `code_step` undelayed and so restarted from the conversion
  before the step. The bench's probe then showed a used band-search conversion 79 steps from its
  line. 02b4869 fixes that.
- A REF window's reference is the line `2 dG[k-1] - dG[k-2]` through the last two used conversions
  of its kind, valid when this cycle's edge count equals the last one's. A single conversion
  gives no reference, and the conversion is held. Calibration windows keep the last one's dG.
- lockproc latches FCW at each go (`fcw_run`, which is the register's FCW until the first go) for
  pd, kdco and the band search. A CTRL write reaches CKR one edge before its go. In that cycle,
  pd's `R_R += FCW` moved phiE by whole periods and the tracking filter updated from it. Now
  the new FCW arrives with the go.
- Logic bench (rtl/tb/logic_tb.sv):
  - The pd unit case "CB one behind at s 44", with one conversion before it, now expects the
    conversion held.
  - New cases at the end of the run, on the unit pd, so that the system cases keep their start
    times:
    - s 44 with two conversions before it: used;
    - a code step that moves dG from 150 to 95 a cycle: the first conversion after it is held,
      where the line would have taken the other reading at 7 steps; the third after it is used;
    - an edge count of 17 the cycle before the last: the line holds.
  - The FCW-write cases check that FINE stays within 3 codes until the go.
- `scripts/logic_relock_sweep.tcl` is a designing run, not in the sign-off (about 45 s). It builds
  logic_tb.sv with `RELOCK_SWEEP` and runs the case alone from the 124 starts.

**Runs** (2026-12-22, commit 02b4869 unless said):
- Logic bench: `signoff sim signoff/iwagro.toml logic --corner tt --out /tmp/pdref/final_logic2`,
  17:06 UTC.
  - 15,990 checks, failures=0, row logic_bench met, 6.4 s wall (0.11 CPU-minutes; 797c670:
    6.4 s, failures 1).
  - Its first 40 info lines match 797c670's. They cover the nine locks from reset (plants t, s
    and f at FCW 12, 16 and 18: band, fine, K_TDC, KNORM, mean eps and step response) and the
    kdco cases. The lines from the FCW-write case on differ as draws, since the loop no longer
    kicks FINE at the write.
  - One-count disagreements near an edge over the run: 13, none held, 1 taken for a slip (the
    placed lag).
  - Largest distance of a used conversion's dG from its reference, in steps, 797c670's in
    brackets:
    - band search 10 (184);
    - REF windows of the calibration step 10 (39);
    - K_DCO 11 (28);
    - preset 2 (79);
    - load 9 (19);
    - acquisition 20 (20);
    - tracking 45 (46, the 0.45-period phase hit).
- The case alone from 124 starts: `tclsh scripts/logic_relock_sweep.tcl` (SIGNOFF_DIR
  /tmp/pdref/final_sweep2), 17:06 UTC: missed = 0, 44.2 s. The same script on a copy of 797c670
  with the same `RELOCK_SWEEP` block added to its bench: missed = 24 at the starts listed above,
  39.6 s.
- The behavioural model's full lock sequence from reset at FCW 16, tt, 420 cycles:
  - Run by the development bench of the note "loop: preset mode's phase alignment at the R_R
    load" (section Runs; `SLEW_MODE=mode0`, with that note's tt blocks measured at 16:15 UTC), at
    17:07 UTC.
  - The 418 trace and event lines are the same byte for byte (`cmp`) as those of 797c670 (a
    `git archive` copy, run 16:55 UTC) and of main in that note. Lock at 1202.13 ns.
- `make unit`: 636 passed, 0 failed.
- Yosys with read_slang over the nine RTL files, `synth -top iwagro_logic`, then `select
  -assert-none` on latch cells: no latch. 24,050 cells (797c670: 24,140; ABC took 228 s).
  `synth -noabc`: 29,620 cells (797c670: 29,563), with 6 more flops (fcw_r, step_q). The same 5
  warnings as 797c670 come from the block-local temporaries of lockproc's band choice.
- Planted faults on copies of 02b4869, by `tclsh scripts/logic_tb.tcl`: counter_offset_left_in
  20 failures, kdco_bypass 35.
- Each new check fails on a copy that undoes its part:
  - pd's old reference rule: 6 failures;
  - `step_q` tied low: 5;
  - pd on the register's FCW: 2, the FCW-write cases, with FINE moving 143 and 359 codes before
    the go.

**Open.**
- A held conversion that ends a band-search measurement makes it start again, and a held
  calibration window restarts the calibration. With bubbles at every conversion, the two bubble
  relocks lock in 1,152.3 and 1,383.8 ns (797c670: 1,208.3 and 1,151.8), against at most 2,000.
- No transistor loop was run. The model's trace is unchanged, so no decision of pd changed in it.
  Whether that trace has any one-count disagreement near an edge was not looked at.
- In the CTRL write's cycle before its go, a mode or ACQ change still reaches lockproc. ALIGN is
  taken only at the load and ACQ only at the load and the shift, so the go that follows
  overrides both. This was not checked on the bench.
