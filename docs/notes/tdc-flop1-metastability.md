# Input stage: a true single-phase flop 1 gave RT late near its decision point (design failure, fixed)

**Seen.** `tdc` designing run at ss, seed 101, run 2 (edge tests at flop 1's aperture): with REF
5.25 ps after the CKV edge, 0.25 ps from flop 1's decision point, the code was 89 where the line
gave 70: the ring had run some 72 ps longer than the window from REF to RT's launching edge. The
input stage alone, nominal at ss (decks /tmp/iwagro-tdc/meta/mt.sp, mt4.sp; ring loads on EN and
ENB as capacitors), REF stepped across the decision point: RT rose 51.2 ps after its launching
edge far from it, 52.0 ps at 0.16 ps from it, 54.6 ps at 0.06 ps, 79.3 ps at 0.01 ps, and, on
the other side, 49.3 ps after the next edge.

**Cause.** A true single-phase clocked flop does not regenerate: when REF changes at the clock
edge its dynamic stages hold an intermediate level for the rest of the clock phase, and flop 2
samples that level one period later and is slow in turn. RT's delay after its CKV edge, which the
loop takes as fixed, then moves by tens of ps: a wrong code, exactly for coincident REF and CKV
edges (the specification's case).

**Fix.** Flop 1 is a static master-slave flop: transmission gates, and in each latch an inverter
and a clocked inverter that regenerate (cells/instage, 18 transistors with its CKV inverter). Same
deck (mm2.sp, mm3.sp, mm4.sp): RT 51.27 ps after its launching edge on both sides of the decision
point, which lies 9.12 to 9.15 ps before the CKV edge (REF must now lead the edge by about 9 ps,
against a few ps after it before); no change of RT's delay down to 0.01 ps from it. Flops 2 to 4
stay true single-phase: they only see settled inputs. The `tdc` bench scans REF from 16 to 2 ps
before the edge for the aperture and tests REF at it and 0.25 and 0.5 ps either side, as well as
within 2 ps of the edge.
