# TDC: single codes up to two steps from the line (open)

**Seen.** A fixed window gives codes spread over three values, not two. Nominal transistors, ss,
no mismatch (deck build/tdc/lt/lt.sp, windows of 400 ps): codes 115, 114, 116, 114, 115, 116, 114,
116 for one and the same window. With mismatch (seed 101, build/tdc/q, 16 conversions a point) codes
lay up to 2.05 steps from the line at their window; the running sum of 16 conversions at a
half-step fraction reached 1.0 step.

**Cause, as far as measured.** A first-order-shaped code is the difference of two readings, so
it carries the ring's non-linearity twice. Two parts are measured:
- Steady steps (threshold crossings of the running ring, nominal, ss) are 3.2 to 3.6 ps except at
  stages 0, 7, 15 and 22: 3.8 to 4.2 ps. Stages 0 and 15 drive the counters' input inverters as
  well; stages 7 and 22 take their skip input from them. That is about +0.15 to +0.2 step each,
  four times a half ring.
- The restart: the first steps after EN rises depend on the frozen mid-level nodes (11.7, 0.6,
  6.5, 1.0, 4.3 ps in one window), so the start-up delay depends on where the ring stopped.
With 15 mV threshold offsets on every transistor the stage delays scatter as well.

**What the bench counts.** A code is wrong when it lies more than one step from the ideal code,
the line's value at the window rounded to the nearest step (codes are integers). A code 1.5
steps from the line is then one step from the ideal and not counted; 2 steps is counted.

**Full run** (build/tdc/full, ss, seeds 101 to 404): wrong codes 3, 12, 2 and 17; of these, 10
were frozen states that are no ring state (tdc-freeze-bubbles.md), one (seed 202, REF 5.5 ps after
the CKV edge, at flop 1's aperture) was 59 steps off, a whole ring cycle (2N = 62) less 3: a
counter read one count off after a freeze near a ring node's edge, not yet explained; the rest lay
2 steps from the ideal code.

**A lead (nominal, ss, deck build/tdc/lt/ltd.sp).** With a 1-fin inverter load on every ring node
(as the counters load stages 0 and 15) a fixed 400 ps window gave codes 110 and 111 only, against
114 to 116 without it. Not yet in the design (62 more transistors).

**Next.** Load every node as stages 0 and 15 are (a matching input on every gro_cell, or a buffer
between the ring and the counters), and measure the restart offset against the frozen state.

**Since (attempt 2).** The loads are now alike (gro_load on every node without a counter): the
nominal ring's steps are even to 0.1 step, stages 0 and 15 included. The spread that remains is
the ring's nonlinearity under mismatch, about 1.2 steps peak to peak (tdc-ring-inl.md). The first
conversion after a reset starts from a ring at rest and is reported, not judged.
