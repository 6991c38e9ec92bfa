# TDC bench: CKV held in the idle part of each REF cycle changes the codes (not used)

**Tried.** To cut the `tdc` bench's cost (docs/notes/tdc-sim-cost.md: with CKV running, an idle
CKV period costs 45 to 57 time points, about 60 % of a conversion cycle's ~1,050), CKV was held
low in each quiet cycle (no TRST, CAL or free run in it or in the next) from half a period after
the edge that the CKR read follows (RT's latest launching edge + 3.5 T) until five periods before
the next REF rise. The five edges before REF clear flop 1, RT, RT2 and RT3 (REF fell meanwhile)
and clock flop 1 at D = 0 for at least a period before it samples REF. CKV then ran some 10 of
the 16 periods of a cycle.

**Run.** One seed with mismatch (seed 101, ss, 0.665 V, 125 C, the bench's cells with delvtrand
drawn at 15 mV), the same 40-cycle schedule twice: a reset, one conversion, four scan points
(u = 12, 10, 8, 6 ps), 32 sweep conversions (u = 45, 155, 90, 200 ps in turn), two edge tests
(u = 0, -2 ps); the bench's time step (2 ps forced in the ring's windows, chgtol 1e-17, 100 ps
at most). Decks /tmp/iwagro-tdc2/hold/hon.sp (held) and hoff.sp (CKV running throughout),
compared by /tmp/iwagro-tdc2/hold/cmp.tcl with the bench's own reading (tdc::measure,
tdc::classify); the plan's code is kept there as tdc_with_hold.tcl.

| run | time points | CPU | REF conversions with the same code, frozen state and counts |
|---|---|---|---|
| CKV held (hon) | 32,770 | 384 s | 12 of 39 |
| CKV running (hoff) | 42,335 | 454 s | (reference) |

The windows (RT's launching edge) were the same in every cycle, the scan's decisions too. The
frozen ring voltages at the CKR read differed by 4.8 mV after the first hold and grew, as a
phase that accumulates, to 100 to 140 mV; the codes first differed at the ninth sweep conversion
by one step, and from there 27 of 39 differ by one or two steps (the frozen states by one or two
steps, which the codes telescope): the sums of the 39 codes differ by one step, as the last
frozen states do.

**Cause.** Not settled by this run: the held CKV leaves flop 2 to 4's output nodes (TSPC, whose
last stage floats while CKV is low) and the stage's clock buffer in another state at the next REF
than a running CKV does, and it changes the time-step history of every later conversion; either
moves the ring's phase by a fraction of a step, which the running phase carries on.

**Decision.** The codes differ, so the bench does not hold CKV (the brief's condition). The gain
would have been 15 % of CPU (22 % of points) only.

## Tried again for CI's time (2026-12-21): aborts, not used

With the `tdc` bench's cost cut for CI (docs/notes/tdc-ci-cost.md), the hold above (five periods
kept before each REF, the fixed interval never held) ran in a full `signoff sim ... tdc --corner
ss` beside a charge tolerance of 1e-16. Seed 202's first deck, rerun at 1e-17 after an abort at
the start, ended on its time step at 142.248 ns: cycle 35, 117 ps after the hold began, on the
first step after the last CKV fall. Seed 707's ended at cycle 63, 11.8 periods after its base edge,
just after CKV came back. A held CKV leaves ngspice no breakpoint for some 1.6 ns after an edge,
so its first steps after that edge grow while flop 1 and the TSPC flops still switch; with the
kit's OSDI model one failed point ends the run (docs/notes/tdc-sim-cost.md). A seed whose deck
fails at 1e-17 too gives no figure, and the bench would fail in CI. The hold is taken out again;
CKV runs throughout (run folder of the aborted run: /tmp/lead/val/hold-run1-logs).
