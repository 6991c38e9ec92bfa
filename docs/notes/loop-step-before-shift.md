# loop: the step met the shift to the tracking gear, and the bumpless shift ran the loop away

**Seen.** First `loop` run with two transistor runs at tt (`signoff sim signoff/iwagro.toml loop
--corner tt`, run folder build/signoff/iwagro.sim.loop/spec/loop/tt, 2026-12-20, REF 0.25 DCO period
later from cycle 42): the bench stopped with "the step at cycle 42 did not land in the tracking
gear (run B's first tracking conversion: cycle 43)". The transistor loop loaded R_R at cycle 26
(the model at 23: its preset-mode relock came at cycle 17, the transistors' at 21) and shifted at
43 (the model at 39). Run B's phase error after the step, less run A's: -0.255, -0.244, -0.181,
-0.096, -0.021, then on through +0.117 (cycle 48) and +0.404 (54) to +0.500 (59), a phase ramp
of about 0.045 period a cycle; the model, whose step fell two cycles after its own shift, decayed
from -0.244 to -0.011 by cycle 62.

**Cause.** The step's first conversion was the last in the acquisition gear, and the shift came
with phiE at -0.24. The shift is bumpless for FINE: the integrator takes the change of the
proportional term, 3 alpha phiE (lockproc); with phiE -0.24 that is 3 x 0.082 x 377.7 x 0.24 =
22 fine codes, a frequency error of 15 MHz that the tracking gear's integrator (0.63 codes a
period a cycle) unwinds only over tens of cycles. The same happens to a phase hit of a quarter
period that meets the shift in the full lock sequence (after 64 cycles of acquisition, where phiE
is normally near 0): worth the lead's look at the logic, not changed here.

**Fix.** The step comes at cycle 46, three cycles after the transistors' shift at tt and seven after
the model's; the bench still checks, for both runs, that the step's first conversion is one of the
tracking gear, and stops otherwise. The comparison covers cycles 46 to 62.
