# TDC: running-sum error of 2.5 to 5 steps over 64 conversions (open)

**Seen.** Full tdc bench at ss, seeds 101, 202, 303, 404 (build/tdc/full, run 2): the largest
running-sum error of 64 conversions of a fixed interval at a half-step fraction of the line was
5.0, 5.0, 2.5 and 4.0 steps (limit 1). The codes dither as a first-order-shaped code should; their
mean lies about 0.04 to 0.08 step a conversion below the line fitted to the two sweep points
(REF 150 and 30 ps before its CKV edge; the fixed interval near 90 ps).

**Cause (measured, nominal transistors, ss, deck build/tdc/lt/lu.sp).** The delay from REF to EN
depends on where REF falls against the CKV edges: 82.54 ps with REF 150 ps before the edge,
82.87 at 120, 83.01 at 100, 83.18 at 60, 83.07 at 30 ps. The window's offset therefore is not one
constant: interpolated between 150 and 30 ps the line expects about 82.8 ps at 90 ps, the circuit
gives 83.05 ps, 0.25 ps (0.07 step) short every conversion, 4.6 steps after 64.
Two effects add: in the bench's compressed slot RT falls only 40 to 190 ps before the next REF,
and the enable gate's rtb input is still settling at the shortest spacing (in the product RT
falls some 2 ns before the next REF); and the CKV edge that comes while EN rises couples through
flop 2's output into rtb.

**Next.** Bench: at least 300 ps between RT falling and the next REF, and a third sweep point to
check that the line is straight. Design: buffer rtb from flop 2's clocked output stage, so that the
enable gate sees no CKV edge, and check the REF-to-EN delay against REF's phase at tt, ss, ff.

**Since (attempt 2).** The bench runs at the product's timing (RT some 2 ns before the next REF,
the read at CKR), the line comes from four sweep points of 64 about the fixed interval, and the
REF-to-EN delay measured at ss in a designing run (seed 101, before the enable gate was resized
for R16) stayed within 0.1 ps across REF's phase (89.5 ps for REF from 12 ps after to 200 ps
before a CKV edge). What is left of the running-sum error
is the ring's nonlinearity (tdc-ring-inl.md).
