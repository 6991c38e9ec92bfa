# logic: a ring counter one count behind passes unflagged when the state is near the other counter's edge (open, for the logic's owner)

**Seen.** The logic bench (rtl/tb/logic_tb.sv, `signoff sim signoff/iwagro.toml logic --corner tt`,
2026-12-20) with the new decode-table case placed before the system cases, which starts every
system case 11.9 us later: 6 failures, all in the TDC-fault cases of design review R15 ("CB one
behind: LOCK held, no relock", then the cases after it, which start from the lost lock). With the
old decode (rtl/gro_decode.sv before the fold change) and the same placement, the same 6
failures: the decode change is not the cause, the start time is. A probe of pd's signals each CKR
(Icarus, /tmp/iwagro-loop/mon4.sv, development run): with cb_lag set at about 52.81 us, the first
conversion froze at s = 57 with CA 4 and CB 4 (CB one behind); s = 57 is 5 states from P0's
counting edge, so the decode reads the ring count through CB (design review R7) and the check
"CA and CB agree" is not made there (`far` needs 6 states from both edges). dG read 88 instead of
150 (one ring cycle, 2N = 62 steps, short), which lies inside the range check (K_TDC / 2 to
5 K_TDC / 2, K_TDC 100): phiE -0.62 period went into the loop, FINE moved from 313 to 290, and
after the ring's re-initialisation (the next conversion, s = 21, was flagged) |phiE| stayed above
0.25 for four cycles: LOL and a relock. With the system cases at their old start times the first
conversion after cb_lag lands far from both edges and is flagged before use, so the case passes.

**Cause.** A counter that lost an edge is seen only where both counters are trusted (far from
both counting edges); near one counter's edge the other counter is read unchecked, and a whole
ring cycle (62 steps) is less than the range check's margin.

**Fix (not made here; the logic's fault handling is the lead's).** For example, judge dG against
the previous accepted dG in the tracking gear (a ring-cycle slip moves it by 2N steps, a phase hit
by a fraction of K_TDC), or hold the first conversion after a state near an edge until the next
one far from both confirms the counters. The logic bench keeps its case order (the decode's table
check runs after the system cases), so its TDC-fault cases run at their old start times; a case
that places the first lagging conversion near P0's edge should come with the fix, as a listed miss
until then.
