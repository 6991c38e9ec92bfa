# TDC: with some mismatch draws the ring counts two to four times too fast

**Seen.** `tdc` bench at ss, first sign-off rehearsal and the rerun after it (seeds 707 and 808 of
101 to 808): the sweep means at windows of 400 and 280 ps are 295.8 and 157.3 steps (seed 707) and
250.8 and 158.9 (seed 808), where the other seeds read about 115 and 81: a line of 1.15 and
0.77 steps a ps against 0.28 to 0.29 for the rest, with 5 to 14 of 64 frozen states in each sweep
point that are no ring state. Seed 505 had 52 invalid frozen states out of 128 in its sweep and
could not be judged at all.

**Cause (not yet shown).** A slope three or four times the normal one and many invalid states
point to the ring running with more than one transition travelling round it (a higher mode), which
a multi-path ring with skip connections can sustain; the invalid states of seed 505 may be the
same thing caught mid-way. It appears only with some threshold draws. Not yet checked: the ring's
state right after reset and after the first enable for these seeds, which would show whether the
mode starts at the reset or is entered later.

**Next.** Look at P[30:0] over the first conversions of seeds 505, 707 and 808; if the mode comes
from the reset release or from the skip inputs racing the main input, change the reset state's
release (one stage released last) or the skip ratio so that only the single-transition mode is
stable. This is the first of three attempts on the TDC rows.

**Since (attempt 2).** The cause was not a ring mode: design review R14 found counter B (and A on
seed 505) losing edges against its keeper, so CA/CB read one to three ring cycles short and the
codes came out wrong by multiples of 2N; re-read here on the first cut's decks (tdc-counter-keeper.md).
The counters now have Schmitt inputs; in this attempt's runs every frozen front was a single
front, and every ring edge at P0 and P15 was counted.
