# Input stage: flop 1 decides about 5 ps after the CKV edge

**Seen.** The tdc bench's first scan of REF across a CKV edge (seed 101, ss, mismatch) found
flop 1 still taking REF when REF rose up to 4 ps after CKV's mid-rail crossing; it missed REF from
6 ps after on. Every REF offset within the specification's 2 ps therefore gave RT from the second
CKV edge after REF, and none of them came near flop 1's metastable point.

**Cause.** The first stage of the true single-phase clocked flop keeps following its input until
its clocked pfet turns off, a few ps after the clock's mid-rail crossing: the flop's aperture lies
after the edge, not on it.

**What the bench does.** Besides REF within +-2 ps of the CKV edge, it scans REF from 12 ps
after to 2 ps before the edge (2 ps apart), takes the aperture where RT's launching edge moves by
one period, and tests REF at the aperture and 0.25 and 0.5 ps either side, so that flop 1 is near
metastability in the sign-off run, where the second flop must absorb it. The window of such a
conversion may be a little under one DCO period (REF after the edge that flop 1 still took); the
bench accepts windows from one period less 25 ps to two periods plus 25 ps.

**Bench failure met on the way.** The first scan assumed the healthy order (RT from the third
edge, then the second): on the planted bypass fault it stopped with an error instead of counting
wrong codes. The aperture is now found wherever the launching edge moves one period earlier.

**Since (attempt 2).** Flop 1 is now a regenerating master-slave flop (tdc-flop1-metastability.md):
it decides about 9 ps before the CKV edge at ss, and the bench scans REF from 16 to 2 ps before
the edge. REF within 2 ps of the edge now always misses it: RT comes from the third edge.
