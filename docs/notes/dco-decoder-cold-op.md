# DCO fine decoder: no operating point at -40 C with rvt gates

**Seen.** The first dco_fdec (one complex gate a line: NOR4, NAND4, AOI211 and the like, rvt, stacks
of up to four devices) gave no operating point at ff, -40 C: gmin stepping, source stepping and
the transient fallback all failed, and the last node voltages were NaN in every net of the deck,
bias included. The decoder alone (its truth table, one `op` a code, build/work/dec) failed the
same way at tt, ss and ff at -40 C and passed at 25 and 125 C. A stack of three or four off rvt
nfets alone failed at -40 C, a stack of two passed. Rebuilt with at most two devices in series
(two levels of NOR2, NAND2, AOI21 and inverters) and rvt devices, it still failed at all three
corners at -40 C for most codes; no solver option helped (gmin 1e-10 to 1e-15, rshunt, itl1,
gminsteps, vntol, klu). Swapping only the nfets to lvt made a five-gate part converge, but not the
whole decoder.

**Cause.** Not a floating node (rshunt did not help) and not one gate: every gate converges alone,
and which sets fail changes with the code and the gate count. The BSIM-CMG model of this kit gives
NaN in the first Newton steps of an operating point for rvt devices deep in cut-off at -40 C (a
threshold near 0.35 V against a thermal voltage of 20 mV), and a decoder holds dozens of them at
once. The ring's own devices are slvt and converge; the old fine bank had no logic at all.

**Fix.** The decoder is slvt throughout (both flavours), two fins a device, at most two in series.
Its truth table converges at all 16 upper codes at tt, ss and ff at -40 C and at ss and ff at
125 C (ss at -40 C by source stepping). The cost is leakage: about 10 uA at the leakiest corner,
against some 6 mA of ring current.
