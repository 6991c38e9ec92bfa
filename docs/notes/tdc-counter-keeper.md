# TDC: a ring counter lost edges against its own keeper (design failure, fixed)

**Seen** (design review R14; re-read here before the redesign). The first cut's line decks at ss
with mismatch, rebuilt from the first cut's cells, spice/tdc.sp, spice/gro.sp and bench at commit
8131495 (decks /tmp/iwagro-tdc/old/k505.sp, k707.sp, k808.sp: the warm-up and six conversions,
2 ps steps, 1 to 6 ns read):

| seed | ring edges (rises at VDD/2) | counter clock rises | input node 80 ps after each fall of its ring node |
|---|---|---|---|
| 505, counter A (P0) | 9 | 3 | 0.27 to 0.36 V |
| 707, counter B (P15) | 9 | 2 | 0.18 to 0.31 V, still rising slowly |
| 808, counter B (P15) | 9 | 3 | 0.08 to 0.34 V |

The other counter of each seed counted all 9. The input node (hA or hB, a 1-fin inverter of the
ring node) should swing to VDD = 0.665 V; it stalls at about half of it.

**Cause.** The counter's input was a ratioed latch: the 1-fin inverter from the ring node drove hA
against a keeper (an l = 40 nm inverter fed back from kA). With the keeper's threshold offsets of
some seeds the two are nearly equal in strength, the node settles near the latch's trip point and
the next stage does not switch: the edge is lost. The review showed that with the keeper's feedback
opened every edge is counted.

**Fix.** The counter input is now a six-transistor Schmitt trigger on the ring node (cells/gro_cnt):
the ring node drives gates only, so nothing fights it while the ring runs; the feedback devices set
the thresholds, not a fight at a driven node. Its hysteresis keeps a node frozen mid-level on one
side, so that edge is counted exactly once (before the freeze or when the ring resumes). Measured on
the cell alone (nominal, a 5 ns ramp up and down, decks /tmp/iwagro-tdc/proto/sch_SS.sp, sch_FF.sp):

| corner | falls (VIH) | rises (VIL) | hysteresis | margin to VDD, to 0 |
|---|---|---|---|---|
| ss, 0.665 V, 125 C | 0.458 V | 0.221 V | 0.237 V | 0.207 V, 0.221 V |
| ff, 0.735 V, -40 C | 0.516 V | 0.211 V | 0.305 V | 0.219 V, 0.211 V |

The margins are some ten times the spread that a 15 mV threshold offset gives a 1-fin device, and
the hysteresis six times the largest drift of a frozen ring node over 4 ns (36 mV, tdc-hold.md).
The `tdc` bench counts, per seed, the ring's edges at P0 and P15 (a rise through 75 % of VDD after
the node was below 25 %) against the increments of CA and CB, and counts a loss as a wrong code.
The Schmitt input's gate area is replicated on every other ring node (cells/gro_load, R16).
