# Review table: findings R1 to R25 of the design reviews

Each finding of the project's design reviews ("Design review of the plan", R1 to R13, and its
review of the first cut, R14 to R25), the bench, test or run that shows it closed, and its result.
"CI run" is the sign-off run named in the README (section Results); other runs are named in the
row. A finding whose part is not built yet, or whose row is still missed, says so and is on the
open list (`signoff/pending`).

| # | finding | run or test that shows it closed | result |
|---|---|---|---|
| R1 | K_TDC measured at the wrong frequency | `model` at FCW 12, 16 and 18 at every corner; logic bench re-measuring K_TDC on an FCW write | the lock process measures K_TDC with the two calibration windows at the FCW's own frequency after the band search, and again on every FCW write (logic bench case, `signoff sim signoff/iwagro.toml logic --corner tt`: 3804 checks, 0 failures). `model` at FCW 16 in the CI run: the logic's K_TDC within 0.02 % of the model's at every corner (81.359, 58.469, 106.844 steps at tt, ss, ff) |
| R2 | loop gains give 6.4 MHz, not 5.3 | `model` `bw_mhz` at every corner and FCW; a note comparing the discrete loop with the formula | the discrete loop has two cycles of delay (docs/notes/logic-loop-bandwidth-latency.md); with alpha_n = 0.082, rho_n = 1.68e-3 and KNORM from the measured K_DCO, `model` at tt gives 5.00, 5.26 and 4.43 MHz at FCW 12, 16 and 18 at tt, 5.52, 4.31, 4.34 at ss and 4.84, 4.61, 5.28 at ff (CI run; row bandwidth, 3.5 to 6.5 MHz, met). The gain-normalisation fault (KNORM held) gives 2.05, 2.02 and 3.01 MHz at tt, ss and ff once the bench measures a loop that relocks under its tones with smaller ones (docs/notes/model-bandwidth-amplitude.md; in the CI run the bench stopped instead and the fault was not caught) |
| R3 | jitter budget wrong by 29 times | `jitter` bench printing each part; datasheet jitter table | not built (open) |
| R4 | a lightly starved header cannot reject the supply | `supply` at every corner; a note of the header's Vds at ss | stacked PMOS header held in saturation by a self-cascoded bias; its drain-source voltage is 224 mV or more at all nine points of the range rows (`dco` bench, docs/notes/dco-range-temperature.md; at least 120 mV asked at ss). The `supply` bench is the next issue's (R25): open |
| R5 | simulation time has no margin | CI log times each bench; README states the times | the benches print their own times; the README, section Run times, gives each. The `tdc` bench at the product's timing costs some 53 minutes of one core a seed (387 REF cycles at 8.2 s alone), five times the 25-minute plan; the CI run of commit 7cbf003 took 137 minutes and CI on commit 2f63c2e did not end within 120. Since then (docs/notes/tdc-ci-cost.md): one of the eight mismatch seeds in `tdc` and two in `instage` (skips listed in signoff/pending, tdc-seeds and instage-seeds), the TDC's run 1 in four decks side by side, its decks and `instage`'s at nice 10 and few at a time, the loop at ff from its 2 ps step, the model, loop and dco benches' independent decks side by side. The CI rehearsal of commit 0da185c: the loop at ff, the longest chain, at 161 ns of 329 at minute 66, about 115 to 120 minutes in all by its rate (two `tdc` seeds; the committed setting has one and was not rehearsed whole) (open while over 100 minutes: `ci-time`) |
| R6 | DCO can latch at power-up; nothing clocks the logic | `dco` starts from a supply ramp with no initial condition at every corner; logic bench stops REF and CKR | the ring starts from a supply ramp with KICK at all nine points of the range rows (`dco` fails if it latches); the REF-clocked watchdog KICKs on a stopped CKR, and the DIVO timer clears LOCK when REF stops (logic bench: LOCK cleared 254 ns after REF's last edge, LOL set, relock after) |
| R7 | GRO count and phases can disagree by a ring cycle | `tdc` sweeps freeze points across stage 0 | two ring counters on P0 and P15, chosen by the decoded phase (rtl/gro_decode.sv, scripts/lib/gro.tcl; the logic bench holds the RTL decode to a table the Tcl decode made, 11,904 cases); the `tdc` bench places freezes across P0's rising transition. `tdc_wrong_codes` at ss: see R14 to R17 |
| R8 | fine range has no margin | `dco` (`band_overlap`); `model` lock at FCW 12, 16, 18; model run with supply drift | nine fine bits (R22): fine range 2.2 to 4.0 band steps, overlap 47.8 to 74.5 % at all nine points, drift margin +36.4 to +106.5 MHz (own row fine_drift_margin, now judged at every corner and temperature end); `model` at tt locks at FCW 12, 16 and 18 and its drift run (35 mV over 1 us at FCW 18) moves FINE by 14 codes of 511 with LOCK held (docs/notes/model-drift-r8.md) |
| R9 | lock point on a DCO edge | `loop` prints eps at lock (about 0.5) | superseded by R19: the own row lock_point could not fail in lock and was replaced by ref_margin_loop (REF's margin from flop 1's decision point in the closed loop) and ref_margin (the input stage at 4.5 GHz) |
| R10 | reference phase never reloaded | logic bench case; `model` `lock_time` | at tracking start R_R is loaded to the nearest whole period and the integrator cleared; relock on LOL and on an FCW write run the whole sequence again (logic bench cases); `model`: lock from reset in 1.20 us at FCW 12, 16 and 18 at every corner (CI run; row lock_time, at most 2 us, met) |
| R11 | running-sum row judged against an imprecise line | `tdc` (`tdc_acc_error`); planted GRO-reset fault | the line is fitted to four sweep points of 64 conversions each, bracketing the fixed interval, with the bow printed (R17); in the CI run: 2.0 to 4.0 steps a seed at ss (row at most 1: missed, attempt 2 of 3; docs/notes/tdc-attempt2-ss.md); the GRO-reset patch stays unregistered while the row fails without it (open) |
| R12 | TDC tone with an integer FCW | `tdc` (`tdc_qnoise`) | GRO step at ss 4.33 ps with the skip-5 ring and lvt inputs (at most 5; docs/notes/tdc-ring-inl.md); `qnoise_ps` from the fitted quantiser on each seed's fit (scripts/lib/tdcmodel.tcl), worst over seeds: 0.120 ps at ss in the CI run (at most 0.15: met) |
| R13 | corners may miss the extremes | recorded runs at ss -40 C and ff 125 C in docs/notes/ | the range rows and fine_drift_margin are now judged at -40, 25 and 125 C at every corner (R24); the GRO hold at ff 125 C stands recorded (docs/notes/tdc-hold.md); the TDC's slow corner stays ss at 125 C |
| R14 | a ring counter loses edges: its input latch is ratioed | `tdc` prints, per seed, ring edges at P0 and P15 against CA and CB increments | the counters' input is a six-transistor Schmitt trigger that only drives gates (docs/notes/tdc-counter-keeper.md): hysteresis 0.237 V at ss, 0.305 V at ff, margins about ten times a 15 mV offset's spread; in the CI run every seed at ss counts every edge of P0 and P15 (576 to 584 a seed) and no seed runs fast (step 4.32 to 4.36 ps on all eight); tdc_wrong_codes is still missed (24 on the worst seed, codes two steps off: docs/notes/tdc-attempt2-ss.md) |
| R15 | the GRO reset is weak and its release is not synchronised | `tdc` releases TRST at 8 points across the EN-high window; logic bench cases (CB one count behind, bubbles) | nfet reset on 0-nodes, pfet on 1-nodes, TRST holds EN low and is released at a REF fall from a REF-clocked synchroniser (docs/notes/tdc-reset.md); designing runs at ss (seeds 101, 303): every reset read s_r = 23, CA = CB = 0, no CA/CB disagreement over 110 conversions a seed; `pd` flags CA/CB disagreement, spread fronts and an out-of-range dG as a TDC fault, and the logic bench's R15 cases pass; in the CI run CA and CB never disagree on any of the eight seeds, and every reset read is s_r = 23 |
| R16 | frozen states with bubbles | `tdc` prints the worst EN/ENB skew and decode error of each seed's frozen states | every ring node loaded alike (gro_load replicates the Schmitt input's gate area); sharper enable gate and a cross-coupled EN/ENB pair: skew spread over five seeds about 1 ps, against 3 ps before (docs/notes/tdc-freeze-skew.md); the multi-path front still spans six to eight nodes part-way (open, same note). CI run at ss: skew -6.8 to +3.4 ps over the eight seeds (seed 505 starts at -6.8 ps), frozen states that are no ring state 0 to 120 a seed, frozen state within one step of the running state; ff not run |
| R17 | the `tdc` bench is not at the product's timing | `tdc` at ss: REF period, RT-to-REF spacing and the read at CKR as in the loop; four sweep points; the bench's time | the bench runs at the product's timing and forms the code as `pd` does; four sweep points of 64 bracket the fixed interval, bow printed (two points were tried for CI's time and put back before any run: this finding is exactly what two points do). Its time is five times the plan (about 53 core-minutes a seed alone, docs/notes/tdc-sim-cost.md, docs/notes/tdc-ci-cost.md): CI now runs one seed, its run 1 in four decks side by side (in the rehearsal of commit 0da185c with two seeds, run 1's four decks a seed ended at minutes 39 to 62); the TDC faults' reruns cannot fit CI, and they stay unregistered while the rows fail (open) |
| R18 | the input stage cannot make the two-period calibration window | `tdc` with CAL at ss: K = G(2) - G(1) against a long free run | flops 3 and 4 give RT2 and RT3, CALW selects a one- or two-period window between synchronised edges (docs/notes/tdc-calibration.md); designing runs at ss: -0.06 % (seed 101) and -0.05 % (seed 303) against the free run; CI run at ss: -1.49 % (seed 202) to +0.60 %, over the 1 % asked on one seed (open, `tdc-cal-error` in signoff/pending) |
| R19 | the own row `lock_point` cannot fail while the loop is locked | own row ref_margin_loop (every corner, `loop`); own row ref_margin (ss and ff, bench `instage` at 4.5 GHz) | `loop` measures REF's least distance at flop 1 over cycles 32 to 63 from each CKVT rise plus the aperture that its own input-stage scan finds at the corner (-7.5 ps at tt, -9.5 ps at ss: flop 1 decides before the edge): 110.7 ps at tt, 106.8 ps at ss (CI run; own row ref_margin_loop, at least 25 ps, met there); 106.4 ps at ff from the bench run after CI with the 2 ps retry (the CI run's transient at ff aborted at 6.5 ns, docs/notes/loop-ff-timestep.md). `instage` at 4.5 GHz with REF at the lock point, eight seeds: 65.5 ps at ss (least of eight seeds) and 83.7 ps at ff (CI run of 7cbf003; own row ref_margin, at least 25 ps, met); for CI's time the bench now runs two of the eight seeds, 101 (the least at both corners in that run) and 202 (signoff/pending, `instage-seeds`) |
| R20 | the counter-offset fault guards only the logic bench's own check | bench `cnt` at every corner, own row cnt_offset_spread; fault cnt_offset_varies | the counter's sampling flop is a StrongARM latch whose decision RTS also clocks reftime, so CNT and CKR follow one CKVC edge (docs/notes/clk-two-decisions.md); offset spread 0 over 132 RT phases at 3.0 GHz, 4.5 GHz and 1.2 times the DCO's top at tt (`signoff sim signoff/iwagro.toml cnt --corner tt`, this issue: settle margin 74.9 ps, RT slack 68.8 ps), ss 0 (settle margin 67.3 ps, RT slack 87.3 ps) and ff 0 (56.0 ps, 54.6 ps) in the CI run; the fault cnt_offset_varies: caught in the CI run (faults check) |
| R21 | the loop's phase step lands in the acquisition gear | `loop` log; `model_err_pct` on that step | one transistor run a corner: the specification's 64 cycles (the rows read cycles 32 to 63), then REF 0.2 DCO period later from cycle 64, after the shift to tracking (cycle 43 at tt), and 17 conversions compared with the model on the same step, each less its own 8-cycle baseline (docs/notes/loop-one-run.md; the first 64 cycles are equal to the last digit to a run without the step). The step comes after the 64-cycle window rather than inside it, so that no row's window carries it. 0.25 period, the first choice, is the loss-of-lock threshold itself: at ss the model relocked (71.8 %). model_err_pct in the CI run: 10.0 % at tt and 13.1 % at ss (at most 20 %, met); 13.1 % at ff from the bench run after CI with the retry |
| R22 | the fine bank is binary, and its range misses the drift at ff | `dco` fine_drift_margin at every corner; fine steps around every thermometer boundary over 8 seeds at tt | FINE8..0: the upper four bits thermometer-coded in 15 units of four gate-switched loads, the lower five binary, decoded in the DCO (cell dco_fdec); fine step 0.57 to 0.84 MHz; drift margin +36.4 to +106.5 MHz at all nine points (docs/notes/dco-range-temperature.md); 120 boundary steps over 8 seeds at tt all positive, least +0.229 MHz (docs/notes/dco-fine-boundaries.md) |
| R23 | CI names ../shared | `.ci/run` on a clean clone | `.ci/run` names no folder outside the project; in the CI run on a clean clone `signoff run` compared the lock itself (lock: 2 of 2 passed) |
| R24 | the DCO's range misses at the temperature ends | `dco` at -40, 25 and 125 C at every corner | the locked limits were copied and the range rows are judged at all nine points; the `dco` bench prints its range at each. Missed at ss -40 C (f_high 4.3246 GHz) and ff 25 C and 125 C (f_low 3.0771 and 3.6193 GHz): the PTAT bias (docs/notes/dco-range-temperature.md). The bias redesign is the next issue's (open) |
| R25 | supply rejection at 100 MHz about seven times worse than static | the `supply` bench at every corner | the next issue's, with the bias redesign (open) |
