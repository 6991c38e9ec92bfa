# GRO decode: the population count misread states next to P0's edges (design failure, fixed in
# the bench's decode; the RTL must follow)

**Seen.** `tdc` designing runs at ss, seeds 101 and 303, 8 conversions a sweep point (run 1,
build/signoff/iwagro.sim.tdc/spec/tdc/ss/tdc/line_101.raw and line_303.raw, 2026-12-20). With the
code formed as rtl/gro_decode.sv forms it (a population count of P xor R0 folded at stage 0),
seed 101's sweep point D froze five times in a row near s = 60 with P0 at 0.32 to 0.34 V: the read
at CKR gave s = 60, the read just before the next REF s = 1 (P0 had drifted 10 mV across VDD/2),
a jump of three steps; codes of such conversions lay 1.5 to 2.7 steps from the line. The read
nonlinearity fitted over run 1 (least squares over the conversions' errors by frozen state)
spanned -2.6 to +2.1 steps, its extremes at states next to s = 0 and s = 31, P0's edges.

**Cause.** In the multi-path ring a node begins its edge some six steps early through its skip
input, so a frozen front holds several nodes part-way (seed 101, sweep D: P28 to P30 and P0 to P4
between 0.1 and 0.6 V). Away from stage 0 a node that crossed VDD/2 out of order with its
neighbour only swaps which node is counted. Stage 0 is the fold of the count: D[0] chooses
s = ones or s = 2N - 1 - ones. If P0 crosses VDD/2 before P30 (near s = 61) the count reads
s = 1 instead of about 61.5; if P1 crosses before P0 (near s = 62) it reads 60 instead of 62.5.
A misorder there costs two to three steps, not one.

**Fix.** Fold the count at a stage far from the front: at stage 0 as before, but when that
reading lies within (M-1)/2 = 7 steps of s = 0 or s = N (P0's edges), fold it at stage M = 15
instead, whose own edges (s = 15 and 46) are then at least 8 steps away (scripts/lib/gro.tcl,
gro::popstate; tests in tests/gro.test). Both folds give every ring state exactly. Re-reading
the same two runs with the new decode: seed 101's wrong codes in run 1 fell from 7 to 2 (the
three-step hold jumps are gone) and the fitted nonlinearity from -1.2..+2.1 to -1.2..+1.4 steps;
seed 303's from 5 to 3 (nonlinearity -2.6..+1.9 to -1.1..+1.8).

**What the logic must change** (rtl/gro_decode.sv, the logic helper's file; until then the
bench's decode and the RTL's differ near P0's edges): compute the count with reference R0
folded at stage 0 (as now) giving s0, and the count with reference R15 = pattern(15) folded at
stage 15 (D' = P xor R15, ones' over the stages other than 15, s15 = (D'[15] ? 2N-1-ones' :
ones') + 15 mod 2N); use s15 when s0 is within 7 of 0 or of 31 (circularly on 0..61), else s0.
CA/CB choice and U are unchanged.
