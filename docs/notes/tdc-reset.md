# TDC reset: weak pull of the 0-nodes, release not tied to the ring's start (design failure, fixed)

**Seen** (design review R15). The first cut reset every ring node through a 1-fin pfet to its
value: a 0-node reached only about |Vtp| (0.16 to 0.23 V at ss, seed 707, 800 ps into reset), and
RSTN released while EN was high cleared the counters mid-run, so CA and CB then disagreed by a
ring cycle for good in some 2 to 3 % of resets.

**Cause.** A pfet cannot pull a node below its threshold; and the counters' clear and the ring's
start were not ordered.

**Fix.** Each stage of the ring has one reset device, an nfet (gate TRST) on the 0-nodes of the
reset state s_r = 23 (cells/gro_cell) and a pfet (gate TRSTB) on its 1-nodes (cells/gro_cell1);
the counters clear on the same TRST. TRST also holds EN low in the input stage (both enable
selects are NOR gates of TRST), so while it is high the ring cannot run and nothing fights the
reset devices; the contract (docs/interfaces.md, "TDC reset") releases it at a REF fall, so the
ring and its counters start together at the next REF rise.

**Test.** The `tdc` bench's run 2 asserts TRST at a REF fall, holds it a whole REF cycle and
releases it at eight points from 20 ps before REF's rise to the end of the EN-high window
(tdc::release_points), then re-initialises properly (release at a REF fall) before the fixed
interval. Every read while TRST is high must be s_r = 23 with CA = CB = 0, and on every later
conversion CA and CB must agree wherever the state is four or more steps from both of their
counting edges; either failure counts as a wrong code. Designing runs at ss (seeds 101 and 303,
2026-12-20): ten reset reads a seed, all s_r = 23 with CA = CB = 0; no disagreement of CA and
CB over 110 conversions a seed; every edge of P0 and P15 counted.
