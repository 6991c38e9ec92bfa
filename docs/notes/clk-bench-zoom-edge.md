# clk: the cheaper `cnt` bench zoomed on the wrong side of the CKVC edge

**Failure.** The first cut of the `cnt` bench within its budget (slot of 4 periods, three zoom
phases a level; `signoff sim signoff/iwagro.toml cnt --corner tt`, 2026-12-21 10:51 to 11:01)
failed twice:
- at 4.5 GHz, zoom 1 (phases 0.96875, 0.0 and 0.03125 of the period, the last two folded back
  across the CKVC edge): "no CKR after RT at 2.8742e-09 s". The sample at 0.96875 in slot 1 and the
  one at 0.0 in slot 2 came 3.03 periods apart, so RT, high for two periods, was low for only one:
  the retiming flop, deciding about 5 ps after each edge, never saw it low, RTS and CKR stayed high
  and the second sample had no CKR of its own;
- at 3.0 GHz, with that mended, zoom 1 put a phase exactly on the CKVC edge (0.96875 to 1.03125
  in three steps gives 1.0), and zooms 2 and 3 went to 0.977 to 0.998 of the period, before the
  edge, while the decision lies 5.2 to 5.9 ps after it: "sampling flop not seen", and no
  rt_slack_ps. The sample on the edge read its RT 1e-6 period *before* the edge (rounding of the
  two crossings), so its count followed "the first edge after RT", the same as every other sample;
  no key changed, and the window rule for "no change" (the gap across the edge) took the gap on
  the wrong side. Its placed phase also folded to 0.999999 instead of 0.

**Cause.** Two faults of the bench, none of the circuit: folding zoom phases across the edge
back into the period let one deck's phases fall, so two RT pulses came closer than the slot; and
a coarse grid symmetric about the edge (phases (i + 1/2)/n) makes the middle zoom phase of the
window across the edge land on the edge itself, where "before" or "after" the edge is a matter of
rounding.

**Fix.** Zoom phases across the edge stay above 1 (RT placed that much later in its slot), so a
deck's phases rise and RT is low at least two periods between samples; a placed phase within
1e-9 of a whole period folds to 0 (cnt::fold); the coarse grid is (i + 0.4)/n, not symmetric
about the edge, so no zoom of the window across it lands on it (tests/cnt.test: zoom_phases-2,
rt_wave-3, fold-1, fold-2, coarse_phases-3).
