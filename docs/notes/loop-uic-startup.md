# loop: the TDC has no DC operating point, so the loop starts from a supply ramp

**Seen.** The first K_TDC deck (the TDC alone, RSTN low, REF low) stopped with "Transient op
failed, timestep too small" after gmin and source stepping failed; every node of the input stage
read nan.

**Cause.** While EN is low the gated ring's stages are cut from both rails (their whole purpose:
they hold their phase), so half of the ring's nodes float at DC; only the reset pull-ups tie some
of them. The matrix of the operating point is singular.

**Fix.** The loop deck and the K_TDC deck start with `uic` from every node at 0 V and a supply
ramp of 0.2 ns (a power-up, as the DCO's start-up check does); RSTN is released at 0.5 ns, after
the ramp, and the first REFIN edge comes at 1 ns, so the ring is reset with EN low.
