# clk: reftime bench stopped on "Timestep too small" at 1 ps steps

**Failure.** The reftime bench at 4 GHz, tt (reftime with cnt6, RT at 250 MHz) stopped at
7.875 ns with "Timestep too small; timestep = 1.25e-24", the trouble reported on a different
source branch each time (RT's source, then cnt6's supply). It is the instant a CKV falling edge
starts while CKR falls; moving the CKV source by 0.31 ps or switching to Gear integration did not
help; the 4.5 GHz run at the same step passed.

**Fix.** The reftime decks run with a 0.5 ps step limit, which passes that instant. The script
still treats any such abort as a failed run, never as a result.
