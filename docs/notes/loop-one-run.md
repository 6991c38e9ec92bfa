# loop: one transistor run a corner instead of two, and a step clear of loss of lock

**Seen.** The `loop` bench ran two transistor decks side by side at every corner (run A, the
64-cycle run for the rows; run B, the same deck with REF 0.25 DCO period later from cycle 46,
docs/notes/loop-step-window.md): some 390 core-minutes of CI's 700 for the three corners. The rows
lock_phase and power_analog are judged at tt only; ref_spur, ref_margin_loop and model_agreement
at every corner, all but the last over cycles 32 to 63.

**Change.** One run of 82 cycles: the specification's 64 cycles, then REF later from cycle 64
and 17 conversions (cycles 64 to 80, as many as the two-run comparison had). The rows read
cycles 32 to 63 only; the step's response is each run's phiE less its mean over the 8 cycles
before the step, for the transistors and the model alike (modelfit::step_agreement).

**Measured** (tt, 2026-12-20; the bench `signoff sim signoff/iwagro.toml loop --corner tt`, run
folder build/signoff/iwagro.sim.loop/spec/loop/tt, REF 0.25 period later from cycle 64, beside a
development run of the same deck with no step, /tmp/iwagro-loop/devA, compared by
/tmp/iwagro-loop/compare.tcl):
- The rows' window is untouched by the step: REFIN is the same up to cycle 64's rise, and every
  figure of cycles 32 to 63 is equal to the last digit in both runs (phase_pp 18.9698 ps, spur
  -64.248 dBc, power 4.1129 mW, eps 0.5433, each CLKOUT offset); phiE is equal in every cycle
  before 64. The 64-cycle run is the first 64 cycles of the longer one.
- The step-free run's phiE over cycles 56 to 80 holds within +-1.5 TDC steps of its mean
  (+0.024 to +0.049 period, no trend; 1/K_TDC = 0.0123 period): no acquisition tail is left at
  the step. Its largest distance from the 8-cycle baseline over cycles 64 to 80 is 0.0186 period
  (7.4 % of the step), TDC quantisation only.
- model_err_pct from the one run (phiE less baseline, as the bench forms it): 3.32 %; from the
  two runs (run less the step-free run, transistors and model alike): 9.77 %. The difference of
  two runs adds the second run's own quantisation (up to 0.0186 period here) to every cycle; the
  baseline, a mean of 8 cycles, adds about a third of that. One run is not less accurate.
- Time at tt, with three loop runs and other benches on 8 cores: the 82-cycle transient
  3,252 s (54 minutes), the whole bench 3,615 s; at ss 2,739 s and 3,148 s. The two 64-cycle runs
  took about 65 minutes each on two cores (runs A and B, as measured before this change): a corner now costs about
  54 core-minutes of transient instead of some 130, and its wall time about as much as before.

**Seen next** (ss, same bench, run folder build/signoff/loop-ss/spec/loop/ss): model_err_pct
71.8 %. The transistors' phiE sat at +0.039 to +0.057 before the step, the model's at -0.012 to
-0.046; with REF a quarter period later the model read -0.286, -0.286, -0.269, -0.252: more than
0.25 on four conversions in a row, so its logic set LOL and relocked from cycle 68, while the
transistors (-0.200 at most) tracked on. Before the relock the two agreed within 0.009 period
(3.6 % of the step, cycles 64 to 69). With the old step at cycle 46 the phase was still near the
acquisition's end and the same step stayed under 0.25 by chance.

At ff (build/signoff/loop-ff/spec/loop/ff, whose transistor run the lead stopped before it
began, to free the cores for CI) the model read -0.265, -0.265, -0.256, then -0.228: three conversions past 0.25, one
short of a relock.

**Cause.** A step of 0.25 period is the loss-of-lock threshold itself; any offset of phiE in the
step's direction trips it.

**Fix.** Step of 0.2 period (modelrun::step_frac): 0.05 left for the offset, a TDC step (0.017
period at ss) 9 % of the step. Shown so far on the model only (development run at ss, blocks
measured as the bench measures them, the same presets: band 9, fine 234, K_TDC 58.4615;
/tmp/iwagro-loop/mstep.tcl): step 0.25 relocks as in the bench; 0.2 reads -0.234 at most and
decays to -0.080 by cycle 80 with no LOL; 0.15 the same way. The development runs with 0.2 at tt
and ss were stopped by the lead at 20:57 (during the aperture scan) to free the cores for CI, which
runs the same bench at every corner from commit 7cbf003: its model_err_pct at 0.2 is the first on
transistors. Estimated from
the ss transistor response at 0.25 scaled by 0.8 (the tracking loop is linear there, TDC
quantisation aside) against the model at 0.2: about 7 % of the step. An estimate, not a row's
figure.
