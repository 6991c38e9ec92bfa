# TDC wrong codes: the half-step tie of the nearest-step rule (open, for the lead)

**The rule** (tdc::judge, unchanged here): a code is wrong when it lies more than one step from the
line's value at its window taken to the nearest step, Tcl's round(), which rounds a tie (x.5) up.

**Seen** (the `tdc` bench at ss, eight seeds, run of 2026-12-21 11:41 to 13:04). The fixed
interval's window sits at a half-step of the line (design review R11), so its ideal codes are
x - 0.5 and x + 0.5 alike, and a code 1.5 steps below the line counts as wrong (two below the
rounded value) while a code 1.5 steps above does not. Of the 59 wrong codes over the eight seeds,
34 are such ties below the line (seeds 101: 11, 202: 3, 303: 6, 505: 11, 707: 3), 10 are fixed-
interval codes 2.5 steps above it (404: 2, 606: 5, 808: 3), 7 are edge tests (REF within 2 ps of
its CKV edge or at flop 1's aperture: 101: 1, 404: 3, 505: 1, 707: 1, 808: 1), and the rest are
positioning conversions, interval conversions and one scan point. Without the ties the worst
seed would have 6 wrong codes (606), not 16 (101); the row misses either way.

**Why it is left.** Counting the tie symmetrically either way changes the row's count: as wrong on
both sides (stricter) or on neither (the reading that a code one step from either ideal code is
not wrong). That choice is the lead's, with the specification's words ("off the ideal by more than
one step"); the bench keeps its rule and the count above says what the tie contributes.
