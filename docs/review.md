# Review table: findings R1 to R31 of the design reviews

Each finding of the project's design reviews ("Design review of the plan", R1 to R13, its
review of the first cut, R14 to R25, and the review of CI's time, R26 to R31), the bench, test or
run that shows it closed, and its result. "CI run", where a row names no other, is the CI run of
commit 7cbf003 (2026-12-20), the last that ran every bench at every corner; "the CI rehearsal" is
the one named in the README (sections Results and Run times); other runs are named in the row. A finding whose part is not built yet, or whose row is
still missed, says so and is on the open list (`signoff/pending`).

| # | finding | run or test that shows it closed | result |
|---|---|---|---|
| R1 | K_TDC measured at the wrong frequency | `model` at FCW 12, 16 and 18 at every corner; logic bench re-measuring K_TDC on an FCW write | the lock process measures K_TDC with the two calibration windows at the FCW's own frequency after the band search, and again on every FCW write (logic bench case, `signoff sim signoff/iwagro.toml logic --corner tt`: 3804 checks, 0 failures). `model` at FCW 16 in the CI run: the logic's K_TDC within 0.02 % of the model's at every corner (81.359, 58.469, 106.844 steps at tt, ss, ff) |
| R2 | loop gains give 6.4 MHz, not 5.3 | `model` `bw_mhz` at every corner and FCW; a note comparing the discrete loop with the formula | the discrete loop has two cycles of delay (docs/notes/logic-loop-bandwidth-latency.md); with alpha_n = 0.082, rho_n = 1.68e-3 and KNORM from the measured K_DCO, `model` gives 4.92, 4.65 and 4.46 MHz at FCW 12, 16 and 18 at tt, 5.10, 4.97, 4.57 at ss and 4.87, 4.90, 4.60 at ff in the CI rehearsal of commit 97537a7 (2026-12-22), with the DCO's table and fine split read after the ring has settled (docs/notes/model-fine-split.md; 5.01, 5.48, 4.52 at tt and 4.32 to 5.52 at ss in the rehearsal of 601a8ab before it), the bench in the sign-off within its 12 CPU-minutes (row bandwidth, 3.5 to 6.5 MHz, met; 5.00, 5.26, 4.43 at tt in the CI run of 7cbf003, with the ring before the TDC's third attempt). The gain-normalisation fault (KNORM held) gives 2.05, 2.02 and 3.01 MHz at tt, ss and ff once the bench measures a loop that relocks under its tones with smaller ones (docs/notes/model-bandwidth-amplitude.md; in the CI run the bench stopped instead and the fault was not caught) |
| R3 | jitter budget wrong by 29 times | `jitter` bench printing each part; datasheet jitter table | not built (open) |
| R4 | a lightly starved header cannot reject the supply | `supply` at every corner; a note of the header's Vds at ss | stacked PMOS header held in saturation by a self-cascoded bias; its drain-source voltage is 243 mV or more at all nine points of the range rows with the flat bias (`dco` bench, commit 41a2f87, docs/notes/dco-bias-flat.md; at least 120 mV asked at ss), and 244 mV or more during the ripple at ss (`supply` bench, commit 301e4ec: least 244.26 mV, 9.2 mV peak to peak). `supply` judges the supply rejection at every corner (R25) |
| R5 | simulation time has no margin | CI log times each bench; README states the times | superseded by R26 and R27: every bench has a budget in CPU-minutes a run (the architecture, section "Simulation cost and CI's time") and the README's section Run times gives each bench's wall and CPU minutes from the last full CI run on a clean clone. CI before this issue: the run of commit 7cbf003 took 137 minutes, CI on commit 2f63c2e did not end within 120 and the rehearsal of 0da185c was on course for 115 to 120 (docs/notes/tdc-ci-cost.md) |
| R6 | DCO can latch at power-up; nothing clocks the logic | `dco` starts from a supply ramp with no initial condition at every corner; logic bench stops REF and CKR | the ring starts from a supply ramp with KICK at all nine points of the range rows (`dco` fails if it latches); the REF-clocked watchdog KICKs on a stopped CKR, and the DIVO timer clears LOCK when REF stops (logic bench: LOCK cleared 254 ns after REF's last edge, LOL set, relock after) |
| R7 | GRO count and phases can disagree by a ring cycle | `tdc` sweeps freeze points across stage 0 | two ring counters on P0 and P15, chosen by the decoded phase (rtl/gro_decode.sv, scripts/lib/gro.tcl; the logic bench holds the RTL decode to a table the Tcl decode made, 11,904 cases); the `tdc` bench places the freezes of its ten edge tests a seed across P0's rising transition after positioning conversions, and `tdcn` six with nominal transistors (one deck since commit 3fa8ee1: the six in a row after the free run, which places the first). `tdc_wrong_codes` at ss: 16 on the worst seed (open, see R14 to R17); `tdcn_wrong_codes`: 0 |
| R8 | fine range has no margin | `dco` (`band_overlap`); `model` lock at FCW 12, 16, 18; model run with supply drift | nine fine bits (R22): fine range 2.2 to 4.0 band steps, overlap 47.8 to 74.5 % at all nine points, drift margin +36.4 to +106.5 MHz (own row fine_drift_margin, now judged at every corner and temperature end); `model` locks at FCW 12, 16 and 18 at every corner; its drift run (35 mV over 1 us, at the FCW with the least fine room) moves FINE by 17.4 codes at tt and 20.5 at ss with LOCK held (largest phase error 0.147 and 0.144 period), but at ff (FCW 16, -35 mV; the DCO's supply gain 0.188 a volt, twice tt's, read from settled windows since docs/notes/model-fine-split.md) the loop follows the ramp with a phase lag that takes it past the loss-of-lock threshold, LOCK falls and the logic relocks (`signoff sim signoff/iwagro.toml model --corner C` on commit e634582, 2026-12-22; the same ending in the CI rehearsal of commit 601a8ab): open, signoff/pending model-drift-ff (docs/notes/model-drift-r8.md) |
| R9 | lock point on a DCO edge | `loop` prints eps at lock (about 0.5) | superseded by R19: the own row lock_point could not fail in lock and was replaced by ref_margin_loop (REF's margin from flop 1's decision point in the closed loop) and ref_margin (the input stage at 4.5 GHz) |
| R10 | reference phase never reloaded | logic bench case; `model` `lock_time` | at tracking start R_R is loaded to the nearest whole period and the integrator cleared; relock on LOL and on an FCW write run the whole sequence again (logic bench cases); `model`: lock from reset in 1.20 us at FCW 12, 16 and 18 at every corner (CI run; row lock_time, at most 2 us, met) |
| R11 | running-sum row judged against an imprecise line | `tdc` (`tdc_acc_error`); planted GRO-reset fault | superseded by R26's line: K from a free run with EN held high, the offset from the crossing times of conversions at four intervals bracketing the fixed one, the fixed interval at a half-step fraction of that line (docs/notes/tdc-continuous-line.md). At ss with mismatch: 1.5 to 4.5 steps a seed, while the line's offset itself carries 1.6 to 5.4 steps over 64 conversions (docs/notes/tdc-line-precision.md); against the fixed interval's own continuous advance 1.05 to 2.37 (row at most 1: missed at attempt 2). With the ring of the third attempt (docs/notes/tdc-freeze-isolation.md): 1.5 to 8.5 steps against the line over the eight seeds (7 on the sign-off's worst, seed 303, whose own advance lies 0.10 step a conversion from the line), 1.40 to 4.18 against the own advance; missed after three attempts, out of reach for this ring. `tdcn` (nominal): 1.5 steps with the ring before, the line good to 0.05 step over 16 (a frozen front read a step off, docs/notes/tdc-nominal-read.md); 1 step with the new ring (own row tdcn_acc_error met, CI rehearsal of commit 8bcd2eb), 0.972 step on the one deck of commit 3fa8ee1 (the CI rehearsal of commit 601a8ab; 0.9 to 1.7 over the deck schedules tried, docs/notes/tdcn-bench-cost.md). The GRO-reset fault is registered on tdcn_wrong_codes (no line forms under it: all 26 conversions of the deck counted wrong) |
| R12 | TDC tone with an integer FCW | `tdc` (`tdc_qnoise`) | GRO step at ss 4.29 ps nominal (`tdcn`), 4.26 to 4.33 ps over the eight seeds, with the skip-5 ring, lvt inputs and the enable switches next to each output (at most 5; docs/notes/tdc-ring-inl.md, tdc-freeze-isolation.md); `qnoise_ps` from the fitted quantiser on each seed's fit (scripts/lib/tdcmodel.tcl), worst over the sign-off's three seeds: 0.1184 ps at ss in the CI rehearsal of commit 8bcd2eb (at most 0.15: met); 0.1123 and 0.1180 (eight seeds) with the ring before it |
| R13 | corners may miss the extremes | recorded runs at ss -40 C and ff 125 C in docs/notes/ | the range rows and fine_drift_margin are now judged at -40, 25 and 125 C at every corner (R24); the GRO hold at ff 125 C stands recorded (docs/notes/tdc-hold.md); the TDC's slow corner stays ss at 125 C |
| R14 | a ring counter loses edges: its input latch is ratioed | `tdc` prints, per seed, ring edges at P0 and P15 against CA and CB increments | the counters' input is a six-transistor Schmitt trigger that only drives gates (docs/notes/tdc-counter-keeper.md): hysteresis 0.237 V at ss, 0.305 V at ff, margins about ten times a 15 mV offset's spread. The CI rehearsal of commit 8bcd2eb (seeds 101, 202, 303 at ss) and a designing run of seeds 404 to 808 on commit 7ac4ea6: no ring edge lost and CA and CB never disagree on any seed. The bench's count of seed 505 once showed 8 edges too many: a count read while P15 sat frozen at the Schmitt's trip point and the counter still rippled (the circuit counted every edge, read from that deck's waveforms); the bench now takes a count only where its node is settled (docs/notes/tdc-counter-mid-read.md, test tdc-judge-mid-count); the seeds' totals may show one edge more than the count where the deck's last read sits part-way (that edge is carried). The designing run of seeds 404 to 808 on commit 8bcd2eb with that judge (README, run T8): no edge lost, no disagreement on any seed |
| R15 | the GRO reset is weak and its release is not synchronised | `tdc` releases TRST at 8 points across the EN-high window (deck R); logic bench cases (CB one count behind, bubbles) | nfet reset on 0-nodes, pfet on 1-nodes, TRST holds EN low and is released at a REF fall from a REF-clocked synchroniser (docs/notes/tdc-reset.md); `pd` flags CA/CB disagreement, spread fronts and an out-of-range dG as a TDC fault; near a counting edge, where only one counter is trusted, a one-count disagreement takes the dG nearer its reference: for a calibration window the last one's dG, for a REF window the line through the last two used REF windows when this cycle's DCO edge count is the last one's; there is none for a single conversion or for the two conversions after a step of BAND or FINE by the lock process, and the conversion is then held (the other counter's reading is a CA/CB fault), since a ring-cycle slip moves dG by 62 steps and lies inside the range check (docs/notes/logic-cb-lag-near-edge.md, docs/notes/logic-pd-ref-relock.md). The logic bench's R15 cases pass: CB one count behind far from both edges and at a conversion frozen 3 to 4 states before P0's counting edge (the latter missed before the first change: not flagged, lock lost, FINE moved 56 codes), bubbles beside the front through two whole relocks with no fault, a far bubble, dG out of range, a code step and a single conversion as reference (`signoff sim signoff/iwagro.toml logic --corner tt` on commit 02b4869, 2026-12-22: 15,990 checks, 0 failures); the FCW 12 bubbles-through-relock case, which missed on 24 of 124 starting ring states before the second change (its reference line ran across band trials, or was one conversion while the DCO was far off target), passes from all 124 (`tclsh scripts/logic_relock_sweep.tcl`, a designing run). Deck R of the `tdc` bench (seed 101, docs/notes/tdc-release-cal-deck.md) releases TRST at -20, 50, 120, ..., 470 ps from REF's rise, each after a cycle held in reset, and checks the reset read and both counts on the two conversions after it: 8 of 8 pass at ss in the CI rehearsal of commit 8bcd2eb (every reset read s_r = 23 with CA = CB = 0, no edge lost, no disagreement; releases up to 260 ps start the ring in that window, later ones at the next REF) and 8 of 8 at ff in a designing run of the same deck (commit bdfd21e, `IWAGRO_TDC_SEEDS=101 signoff sim signoff/iwagro.toml tdc --corner ff`, 2026-12-21) |
| R16 | frozen states with bubbles | `tdc` prints the worst EN/ENB skew and decode error of each seed's frozen states | every ring node loaded alike (gro_load replicates the Schmitt input's gate area); sharper enable gate and a cross-coupled EN/ENB pair (docs/notes/tdc-freeze-skew.md); the enable switches next to each stage's output, so that a frozen node no longer shares charge with its stage's inner nodes (docs/notes/tdc-freeze-isolation.md: nodes moved by up to 60 mV after the freeze and crossed VDD/2; now under 20 mV). At ss, eight seeds (the CI rehearsal of commit 8bcd2eb and the designing run of 404 to 808 on 7ac4ea6): EN/ENB skew -1.64 to +0.74 ps at the start and -2.52 to +2.62 ps at the stop; every frozen state within one step of the running state just before the freeze; frozen states that are no ring state 0 to 27 a seed (303: 27). At ff, seed 101 (the designing run named in R15): skew -0.95 and -0.38 ps, decode error 1 step, no frozen state outside the ring's states |
| R17 | the `tdc` bench is not at the product's timing | as revised by R26: the line from the ring's continuous phase; conversions at a compressed slot; the product's spacing and read point shown equivalent on two seeds; the bench's time | conversions every 4 to 7 CKV periods, the state read 30 ps before the next REF; on seeds 101 and 202 nine conversions at the product's 4 ns spacing, read at CKR: 5 and 2 of 9 codes differ from the compressed slot's by one or two steps, in pairs of opposite sign with equal sums (709 and 705), hold drift from CKR to the next REF 23.1 and 20.3 mV (docs/notes/tdc-product-spacing.md): equal in phase, not read by read. Bow within +-0.18 step on every seed. The arithmetic (free-run fit, intercepts, advances, the line, slot plans) is in tests/tdc.test. Cost: 2,216,594 Newton iterations for eight seeds; measured per deck on 2026-12-21 (load 3 to 6) at 5.3 to 5.6 ms an iteration, some 24 CPU-minutes a seed, 195 for eight against the bench's 80 (the earlier estimate of 72 rested on a rate this deck does not reach), so the sign-off runs seeds 101, 202 and 303, some 78 (docs/notes/tdc-bench-cost.md; the other five a designing run, signoff/pending `tdc-seeds`). With the ring of the TDC's third attempt (docs/notes/tdc-freeze-isolation.md) a seed's decks L and C cost some 20 CPU-minutes: the three seeds with decks P and R (R15, R18) took 74.4 CPU-minutes and 43.2 wall minutes in the CI rehearsal of commit 8bcd2eb |
| R18 | the input stage cannot make the two-period calibration window | `tdc` with CAL at ss (deck R): K = G(2) - G(1) against a long free run | flops 3 and 4 give RT2 and RT3, CALW selects a one- or two-period window between synchronised edges (docs/notes/tdc-calibration.md). Deck R of the `tdc` bench (seed 101): four one-period and four two-period windows after the last release, at the logic's CKR timing (docs/notes/tdc-release-cal-deck.md): -0.609 % at ss in the CI rehearsal of commit 8bcd2eb (G(1) 57 57 58 58, G(2) 115 four times, against K = 57.85 from the free run), -0.328 % at ff in the designing run named in R15; within the 1 % asked, of which the codes' quantisation over four windows takes up to about 0.9 %. Earlier: -1.49 % (seed 202) to +0.60 % in the CI run of commit 7cbf003 |
| R19 | the own row `lock_point` cannot fail while the loop is locked | own row ref_margin_loop (every corner, `loop`); own row ref_margin (ss and ff, bench `instage` at 4.5 GHz) | `loop` measures REF's least distance at flop 1 over cycles 32 to 63 from each CKVT rise plus the aperture that its own input-stage scan finds at the corner (-7.5 ps at tt, -9.5 ps at ss: flop 1 decides before the edge): 115.49 ps at tt with the step inside the 64 cycles (`signoff sim signoff/iwagro-design.toml loop --corner tt`, commit 458a0a6, 2026-12-22), 110.7 ps at tt before (`signoff sim ... loop --corner tt`, 2026-12-21) and 106.4 ps at ff (designing run, `loop --corner ff` with its 2 ps deck, 2026-12-21); the sign-off does not run the `loop` bench at any corner until it is cut (R27, signoff/pending); its designing runs of 2026-12-21 on commit f2a39f6: 110.69 ps at tt, 106.80 at ss. `instage` at 4.5 GHz, seed 101, one deck at a 1.33 ns conversion slot within 3 CPU-minutes (94 and 148 CPU-s at ss and ff at load 6 to 8): 71.7 ps at ss, 92.1 ps at ff (own row ref_margin, at least 25 ps, met); with the ring of the TDC's third attempt 78.86 ps at ss and 94.23 ps at ff in the CI rehearsal of commit 8bcd2eb; on the `tdc` bench's compressed slots with a three-point scan (commit ccd5f50, 1.40 and 1.84 CPU-minutes) 75.97 and 94.23 ps in the CI rehearsal of commit 601a8ab (docs/notes/instage-bench-cost.md); the same deck at the product's 4 ns: 59.4 ps at ss; eight seeds at 4 ns in the CI run of 7cbf003: 65.5 and 83.7 ps, seed 101 the least (docs/notes/clk-bench-cost.md; seeds 202 to 808 only in a designing run, `instage-seeds`) |
| R20 | the counter-offset fault guards only the logic bench's own check | bench `cnt` at every corner, own row cnt_offset_spread; fault cnt_offset_varies | the counter's sampling flop is a StrongARM latch whose decision RTS also clocks reftime, so CNT and CKR follow one CKVC edge (docs/notes/clk-two-decisions.md); the bench within 3 CPU-minutes (eleven decks one at a time: 6 coarse RT phases at each frequency, then zooms until the decision is bracketed within 1 ps; docs/notes/clk-bench-cost.md): offset spread 0 at tt, ss and ff, settle margin 64.2 / 48.7 / 62.6 ps, RT slack 68.9 / 87.1 / 54.7 ps (`signoff sim ... cnt`, 2026-12-21); the fault cnt_offset_varies on a patched copy: spread 2 / 1 / 1, 282 s for the three corners in series |
| R21 | the loop's phase step lands in the acquisition gear | `loop` log; `model_err_pct` on that step | preset mode has no acquisition gear: the R_R load closes the loop in the tracking gear (cycle 15, first tracking conversion 16 at tt, ss and ff in the model and in the transistors), slewing the load's phase error out by feed-forward over four cycles while the tracking gear runs on what is left (docs/notes/loop-preset-align.md); the bench stops unless the step's first conversion is one of the tracking gear; the step, REF 0.2 DCO period later, comes at cycle 16, inside the specification's 64 cycles (R30). model_err_pct over cycles 16 to 32, against the model matched to the transistor run's start (its load's phase error and its DCO's frequency at the preset codes): 12.70 % at tt, 8.79 % at ss, 4.89 % at ff, met (the bench's steps on commit 98ddedd with each transient read from `IWAGRO_LOOP_FF=1 signoff sim signoff/iwagro-design.toml loop --corner C` on commit 4fbe116, 2026-12-22, run L4). Attempt 1 missed with 31.25 % at tt (commit 458a0a6): the `model` bench had read its DCO table before the ring settled after each change of band, and the model ran 0.03 % fast at the preset codes with a 5 % low fine step (docs/notes/model-fine-split.md). Not in the sign-off, for the `loop` bench's cost (signoff/pending loop-budget) |
| R22 | the fine bank is binary, and its range misses the drift at ff | `dco` fine_drift_margin at every corner; fine steps around every thermometer boundary over 8 seeds at tt | FINE8..0: the upper four bits thermometer-coded in 15 units of four gate-switched loads, the lower five binary, decoded in the DCO (cell dco_fdec); fine step 0.57 to 0.84 MHz; drift margin +36.4 to +106.5 MHz at all nine points (docs/notes/dco-range-temperature.md); 120 boundary steps over 8 seeds at tt all positive, least +0.229 MHz (docs/notes/dco-fine-boundaries.md) |
| R23 | CI names ../shared | `.ci/run` on a clean clone | `.ci/run` names no folder outside the project (the line that tested ../shared/lock is gone); the CI rehearsal ran from a clean clone under /tmp, with no ../shared beside it, where signoff's lock check said N/A ("there is no ../shared/lock") and the run went on; in the worktree, beside the lock, `signoff lock` gives LOCK PASS |
| R24 | the DCO's range misses at the temperature ends | `dco` at -40, 25 and 125 C at every corner | the bias made nearly flat over temperature (docs/notes/dco-bias-flat.md, attempt 1): the ring at a fixed current runs 6 to 11 % slower at 125 C than at -40 C (docs/notes/dco-ring-fixed-current.md), so a Vgs/R share beside the PTAT multiplier, taken open loop so that it adds no low-current state, makes the header current rise about 20 % from -40 to 125 C in place of 75 %; the band unit 12 fF (was 10) for the process spread. Designing run of commit 41a2f87 at all nine points (`signoff sim signoff/iwagro-design.toml dco --corner C --at temp=T`, 2026-12-22): f_low 1.5311 to 2.7814 GHz, f_high 4.7318 to 7.4393 GHz, least overlap 35.54 %, drift margin 69.17 MHz or more, the header 243 mV or more (R4), the start-up from the ramp at all nine (R6): every range row met (before: f_high 4.325 GHz at ss -40 C, f_low 3.077 and 3.619 GHz at ff 25 and 125 C). The bench costs 1.71 to 2.59 CPU-minutes a point on this machine and is now in the sign-off: in the CI rehearsal of commit 25b3754 (with the 10 pF Ct of R25) f_low 2.7816 GHz at most (ff 125 C), f_high 4.7286 GHz at least (ss 125 C), overlap 35.44 % at least, drift margin 69.74 MHz at least: every range row met at all nine points |
| R25 | supply rejection at 100 MHz about seven times worse than static | the `supply` bench at every corner | the `supply` bench (DCO, bias and both buffers on one supply, the codes nearest 4 GHz found by its own probe, 5 mV peak of 100 MHz ripple against a clean run over ten ripple periods, trap at 200 steps a period; its TIE arithmetic in tests/supply.test) repeated the review's figures on the PTAT bias: 11.13, 11.81, 14.05 ps at tt, ss, ff, the ring carrying it, VBP following 4.74 of the 5 mV at tt. The TIE follows the header's Vsg move (Ct 2, 6, 20 pF: 11.1, 7.7, 3.4 ps at tt), so Ct is now 10 pF (docs/notes/supply-ct.md): `signoff sim signoff/iwagro.toml supply --corner C` on commit 301e4ec, 2026-12-22: 5.122, 5.581, 7.325 ps at tt, ss, ff (at most 12: met; the 6 ps stretch met at tt and ss, missed at ff), VBP 4.88 of 5 mV, the header's Vsg 0.12 to 0.14 mV. The bias then starts slower from a supply ramp (ring rail at 88 % of running 34 ns in at ss -40 C), which the `dco` bench's start-up deck now waits for (R6). In the sign-off at every corner |
| R26 | the sign-off does not fit CI's time | the README's run-time table; `.ci/run` within 90 minutes on a clean clone on 8 cores | every bench measured at one corner against its budget (README, Run times; the notes of each bench's cost); the `tdc` bench at R26's plan (R17 above), three of its eight seeds within its 80 CPU-minutes (eight cost some 195: a skip, `tdc-seeds`); the short nominal `tdcn` bench, one deck planned from its own measured line since commit 3fa8ee1 (4.10 to 4.83 CPU-minutes at load 1.3 to 2.1, within the 5 asked; 10.1 with its two decks before; docs/notes/tdcn-bench-cost.md), where both TDC faults aim and are caught on a patched copy (instage_bypass: windows under one CKV period, no line; gro_reset: no line; 26 conversions counted wrong under each; docs/notes/tdc-faults-tdcn.md); the `instage` bench on the `tdc` bench's compressed slots (2.63 CPU-minutes at ff at load 2 to 5, within 3; docs/notes/instage-bench-cost.md); the logic bench within its 1 (0.22; docs/notes/logic-bench-cost.md); the `model` bench back in the sign-off (10.0 to 10.8 CPU-minutes a corner, within 12; docs/notes/model-cost.md); the normalisation fault on the logic bench; `.ci/run` stops itself at 110 minutes and names the benches still running (tried with the guard at one minute on a clean clone: it named the seven `dco` runs and exited 1). The `loop` bench is not run in the sign-off (R27), nor is the `dco` bench, over their budgets as measured (69.7 CPU-minutes at tt against 50, docs/notes/loop-step-inside.md; 3.8 to 5.8 a point against 4, docs/notes/dco-bench-cost.md): their rows stand open in signoff/pending with that cost, and `make dco`, `make loop` run them by hand (signoff/iwagro-design.toml). The CI rehearsal of commit 601a8ab (a clean clone, 8 cores) took 35.0 minutes, SIGNOFF OPEN with the five faults caught; those of commits 8bcd2eb and f972e28, without the `model` bench, 49.0 and 47.0 minutes (README, Run times) |
| R27 | the critical path left out the loop's late start and the contention | the README's run-time table | the `loop` bench runs every deck one at a time. Its deck now holds 966 FinFETs and runs 82 reference cycles (707 and 64 when the 38 CPU-minutes alone were measured): its transient runs about 3.8 simulated ns a CPU-minute at tt (its first 40 ns 632 CPU-s, run alone, 2026-12-21), and the whole bench at tt took 101.4 CPU-minutes (transient 91.5, block decks and aperture scan 9.6; `signoff sim ... loop --corner tt` on a clean clone of commit f2a39f6, load 3 to 6); no solver setting tried saved more than 8 % (docs/notes/loop-cost.md); at ff its 2 ps transient took 117 (docs/notes/loop-ff-cost.md). Over its 50, the bench is out of the sign-off at every corner until it is cut (its rows open: signoff/pending, `loop-budget`), and the critical path is now the `tdc` bench's three seeds: the CI rehearsal of commit ec82734 took 46.7 minutes, the `tdc` bench 40.5 of them (README, Run times) |
| R28 | a fault runs its row's corners one after another on one core | the faults check's own times in the CI log | the faults aim at short rows: counter_offset_left_in and kdco_bypass at logic_bench (one RTL run of about 10 to 20 s), cnt_offset_varies at cnt_offset_spread (three `cnt` runs in series), instage_bypass and gro_reset at tdcn_wrong_codes (one `tdcn` run at ss, its one deck whole under each fault); none reruns `tdc`, `loop` or `model`. In the CI rehearsal of commit 601a8ab all five were caught, each within 10 minutes of its core (logic runs 9 and 12 s with 35 and 20 failures, tdcn runs 156 and 175 s with 26 wrong codes each, the three `cnt` runs 215 s in series; the faults check 218 s). The header-tracking fault (tests/faults/header_tracking.patch: Ct tied to VSS) aims at the short own row supply_tie_short at tt (two ripple periods, 3.3 CPU-minutes), never at supply_tie: on a patched copy of commit 301e4ec it read 156.9 ps against 4.70 clean (limit 12) |
| R29 | benches that run several decks at once oversubscribe the cores | the benches' own settings; CPU and wall minutes in the run-time table | `dco`, `model`, `loop`, `cnt` and `instage` run one deck at a time (the side-by-side runs of `dco`, `model` and the loop's presets, and IWAGRO_CNT_JOBS, are gone); only `tdc` runs two decks at once; `.ci/run` runs `signoff run -j` at the cores less one (7 on 8 cores) |
| R30 | R21's step would land in the judged window | `loop` log: the gear's shift, the step's cycle, phase error over the last 32 cycles | built as far as the register path allows (docs/notes/loop-step-inside.md): back-to-back register writes cross in one transfer, a CTRL write into preset mode gives the first go at once, pd's 1/K_TDC divider starts from the register before the go, and preset mode has no acquisition gear (a 2-cycle gear with the bumpless shift ran the behavioural loop hundreds of ps away for most load phases); the full lock sequence is unchanged (the model's trace from reset at tt the same line for line). Tracking from cycle 16, not 11: the DCO starts under KICK in cycle 5, the CKR reset and the crossing take four edges, pd's divider six cycles. The load's phase error, anywhere in half a period either way, is slewed out by feed-forward (FINE held off by phiE0 KNORM / 4 for four cycles; docs/notes/loop-preset-align.md) and the step comes at cycle 16; the run is 65 cycles. The behavioural loop over eight load phases reads 14.72 to 19.83 ps at tt, 13.61 to 18.75 at ss, 16.29 to 19.80 at ff with no relock (1 to 65 ps with relocks before the slew): the step's tail is what is left. Transistors (`IWAGRO_LOOP_FF=1 signoff sim signoff/iwagro-design.toml loop --corner C` on commit 4fbe116, 2026-12-22, run L4): phase_pp 16.32 ps at tt over cycles 32 to 63 (lock_phase, at most 20: met), 15.60 at ss, 13.05 at ff; spur -71.21, -66.10, -68.76 dBc; 4.122 mW at tt; ref_margin 103.85, 104.32, 113.87 ps; 36.96, 32.88 and 47.38 CPU-minutes on the afternoon's machine (the same deck took 69.7 at tt on the morning's: signoff/pending loop-budget) |
| R31 | a row on the `dco` bench without the range rows' `at` adds three runs | the configuration; nine `dco` runs | fine_drift_margin carries at = {temp = [-40, 25, 125]} like the range rows, so one run at each of the nine points gives every `dco` row (the designing run of commit 092f461: nine runs). The `dco` bench is in the sign-off now (1.7 to 2.6 CPU-minutes a point), so CI runs it at nine points |
| - | the DCO's range under 15 mV mismatch | `dco_mm` at tt, ss and ff | met (the CI rehearsal): every seed, 14 at tt, 20 at ss, 6 at ff, 125 C, offsets on every transistor; replica-loop bias, supply-compensating sink, 14 fF unit |
| - | DCO top under mismatch at ss, 125 C: 2 of 16 dice below 4.5 GHz | `dco_mm`: 20 seeds and a fixed die at ss | met (the CI rehearsal): ring 190/143 fins, header 220/440, fixed load 50 fF (docs/notes/dco-top-mismatch.md) |
| - | FCW 18 never locked at ss, 0.665 V, -40 C: band search ended on unmeasured band 0 | `model_cold` at ss, -40 C; logic bench, plant c | met: band 0 measured, nearer of bands 0 and 1 taken (docs/notes/fcw18-cold-band-search.md) |
