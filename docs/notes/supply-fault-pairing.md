# supply bench: under the header-tracking fault the edges could not be paired

**Seen.** `supply_short` at tt on a copy of the tree with tests/faults/header_tracking.patch
applied (`signoff sim signoff/tmp_supply.toml supply_short --corner tt --out
/tmp/supply_runs/fault_short_tt`, commit 9524848, 2026-12-22 20:52 to 20:57 UTC) ran both decks
and stopped: "CLKOUT: no rippled edge within a quarter period of the clean edge at 10.0279 ns".

**Cause.** The bench paired each clean edge in the window with the rippled edge nearest it at the
window's start, and asked that they lie within a quarter of a DCO period (62 ps). Under the fault
the ripple moves the ring by some 34 ps peak and its mean frequency by -227 ppm (the rippled
run's mean period over the window against the clean one's): by 10 ns the rippled run's edges had
moved too far from the clean ones for "nearest" to find the same cycle. The clean tree, whose
edges move by some 6 ps, never showed it.

**Fix.** Edges are paired by count from an anchor where both runs are still alike: the first
clean edge after VBP's hold is released (1 ns; the ripple has then moved the supply for one
nanosecond from zero), whose rippled fellow must lie within a quarter period; each later edge's
fellow follows by count, and every interval from the anchor on must lie within 25 % of the
median period in both runs, so that a missing or extra edge stops the bench instead of shifting
the count (supply::pair; tests/supply.test, tie-5 and tie-miss-1 to 6). Read again from the same
two rawfiles with the fixed procedures (commit of this note), the fault's run gives tie_pp_ps
67.632 ps (the line fitted alone: 75.774), VBP following 4.055 of the 5 mV and the header's
gate-source voltage moving 2.061 mV peak (0.332 on the clean tree).

**The fault with the bench as it now stands** (two ripple periods after 5 ns; `signoff sim
signoff/tmp_supply.toml supply_short --corner tt --out /tmp/supply_runs/fault_final` in a copy of
commit d41899c with the patch applied and its netlist made again, 2026-12-22 21:42 to 21:46 UTC):
tie_pp_ps 67.724 ps against 11.100 on the clean tree (commit e113985, 21:30 UTC), the ring
67.642 ps, the buffer 1.167 ps; VBP follows 4.054 of the 5 mV, the header's gate-source voltage
moves 2.067 mV peak and the ring rail 4.034 mV (0.690 on the clean tree); 3.34 CPU-minutes.
