# Review table: findings R1 to R13 of the design review of the plan

Each finding of the project's design review ("Design review of the plan"), the bench, test or run
that shows it closed, and its result. A finding whose part is not built yet names the issue that
builds it. Results name the run that made them; "not run" means not run.

| # | finding | run or test that shows it closed | result |
|---|---|---|---|
| R1 | K_TDC measured at the wrong frequency | `model` at FCW 12 and 18 at ss and ff; logic bench re-measuring K_TDC on an FCW write | not built: band search, K_TDC calibration and the model come with the logic and model issue; listed in signoff/pending |
| R2 | loop gains give 6.4 MHz, not 5.3 | `model` `bw_mhz` at every corner and FCW; a note comparing the discrete loop with the formula | gains alpha_n = 0.097, rho_n = 2.35e-3 are in the logic (rtl/lockproc.sv); the bandwidth row needs the model: pending |
| R3 | jitter budget wrong by 29 times | `jitter` bench printing each part; datasheet jitter table | not built: jitter bench comes with the jitter budget issue; pending |
| R4 | a lightly starved header cannot reject the supply | `supply` at every corner; a note of the header's Vds at ss | first cut of the stacked, saturated header in the DCO; Vds at ss recorded by the `dco` bench (see README); `supply` bench not built: pending |
| R5 | simulation time has no margin | CI log times each bench; README states the times | see README, section Run times |
| R6 | DCO can latch at power-up; nothing clocks the logic | `dco` starts from a supply ramp with no initial condition at every corner; logic bench stops REF and CKR | DCO start-up: `dco` bench (fails the bench if the ring latches); watchdog and REF-stop handling not built: pending |
| R7 | GRO count and phases can disagree by a ring cycle | `tdc` sweeps freeze points across stage 0 | two ring counters half a ring apart, chosen by the decoded phase; `tdc` bench `wrong_codes` at ss over seeds (see README) |
| R8 | fine range has no margin | `dco` (`band_overlap`); `model` lock at FCW 12, 16, 18; model run with supply drift | fine range and drift margin printed by `dco`; the model runs are not built: pending |
| R9 | lock point on a DCO edge | `loop` prints eps at lock (about 0.5) | `loop` bench prints `eps` over the last 32 cycles (see README) |
| R10 | reference phase never reloaded | logic bench case; `model` `lock_time` | R_R loaded to the nearest whole period at tracking start (rtl/pd.sv); relock and FCW writes come with the lock process: pending |
| R11 | running-sum row judged against an imprecise line | `tdc` (`tdc_acc_error`); planted GRO-reset fault | sweep points are each the mean of 64 conversions; the planted GRO-reset fault must fail `tdc_acc_error` (signoff faults) |
| R12 | TDC tone with an integer FCW | `tdc` (`tdc_qnoise`) | GRO step at ss printed by `tdc` (`step_ps`); `qnoise_ps` needs the fitted quantiser: pending |
| R13 | corners may miss the extremes | recorded runs at ss -40 C and ff 125 C in docs/notes/ | not run yet: comes with the corners issue; pending |
