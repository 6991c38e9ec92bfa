# model: CKR and RT glitched at every REF rise while the held phase changed hands

**Seen.** First preset run of the behavioural loop at tt, FCW 16 (/tmp/iwagro-model/dev/loop_tt16,
64 cycles): the logic's trace showed two CKR edges a reference cycle (at 57.0014 ns, 1.4 ps after
REF rose, and at 58.08 ns); the conversion read at the early edge had dG = 0 and phiE 14.5, FINE
ran to 255 and phiE to its limit of 32 periods within five cycles.

**Cause.** The DCO's phase at REF, theta_ref, is held by two integrators that take turns by cycle
parity. During REF's 2 ps ramp the deck blends them, so theta_ref sweeps through the last cycle's
worth of phase (about 16 periods); RT and CKR, smooth steps of theta - floor(theta_ref), passed
through their high windows on the way and the bridges saw a short CKR pulse, a conversion that
read an unchanged ring.

**Fix.** A gate HV (a PWL set from REF's own edges) holds RT and CKR low from 3 ps before to 4 ps
after each REF rise (bench/model_loop.sp). The rerun locked: phiE fell from -0.31 to within
+-0.03 period in 15 cycles, FINE settled at 146 to 147, one CKR edge a cycle.
