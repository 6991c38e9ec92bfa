# Review table: findings R1 to R13 of the design review of the plan

Each finding of the project's design review ("Design review of the plan"), the bench, test or run
that shows it closed, and its result. Figures come from the sign-off rehearsal run named in the
README (section Results) unless a row names another run. A finding whose part is not built yet
says so and is on the open list (`signoff/pending`).

| # | finding | run or test that shows it closed | result |
|---|---|---|---|
| R1 | K_TDC measured at the wrong frequency | `model` at FCW 12 and 18, ss and ff; logic bench re-measuring K_TDC on an FCW write | not built: band search, K_TDC calibration and the model come with the logic and model issue (open). Until then the `loop` bench measures K_TDC at 4 GHz at each corner itself |
| R2 | loop gains give 6.4 MHz, not 5.3 | `model` `bw_mhz` at every corner and FCW; a note comparing the discrete loop with the formula | the note (docs/notes/logic-loop-bandwidth-latency.md) found the discrete loop has two cycles of delay: the plan's gains give 5.9 MHz (6.8 MHz with +15 % normalisation error); the logic now uses alpha_n = 0.082, rho_n = 1.68e-3, 4.7 to 4.8 MHz in the same discrete model. `bw_mhz` needs the model: open |
| R3 | jitter budget wrong by 29 times | `jitter` bench printing each part; datasheet jitter table | not built (open) |
| R4 | a lightly starved header cannot reject the supply | `supply` at every corner; a note of the header's Vds at ss | stacked PMOS header held in saturation by a self-cascoded supply-independent bias; Vds at ss 222 mV (`dco` bench, at least 120 mV asked); static supply sensitivity 0.41 / 0.89 / 0.83 GHz/V at tt / ss / ff. The `supply` bench (100 MHz ripple, TIE) is not built: open |
| R5 | simulation time has no margin | CI log times each bench; README states the times | closed-loop run 45 to 90 minutes a corner at 3 ps steps (docs/notes/loop-sim-cost.md); TDC bench 45 to 70 minutes (docs/notes/tdc-sim-cost.md), over its 30-minute plan; README, section Run times |
| R6 | DCO can latch at power-up; nothing clocks the logic | `dco` starts from a supply ramp with no initial condition at every corner; logic bench stops REF and CKR | the ring starts from a supply ramp with KICK at tt, ss and ff (`dco` bench fails if it latches); KICK from the logic on REF (logic bench checks it). The watchdog and LOCK clearing when REF stops are not built (open) |
| R7 | GRO count and phases can disagree by a ring cycle | `tdc` sweeps freeze points across stage 0 | two ring counters on P0 and P15, chosen by the decoded phase (rtl/gro_decode.sv, scripts/lib/gro.tcl, tests); the bench places freezes across P0's rising transition. `tdc_wrong_codes` is still missed at ss (open; see README) |
| R8 | fine range has no margin | `dco` (`band_overlap`); `model` lock at FCW 12, 16, 18; model run with supply drift | fine range 1.82 / 2.47 / 1.92 band steps (at least 1.6); overlap 40 to 49 %; the drift check after lock misses at ff (own row fine_drift_margin, open); the model runs are not built |
| R9 | lock point on a DCO edge | `loop` prints eps at lock (about 0.5) | own row lock_point on `loop.eps` at every corner; see README for the figures |
| R10 | reference phase never reloaded | logic bench case; `model` `lock_time` | at tracking start R_R is loaded to the nearest whole period (second review, case 1) and the integrator cleared; the logic bench checks it. Relock and FCW writes come with the lock process (open) |
| R11 | running-sum row judged against an imprecise line | `tdc` (`tdc_acc_error`); planted GRO-reset fault | each sweep point is the mean of 64 conversions; the row is still missed (TDC rerun: 2.5 to 5 steps on five seeds, over 2,000 on the two seeds whose ring counts too fast, one seed not judged; open); the GRO-reset patch is written but not registered until the row passes |
| R12 | TDC tone with an integer FCW | `tdc` (`tdc_qnoise`) | GRO step at ss 3.5 ps (at most 5); `qnoise_ps` needs the fitted quantiser (open) |
| R13 | corners may miss the extremes | recorded runs at ss -40 C and ff 125 C in docs/notes/ | GRO hold at ff 125 C run once (docs/notes/tdc-hold.md) and the counter at ff 125 C (scripts/blocks.tcl run); DCO range at ss -40 C and ff 125 C not run (open) |
