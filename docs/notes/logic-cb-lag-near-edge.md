# logic: a ring counter one count behind passed unflagged when the state lay near the other counter's edge (design failure, fixed)

**Seen.** The logic bench of 2026-12-20 (`signoff sim signoff/iwagro.toml logic --corner tt`), with
the decode-table case placed before the system cases, which moved every system case 11.9 us later:
6 failures, all in the TDC-fault cases of design review R15 ("CB one behind: LOCK held, no
relock" and the cases after it). The R15 case set the lag wherever the ring happened to be, so it
passed or failed with the start time. A case that places the lag was added (rtl/tb/logic_tb.sv,
`cb_lag_near_edge`, commit 276d3e5): in lock at FCW 16 on plant t (K_TDC 100 steps), the plant's
own count of transitions at two REF falls predicts the next conversion's state to a step, and CB
falls one count behind just before a conversion predicted at state 58 or 59, 4 or 3 states before
P[0]'s counting edge. On pd as it was (commit 2935911's rtl/pd.sv and rtl/gro_decode.sv), Icarus
(`iverilog -g2012 -Wall -s logic_tb` over the RTL, rtl/tb/plant.sv and rtl/tb/logic_tb.sv, then
`vvp -n`, from the tree's root, as scripts/logic_tb.tcl does; 2026-12-22 03:22 UTC): 15,749
checks, 3 failures, all the new case's: the conversion froze at s 59 with CA 3 and CB 3 (CB
should read 4), dG read 88 for 150, no fault; LOCK lost and a relock; FINE moved 56 codes within
100 cycles.

**Cause (shown by the run).** A probe of pd's signals at each CKR (a development module outside
the tree, in a run of the same case placing the lag at state 57, 03:21 UTC): at s 57 the decode
read the ring count through CB (design review R7: P[0]'s edge is 5 states away), the counters
disagreed (CA 0, CB 0 where CB should read 1) but the state was not `far` (FAR = 6 states from both
edges), so no check was made; dG was 88, one ring cycle (2N = 62 steps) short of 150 and inside the
range check (K_TDC / 2 to 5 K_TDC / 2, 50 to 250). phiE took -0.62 period, FINE went from 312 to
291; the next conversion (s 21, far) was flagged and the ring re-initialised, but the loop had
already been pushed: phiE rose to 11 periods, FINE fell to 256 and the loop lost lock. So the
note's hypothesis held: near one counter's edge the other counter was read unchecked, and a
ring cycle is less than the range check's margin.

**Fix** (rtl/pd.sv, header "A counter one count off near an edge"; commit 9c5e9de). gro_decode
gives the counters' difference in ring cycles, cdiff = (U_A - U_B) / 2N mod 8. Near an edge a
working ring's counters may differ by one count (the edge's own counter froze mid-transition, or a
bubble beside the front moved the decoded state across the edge), and so may a counter that lost
an edge; the two readings of dG then differ by exactly 2N. pd judges them against the last like
conversions: for a calibration window the last one's dG, for a REF window 2 dG[k-1] - dG[k-2] (or
dG[k-1] after one), like meaning used in a row, of the same window kind and, for REF windows, with
as many DCO edges a cycle (an eps wrap moves dG by K_TDC, 62.6 steps on the slow plant at FCW 18,
a ring cycle within a step). The nearer candidate wins, with the line at N = 31 steps, half the
ambiguity; when it is the other counter's, the conversion is a CA/CB fault. With no like
conversion before it, the conversion is held: not used, not a fault, the next dG's baseline; the
lag persists until TRST, so the next conversion far from both edges flags it. More than one count
apart near an edge is a fault at once. Judging every dG against a prediction was not taken: it
would flag real phase hits of more than N steps (the bench's 0.45-period hit is 45 steps) and band
changes. Holding every conversion near an edge was not taken: 22 of the 62 states are near one,
and a held conversion is a cycle of latency the loop gains do not assume.

Limits. Where a lag and the other counter's own mid-transition freeze fall on the same conversion
the counters agree, and the lag is caught at the next conversion far from both edges. Where the
reference is poor (a band change in band search, the first REF windows of the calibration step)
a working ring's one-count disagreement may be taken for a slip: a fault, and the step measures
again. A held calibration window restarts the calibration (lockproc).

**Run that shows it.** Commit e9a57f4 (the fix, and the bench's cost cuts of
docs/notes/logic-bench-cost.md, whose gro_decode was proved equal to the one before), 2026-12-22:
`tclsh scripts/logic_tb.tcl` at 03:45 UTC, 15,855 checks, failures 0; `signoff sim
signoff/iwagro.toml logic --corner tt` at 03:48 UTC, failures=0, row logic_bench met (commit
9c5e9de alone, by Icarus as above at 03:36 UTC: 15,855 checks, 0 failures). The placed case:
conversion at s 58 with CA 2 and CB 2, dG 87, flagged as a CA/CB fault, one TRST, LOCK held,
FINE within 1 code over 100 cycles. New pd unit cases: CA one ahead at s 58 used (also with dG
falling 40 steps a cycle); CB one behind at s 57 and s 3, CA one behind at s 48, CB two behind at
s 59, each a fault; with no reference a lag held and then flagged at s 20, and a working ring's
disagreement held and its count confirmed by the next conversion. Bubbles beside the front at
every conversion through a relock (band search, both calibration blocks, K_DCO, acquisition): on
the slow plant to FCW 18, 6 one-count disagreements near an edge, 2 held, no fault, lock in
1,379.8 ns (a held window restarted the calibration); on the fast plant to FCW 12, 4 and 1 held,
no fault, 1,152.3 ns. Over the whole run: 13 such disagreements, 3 held, 1 taken for a slip (the
placed lag). The largest distance of a used conversion's dG from its reference, in steps: band
search 190, calibration windows 5 (one and two periods), REF windows of the calibration step 39,
K_DCO 28, load 19, acquisition 22, tracking 46 (the 0.45-period phase hit). Faults planted on
copies of e9a57f4 (03:45 UTC): kdco_bypass 35 failures, counter_offset_left_in 20; both patches
apply unchanged. Commit a3a59a4 (one expression of pd rewrapped), 03:50 UTC: `tclsh
scripts/logic_tb.tcl` 15,855 checks, failures 0; on copies, kdco_bypass 35 and
counter_offset_left_in 20 failures.
