# loop: the loop closes at cycle 26 and the acquisition's tail lies in the judged window (lock_phase missed at tt)

**Seen.** `loop` at tt (`signoff sim signoff/iwagro.toml loop --corner tt`, run folder
build/signoff/iwagro.sim.loop/spec/loop/tt, commit e7ca0ac, 2026-12-20), run A without a step:
phase_pp_ps 27.40 over cycles 32..63, against the row lock_phase's 20 ps. The logic loaded R_R at
cycle 26 (phiE -0.309 period); in the acquisition gear CLKOUT's delay after REFIN went from 57.8 ps
(cycle 27) through its overshoot, 162.9 ps at cycle 33, back to 136.0 ps by cycle 63; over cycles
40..63 it moves 7.5 ps, over 32..40 about 20 ps (docs/plots/loop_lock_tt.png). The spur (-74.7 dBc),
the power (4.11 mW) and REF's margin at flop 1 (87.1 ps) in the same window meet their rows.

**Cause.** In preset mode the logic closes the loop late: the register master writes CFG, PRESET,
KPRE and CTRL through the APB port from the fourth REF rise; the lock process first starts band
search with the registers' reset values (cycle 11), the CTRL write restarts it in preset mode
(cycle 21), and pd waits for 1/K_TDC of the preset K_TDC (its serial divider) before the R_R load
(cycle 26). The load leaves the fractional phase error (up to half a period), which the acquisition
gear (alpha x 4, rho x 16) pulls in with an overshoot of about a third that peaks 6 to 7 cycles
later, inside the window that starts at cycle 32. The model, whose preset-mode restart comes at
cycle 17 (load at 23, phiE -0.40), gives 21.2 ps over the same window (a development run,
/tmp/iwagro-loop/dev/step_nostep16). Shorter acquisition is worse (model: 37.7 ps with 8 cycles,
64.2 ps with none, the tracking gear pulling in a third of a period alone), a longer one changes
nothing (21.2 ps with 24), and the register SETTLE only delays the first start (model: load at
29, 33, 37 and 41 for SETTLE 14, 18, 22 and 26).

**Fix.** None in the bench: the presets, SETTLE and the acquisition gear's length were the bench's
levers and none brings the tail out of cycles 32..63. It needs the loop closed some 6 cycles
earlier: a preset mode whose first start already has the preset registers (no band search with
the reset values), or the preset K_TDC's reciprocal ready at the start. That is the logic's; first
attempt of three on the row at tt with this logic. The model's restart at cycle 17 against the
transistors' 21 is a difference of the start-up, not traced further (one difference there: the
model holds its DCO still while KICK is high, the transistor ring runs); it moves the model's close
by three cycles, and the step responses after the shift agree within 8.2 % (model_err_pct at tt).
