# clk: reftime and cnt6 took the same RT edge on different CKV edges

**Failure.** In the first reftime bench at tt (4 and 4.5 GHz) RT reached the blocks only 0.3 to
3 ps after a CKV edge. reftime's first flop (RT straight into a true single-phase clocked flop,
whose decision point lies a few ps after the clock edge) still took RT on that edge, so CKR came
after only 2 CKV edges (458 ps at 4.5 GHz), while cnt6's retiming flop, behind its RT inverter,
took RT on the next edge. The count then settled only 33 ps before CKR, and an RT arriving near
that point would have moved CKR by a whole period from cycle to cycle.

**Fix.** reftime has the same RT input inverter as cnt_sample, so both flops decide at the same
point, about 16 ps before a CKV edge (measured on cnt6 at tt), and any RT launched by a CKV edge
(instage) is taken by both on the next edge. reftime's driver became two inverters to keep CKR's
polarity. The bench launches RT about 13 ps after the CKV edge at tt (source offset 30 ps less the
CKV driver's delay), as instage's flop does, and prints where RT lands.
