# loop: a phase step after the shift to tracking cannot share the 64 cycles with the rows' window

**Seen.** Design review R21 puts the REF phase step after the shift to the tracking gear; the rows
lock_phase, ref_spur and power_analog are judged over the last 32 of the 64 cycles. With the logic
of the full lock sequence the loop closes (R_R load) at cycle 23 in preset mode (the register
writes through the APB master, a relock into preset mode at cycle 17, then 1/K_TDC's serial divider
for the preset K_TDC), and the acquisition gear needs about 16 cycles to pull in the phase error
that the load leaves (up to half a period): the shift comes at cycle 39 or 40. The discrete loop of
docs/notes/logic-loop-bandwidth-latency.md (modelfit::dloop, alpha_n 0.082, rho_n 1.68e-3) gives,
for a step of 0.25 period at cycle 28, 32 or later, a peak-to-peak phase error over cycles 32..63 of
57 to 70 ps, against the row's 20 ps; a step small enough for 20 ps (0.06 period, 15 ps) is within
two TDC steps (2 x 0.0106 period at tt) of the model's and the transistors' quantised phase error,
so model_err_pct could read up to 35 % on quantisation alone (development runs of dloop and of the
behavioural loop, /tmp/iwagro-loop/dev).

**Cause.** 23 cycles to close, about 16 to pull in, about 20 for a step's response and 32 for the
rows do not fit in 64. The model shows even the step-free run near the row: the acquisition's tail
reaches into cycle 32 (the model's phase pp over cycles 32..63 at tt, FCW 16, without a step:
21.2 ps, development run /tmp/iwagro-loop/dev/step_nostep16).

**Fix.** Two transistor runs of the same deck side by side (one thread each, so the bench's wall
time stays that of one run): run A, the specification's 64-cycle run without a step, gives the rows;
run B adds REF 0.25 period later from cycle 42, after the shift. The step's response is run B's
phiE less run A's, cycle by cycle: both are one deck until the step, so the transient that the
start leaves cancels and only the step's response remains. The model is run and read the same way
(two runs, same presets) and compared over cycles 42 to 62. Open: the acquisition's tail in run A's
window (the loop closes at cycle 23) is for the lead: the row lock_phase may miss at tt on it, by
how far depends on the phase the R_R load leaves.

**Superseded** (2026-12-20): one run of 82 cycles, the step at cycle 64 after the rows' window,
replaces runs A and B (docs/notes/loop-one-run.md).
