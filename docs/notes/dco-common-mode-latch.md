# DCO: the ring latched in common mode at the slowest band

**Seen.** First cut of dco_stage with couplers a third of the ring inverter (48/60 fins against
144/192): started from a common-mode state (Pk = Nk), the ring at band 31 sat still with every
node near 55 mV (the couplers fighting the ring inverters) instead of oscillating; at band 0 it
escaped. Runs: coupler-ratio sweep at ff (band 31, common-mode start) and ss (band 0 and 31,
differential start), ideal VBP, 4 ns each.

**Cause.** Four inverting stages are a non-inverting loop in common mode (R6). A heavily loaded
ring switches slowly, so weak couplers cannot pull OUTP and OUTN apart before the common-mode
loop settles.

**Fix.** Couplers as strong as the ring inverter (ratio 1.0). Common-mode starts escape above a
ratio of 0.6 at ff, band 31; no differential latch up to a ratio of 2.2 at ss, bands 0 and 31. The
ratio 1.0 sits between the two (1.7 x above one, 2.2 x below the other). KICK at reset (an 8-fin
pull-down on P0) breaks any common-mode state that a supply ramp leaves; the `dco` bench starts
the ring from a ramp with no initial condition.
