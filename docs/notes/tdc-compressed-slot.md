# TDC conversions at compressed slots (design review R26)

**What a slot must hold.** REF rises u ps before the slot's base CKV edge B; flop 1 samples it at B
(or at B + T when REF comes within flop 1's aperture, u <= 20 ps), flop 2 gives RT on the next edge
L, EN falls and the ring freezes. For the next conversion RT must have fallen before REF rises
again, or EN would rise with RT's fall instead of REF's. So REF falls 0.75 T after the last edge
that may launch RT (flop 1 takes it low on the next edge, flop 2 one edge later), and the next REF
rises at least `gap` = 160 ps after that second edge. The next base edge is the first CKV edge
(whole periods, at least four after B) that allows it: 4 T (1 ns) for leads up to 90 ps, 5 T up to
340 ps, 5 to 7 T after a scan point, more after the reset cycle (as long as the product's, REF high
2 ns) and around the free run (CKV stops 200 ps before REF's rise, so the cycle before it waits
200 ps plus a period more). The state is read 30 ps before the next REF (tdc::plan_c; tests
tdc-plan-c-*).

**Measured** (the `tdcn` deck L at ss, nominal transistors, 2026-12-21, /tmp/tdcw/an, script
rt.tcl): RT rises 66 ps after its launching edge (B + 316 ps), falls 51 ps after the edge on which
flop 2 takes REF low; EN rises 81 to 84 ps after REF and falls 126 ps after RT's launching edge.
The next REF came 119 to 344 ps after RT's fall (least 109 ps at a 90 ps lead). The bench checks
RT low 5 ps before every REF rise and fails the run if it is not (tdc::read_run): a slot too
short for a slower circuit shows as an error, never as a wrong code.

**What differs from the product.** The ring holds its frozen state 0.5 to 1 ns instead of 3 ns, the
state is read before the next REF rather than at CKR, and REF's fall and the flops' retiming come
earlier in the cycle. The `tdc` bench's deck P runs the same reset, first conversion and the first
two intervals (nine conversions) at the product's 4 ns spacing with the state read at CKR, and
prints both decks' codes side by side, the codes that differ and the hold drift from CKR to the
next REF (seeds 101 and 202).
