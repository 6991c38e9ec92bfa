# TDC calibration: the one-period window kept the gating offset (design failure, fixed)

**Seen** (design review R18). With CAL = 1 the first cut's enable was EN = q1 AND NOT RT: only the
one-period window from flop 1 to flop 2 existed, so K_TDC kept the start/stop path offset (tens of
ps, 4 % of K_TDC per 10 ps), and flop 1 could be metastable at its start.

**Fix.** Two more flops retime RT into RT2 and RT3 (one and two CKV periods later); with CAL high
the enable is EN = RTX AND NOT RT, RTX = RT2 (CALW low) or RT3 (CALW high) through a symmetric
mux of two clocked inverters, so after REF falls the ring runs one or two periods between edges
of the same synchronised chain (docs/interfaces.md, "Calibration windows"). The start edge (RT
falling) and the stop path (RTX through the mux into the enable gate) are common to both windows,
and K_TDC = G(2) - G(1) cancels them. Flops 3 and 4 and both mux branches have equal devices, and
flop 4's output carries a dummy inverter like the one flop 3 drives, so their stop edges match.

**Test.** The `tdc` bench's run 2 sets CAL and CALW where the logic's CKR would, reads eight
one-period and eight two-period windows at the following CKRs, and compares K = mean G(2) - mean
G(1) with K from a free run of the same ring in the same deck (CKV held low through one REF high
phase, so EN = REF for 2 ns; the period of P0's rising edges). Designing runs at ss (2026-12-20,
before flop 1 and the enable drivers were changed): seed 101, K = 65.125 steps a CKV period
against 65.164 from the free run (-0.06 %); seed 303, 65.125 against 65.159 (-0.05 %). The
bench prints cal_err_pct (largest over seeds).
