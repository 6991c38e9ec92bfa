# DCO bias: the output branch raised Kvdd to 1.66 GHz/V at ss

**Seen.** With the output branch of dco-bias-slow-settling.md (one 240-fin NMOS copying the
multiplier current into the VBP diode), static Kvdd (band nearest 4 GHz, fine 128, VDD +-10 mV)
read 0.93 GHz/V at tt, 1.66 at ss and 1.40 at ff: inside the 1.7 GHz/V budget by a hair at ss,
and at ff the 35 mV drift after lock alone took 49 MHz of the fine range. Runs: `dco` bench at
tt, ss, ff.

**Cause.** The branch NMOS's drain is VBP, which follows VDD one for one; its output conductance
(rvt, 40 nm) makes the branch current, and so the header's gate drive, rise with VDD.

**Fix.** A self-cascode branch: M10 (260 fins) under M13 (1040 fins) on the same gate, so M10's
drain stays put while VBP moves. Kvdd (kvdd decks alone) 0.76 GHz/V at ss and 0.77 at ff. The
self-cascode carries about 12 % less current, so the header grew from 1000/4000 to 1150/4600
fins a stage to keep the ring current and the tuning range. A larger branch (340/1360 fins)
squeezed the stack at ss (VBP near 0.27 V) and Kvdd rose again to 1.46 GHz/V: the sizes stay.
