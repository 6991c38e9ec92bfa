# iwagro

iwagro is an all-digital PLL IP that makes the 3.0 to 4.5 GHz clock of a DRAM interface PHY's
command, address and strobe timing from a 250 MHz reference (FCW 12 to 18, loop bandwidth
5 MHz). It is designed at transistor level on ASAP7 FinFETs at 0.7 V (5 % either way, -40 to
125 C), pre-layout on predictive models. Its phase detector is a multi-path gated-ring oscillator
TDC with first-order noise shaping behind a retiming input stage; its oscillator is a
pseudo-differential four-stage ring with a coarse switched-capacitor band bank (BAND4..0), a
nine-bit fine bank (FINE8..0: four thermometer-coded bits over five binary ones) and a
supply-compensating bias. The logic is synthesisable SystemVerilog: from reset it kicks the DCO,
searches the band, calibrates the TDC's gain and the DCO's gain, acquires and tracks, flags LOCK
and loss of lock, and takes FCW and status through an APB-style port. It runs inside the ngspice
runs through d_cosim. A behavioural model of the whole loop (a Verilog-A DCO, a SystemVerilog TDC
quantiser fitted to the transistor TDC, the same logic) is measured from the blocks at each
corner.

## Block diagram

```
REFIN -> refbuf --REF--+----------------------------> instage <--CKVT-------+
                       |                        TRST, CAL, CALW | EN   | RT  |
                       |                                        v      v     |
                       |                gro (31-stage multi-path) -> gro_cnt (CA on P0, CB on P15)
                       |                                 | P[30:0]     | CA, CB
                       |                                 v             v
                       |   cnt6 <--CKVC--+     +-------------------------------------+
                       |   | CNT[5:0], DIVO, RTS -> reftime --CKR--> logic (rtl/)  |
                       |   +---------------------------------------> seq, lockproc,  |
                       +-------------------------------------------> pd, kdco,       |
              APB (FCW, status) <----------------------------------> lockdet, wdog,  |
                                                                     regs            |
                       BAND[4:0]  FINE[8:0]  KICK  <-----------------+---------------+
                            v
           dco_bias --VBP--> dco (4-stage pseudo-differential ring, dco_fdec decoder)
                                |  OUTP/OUTN
                                +--> ckvbuf --> CKVT, CKVC (to instage, cnt6, reftime)
                                +--> outbuf --> CLKOUT (20 fF clock-tree input)
```

## Results

The sign-off (`make test`, that is `signoff run signoff/iwagro.toml`) judges the `tdc` bench
(three mismatch seeds) and the `tdcn` bench at ss, the `instage` bench at ss and ff, the `model`
and `cnt` benches at tt, ss and ff and the logic bench. Their figures below are from the CI
rehearsal of commit 97537a7 (`.ci/run` on a clean clone, 2026-12-22 18:32 UTC, 8 cores, 22.4
minutes; verdict SIGNOFF OPEN: every failure on the open list, the five faults caught; logs under
that clone's build/signoff/iwagro/). The `tdc`, `tdcn`, `instage` and `cnt` figures are the same
to the last digit as in the rehearsal of 601a8ab; the `model` bench's are new, from its DCO table
read after the ring has settled (docs/notes/model-fine-split.md). The TDC
carries its third attempt: the gated ring's enable switches sit next to each stage's output, so a
frozen node no longer shares charge with its stage (docs/notes/tdc-freeze-isolation.md); the
designing runs L, F and D below were made with the ring before it. Two benches are over their
CPU-minute budget (the architecture, section "Simulation cost and CI's time") and stay out of the
sign-off until they are cut: `dco` (its range rows and fine_drift_margin) and `loop` (lock_phase,
ref_spur, power_analog, model_agreement, ref_margin_loop). Their figures come from designing runs,
each named below, and their rows stand open in `signoff/pending` with the measured cost (section
Run times). Corners: tt (0.70 V, 25 C), ss (0.665 V, 125 C), ff (0.735 V, -40 C); the range rows
at -40, 25 and 125 C at each. "met" and "missed" are against the specification's locked limits.

| requirement (row) | figure | tt | ss | ff | limit | status |
|---|---|---|---|---|---|---|
| output range, low end (range_low) | dco.f_low_ghz at -40 / 25 / 125 C (designing run D) | 1.9925 / 2.3333 / 2.7632 | 1.5384 / 1.8029 / 2.1394 | 2.6340 / **3.0763** / **3.6193** | <= 3.0 GHz | missed at ff 25 and 125 C (PTAT bias, design review R24); not in the sign-off (`dco` over budget) |
| output range, high end (range_high) | dco.f_high_ghz at -40 / 25 / 125 C (D) | 5.3877 / 6.0004 / 6.5656 | **4.3249** / 4.7889 / 5.1769 | 6.7796 / 7.5554 / 8.2701 | >= 4.5 GHz | missed at ss -40 C (R24); not in the sign-off |
| adjacent bands overlap (band_overlap) | dco.overlap_pct, least of the three temperatures (D) | 59.22 | 47.20 | 73.07 | >= 20 % | met; not in the sign-off |
| lock time from reset (lock_time) | model.lock_time_us, worst of FCW 12, 16, 18 | 1.2020 | 1.2020 | 1.2020 | <= 2 us | met |
| loop bandwidth (bandwidth) | model.bw_mhz at FCW 12 / 16 / 18 | 4.9207 / 4.6545 / 4.4566 | 5.0971 / 4.9702 / 4.5661 | 4.8696 / 4.8950 / 4.5982 | 3.5 to 6.5 MHz | met (4.32 to 5.52 before the DCO's table was read settled: docs/notes/model-fine-split.md) |
| locks from preset codes (lock_phase) | loop.phase_pp_ps (designing run L4) | 16.32 | (15.60, not a row) | (13.05, not a row) | <= 20 ps, tt | met: the step's tail is what is left (14.7 to 19.8 ps at tt over eight load phases in the model); not in the sign-off (`loop-budget`) |
| reference spur (ref_spur) | loop.spur_dbc (L4) | -71.21 | -66.10 | -68.76 | <= -32 dBc | met; not in the sign-off |
| analog power at 4 GHz (power_analog) | loop.power_mw (L4) | 4.122 | (4.470, not a row) | (4.035, not a row) | <= 32 mW, tt | met (the logic's share: flow not built); not in the sign-off |
| model against transistors (model_agreement) | loop.model_err_pct (L4r) | 12.70 | 8.79 | 4.89 | <= 20 % | met at the second attempt (attempt 1, 31.25 % at tt: the model's DCO table read before the ring settled, docs/notes/model-fine-split.md); not in the sign-off |
| TDC: no wrong code (tdc_wrong_codes) | tdc.wrong_codes, worst of seeds 101, 202, 303 (eight seeds: T8) | - | **18** (T8: **18**) | - | 0, ss | missed after three attempts: out of reach for this ring (the best figure, attempt 2's, 16); open |
| TDC: running-sum error (tdc_acc_error) | tdc.acc_err_lsb, worst of the three (T8) | - | **7** (T8: **8.5**) | - | <= 1 step, ss | missed after three attempts: out of reach for this ring (attempt 2's 2 and 4.5 the best); open |
| TDC in-band quantisation noise (tdc_qnoise) | tdc.qnoise_ps, worst of the three (T8) | - | 0.1184 (T8: seeds 404 to 808 not fitted) | - | <= 0.15 ps, ss | met |
| logic's self-checking bench (logic_bench) | logic.failures | 0 (15,858 checks) | - | - | 0 | met |
| supply TIE (supply_tie) | supply.tie_pp_ps | not built | | | <= 12 ps | open (a later issue) |
| random jitter (rj) | jitter.rj_ps | not built | | | <= 5 ps | open |
| logic timing, violations, power (flow) | flow.* | not built | | | | open |
| area (reported) | flow.core_area_um2, area.analog_um2 | not built | | | | open |

The project's own rows (cases of the design reviews):

| own row | figure | tt | ss | ff | limit | status |
|---|---|---|---|---|---|---|
| fine range holds the drift after lock (fine_drift_margin, second review case 4) | dco.drift_margin_mhz at -40 / 25 / 125 C (D) | 58.28 / 69.10 / 77.18 | 37.53 / 51.89 / 59.99 | 106.27 / 100.75 / 93.79 | >= 0 MHz | met; not in the sign-off |
| counter offset constant over RT phases (cnt_offset_spread, R20) | cnt.offset_spread | 0 | 0 | 0 | 0 | met |
| REF's margin at flop 1 in the closed loop (ref_margin_loop, R19) | loop.ref_margin_ps (L4) | 103.85 | 104.32 | 113.87 | >= 25 ps | met; not in the sign-off |
| REF's margin at flop 1 at 4.5 GHz, seed 101 (ref_margin, R19) | instage.ref_margin_ps | - | 75.97 | 94.23 | >= 25 ps, ss and ff | met |
| nominal TDC, wrong codes (tdcn_wrong_codes, R26) | tdcn.wrong_codes | - | 0 | - | 0, ss | met |
| nominal TDC, running-sum error (tdcn_acc_error, R26) | tdcn.acc_err_lsb | - | 0.972 | - | <= 1 step, ss | met, with little room: 0.9 to 1.7 over the deck schedules tried (docs/notes/tdcn-bench-cost.md); 1.5 with the ring before the third attempt (docs/notes/tdc-nominal-read.md) |

The designing runs: D, the `dco` bench at commit 092f461 (`signoff sim signoff/iwagro-design.toml
dco --corner C --at temp=T` at each of the nine points, 2026-12-21 13:41 to 14:03 UTC; the bench
as committed, 339e94c, ran five of the points and agreed within 0.0012 GHz, 0.13 point of overlap
and 3.4 MHz of drift margin: docs/notes/dco-bench-cost.md); L, the `loop` bench at tt and at ss on clean clones of commit
f2a39f6 (`signoff sim signoff/iwagro.toml loop --corner tt` and `--corner ss`, 2026-12-21 from
17:47 and 18:03 UTC, beside each other and the `tdc` bench, load 3 to 6 on 8 cores: 101.4 and 91.8 CPU-minutes); F, the `loop` bench at ff with its 2 ps deck (2026-12-21,
docs/notes/loop-ff-cost.md; now with IWAGRO_LOOP_FF=1); L2, the `loop` bench at tt with the phase step inside the specification's 64 cycles (design review R30: the step at cycle 17, 65 cycles; `signoff sim signoff/iwagro-design.toml loop --corner tt` on commit 458a0a6, 2026-12-22 03:45 to 04:55 UTC, load 1 to 4: 69.7 CPU-minutes; docs/notes/loop-step-inside.md); L3, the same bench on commit ed408f8 (2026-12-22 16:04 to 16:39 UTC, 34.5 CPU-minutes, the same figures as L2 to the last digit); L4, the bench with preset mode's phase alignment and the step at cycle 16 (`IWAGRO_LOOP_FF=1 signoff sim signoff/iwagro-design.toml loop --corner C` at tt, ss and ff on commit 4fbe116, 2026-12-22 17:17 to 18:05 UTC, side by side: 36.96, 32.88 and 47.38 CPU-minutes; docs/notes/loop-preset-align.md); L4r, the bench's steps on commit 98ddedd with each corner's transient read from L4 in place of simulating it, for model_err_pct (L4's own lines, 268.6, 245.6 and 268.1 %, came from a fault of the model's frequency match at the preset codes, fixed in 98ddedd: docs/notes/model-fine-split.md). L and F ran the logic before R30's change, with the step after cycle 63; T8, the eight seeds of design review R14
on the ring of the third attempt: the sign-off's three in the CI rehearsal, and seeds 404 to 808
in a designing run of commit 8bcd2eb (`IWAGRO_TDC_SEEDS="404 505 606 707 808" IWAGRO_TDC_JOBS=4
signoff sim signoff/iwagro.toml tdc --corner ss`, 2026-12-22; it prints each seed's figures but no
row, and fits no quantiser; docs/notes/tdc-freeze-isolation.md gives them seed by seed); C0, the
CI run of commit 7cbf003 (2026-12-20). The ring before the third attempt gave 16 wrong codes and
a running-sum error of 2 steps on the three seeds (4.5 over eight) in the rehearsal of commit
67997ea and the eight-seed run of commit f2a39f6.

Planted faults (each a patch that signoff applies to a copy; its first lines say it is a deliberate
test bug), each aimed at the shortest row that guards its part (design review R26, R28):
counter_offset_left_in and kdco_bypass (gain normalisation bypassed: the logic bench's KNORM and
normalised phase-step checks fail at the plants' gains) on logic_bench; cnt_offset_varies on
cnt_offset_spread; instage_bypass (the input stage's second flop bypassed) and gro_reset (the GRO
reset at every conversion) on tdcn_wrong_codes. The plan aims gro_reset at tdcn's running error,
which the clean tree missed until the third attempt (1.5 steps) and now meets with little room
(0.972 step); the fault stays on the wrong codes, which it fails by 26 (docs/notes/tdc-faults-tdcn.md).
In the rehearsal: all five caught (the faults check 218 s): kdco_bypass with 35 failures and
counter_offset_left_in with 20 on the logic bench, instage_bypass and gro_reset with 26 wrong
codes each on tdcn, cnt_offset_varies with a spread of 2 at tt.

Other measured figures: in D, the header's drain-source voltage 224.3 mV or more at all nine points
(R4 asks at least 120 mV at ss) and the ring started from the supply ramp at every point (R6); the
fine step, fine range and static supply gain, which the `dco` bench no longer reads (the `model`
bench's block runs measure the fine and supply gains), were 0.6687 MHz, 2.775 band steps and
0.288 GHz/V at tt 25 C in the first round of that bench (commit 056c165, docs/notes/dco-bench-cost.md);
the counter's settle margin at CKR 64.2 / 48.7 / 62.6 ps and RT's slack 68.9 / 87.1 / 54.7 ps (tt / ss / ff; `cnt`, in the
rehearsal); the model's drift run (35 mV over 1 us, design review R8) at FCW 18 (tt, ss) kept
LOCK with the largest phase error 0.147 and 0.144 period, and at FCW 16 at ff lost it and
relocked (the DCO's supply gain there, read from settled windows, is 0.188 a volt against 0.090
at tt: `model-drift-ff`; the rehearsal). The spur and phase figures are those of a
noiseless transient with an ideal supply: no jitter is read from them.

![DCO band tuning curves at tt](docs/plots/dco_tuning_tt.png)

![Closed transistor loop at tt: lock transient (run L4)](docs/plots/loop_lock_tt.png)

![REF step at cycle 16: transistors against the model, tt (run L4r)](docs/plots/loop_step_tt.png)

![Lock from reset in the behavioural model at tt](docs/plots/model_lock_tt.png)

![Closed-loop response of the model at tt](docs/plots/model_response_tt.png)

The tuning plot is drawn by `scripts/plots.tcl tuning` from the `dco` bench at tt, 25 C, of the
tree of commit 7f2a816 (2026-12-20), when the bench still swept every band; the bench now sweeps
the bands about 3.0 to 4.5 GHz, and every band with IWAGRO_DCO_ALLBANDS=1 (not run since). The
lock transient is drawn by `scripts/plots.tcl lock` from run L4 at tt, and the step plot by the
`loop` bench's own code in run L4r at tt (the load's phase error slewed out, then the step: both
loops carry both); the two model plots are the `model` bench's at tt on commit e634582
(`signoff sim signoff/iwagro.toml model --corner tt`, 2026-12-22).

## The behavioural model against the transistors

The `model` bench measures the blocks in transistors at the corner (the DCO's band table, fine
and supply gains; the TDC's step, offset and bow) and runs the loop with a Verilog-A DCO, the
fitted SystemVerilog TDC quantiser and the same logic through d_cosim, from reset. In the CI
rehearsal of commit 97537a7 it simulated 98.0 ns of loop a wall second at tt (19.31 us of loop in
197 s, beside the `tdc` bench); the transistor loop (`loop`) ran its 65 cycles, 260 ns, in a
transient of 1,887 s at tt in run L4 on the same machine the same afternoon (0.138 ns a second):
the model is some 710 times faster. The `loop` bench compares them on a REF step of 0.2 DCO period in the tracking gear
(row model_agreement), at cycle 16, the first conversion after the R_R load, while preset mode
slews the load's phase error out (docs/notes/loop-preset-align.md). The model it compares starts
as the transistor run did: its load leaves the same phase error, and its DCO runs at the
transistors' frequency at the preset codes, read from the run's own CKVT edges (the model's table
is a cubic fit over seven bands, up to 0.1 % off at tt and 0.26 % at ss; the full lock sequence
calibrates it away). The two then agree within 12.70 % of the step at tt, 8.79 % at ss and 4.89 %
at ff (run L4r). The first comparison missed by 31 % at tt, and the cause was in the model's
measurements: its DCO deck read each band 0.3 ns after changing it, before the ring's rail and bias
had settled (0.18 % fast), which put the model 0.03 % fast at the preset codes and its fine step
5 % low with a false step at each thermometer unit (docs/notes/model-fine-split.md).

## Run times

The CI rehearsal of commit 97537a7: `.ci/run` with an empty HOME on a clean clone, 2026-12-22
from 18:32 UTC, 8 cores, `signoff run -j 7`, nothing else running. It took 22 minutes 22 seconds
in all, under the 90 planned. The benches' phase took 1,177 s (19.6 minutes), and the `tdc` bench
ended last. The five faults, run all at once afterwards, took 148 s; the netlists, the Verilog-A
DCO, the tcltest suite and the printing took the rest. This afternoon's machine ran the same work
about twice as fast as the morning's: the rehearsal of 601a8ab took 35.0 minutes there (the `tdc`
bench 53.5 CPU-minutes against 34.6 here, the same figures), and the harness's own CI run of that
session's last commit 2,883 s (48 minutes). A second rehearsal, of commit 6ef6e17 (the logic bench's
and the relock sweep's build shared in one procedure, and docs), from 19:14 UTC: 21 minutes 42
seconds, SIGNOFF OPEN, the same figures to the last digit, the five faults caught (158 s).

Each run's wall and CPU time below is the run's own last log line ("bench run time"). It counts
the bench's Tcl, its ngspice and Icarus runs and the decks it ran in the background. "Alone" is
the same bench run by itself or nearly, with the time and load named. The budget is the
architecture's (section "Simulation cost and CI's time"); for `tdcn` it is the plan's.

| bench | runs in CI | wall a run (minutes) | CPU a run (CPU-minutes) | measured alone or nearly | budget a run |
|---|---|---|---|---|---|
| tdc (seeds 101, 202, 303; two decks at once) | ss | 19.6 | 34.6 | 53.5 on the morning's machine (rehearsal of 601a8ab); 72.4 and 74.4 in the rehearsals of f972e28 and 8bcd2eb, at a higher load | 80 |
| model | tt, ss, ff | 7.6, 7.6, 7.8 | 7.54, 7.54, 7.72 | 7.77, 7.57, 7.86 (commit e634582, 2026-12-22 17:33 UTC, three runs at once beside three `loop` runs); the bench before the settled DCO deck 6.81 at tt on the same machine (commit ed408f8) and 10.59 in the morning's rehearsal | 12 |
| tdcn (one deck) | ss | 1.8 | 1.84 | 2.94 on the morning's machine; 4.10 to 4.83 there at load 1.3 to 2.1 (docs/notes/tdcn-bench-cost.md) | 5 |
| instage | ss, ff | 0.7, 1.1 | 0.73, 1.11 | 1.40 and 1.84 on the morning's machine (docs/notes/instage-bench-cost.md) | 3 |
| cnt | tt, ss, ff | 0.9, 1.0, 1.1 | 0.90, 1.04, 1.07 | not run alone | 3 |
| logic | once | 0.1 | 0.13 | 0.11 (commit 02b4869, 2026-12-22; docs/notes/logic-bench-cost.md) | 1 |
| faults, all at once | each its row's corners | 148 s for the five | the same | - | 10 a fault |
| **whole CI** | | **22.4** | | | 90 planned, 110 guard, 120 limit |
| `loop`, not in the sign-off | (tt, ss, ff) | - | - | 69.7 at tt with the step inside the 64 cycles (run L2, load 1 to 4, the morning's machine); the same deck 34.5 at tt (L3), and 36.96, 32.88, 47.38 at tt, ss, ff (L4, three side by side) on the afternoon's machine | 50: over on the morning's machine (`loop-budget`) |
| `dco`, not in the sign-off | (9 points) | - | - | 3.8 to 5.8 a point (docs/notes/dco-bench-cost.md) | 4: over |

This machine's rate is not fixed: the `tdc` bench's deck C of the ring before the third attempt
took 12.9 to 13.4 CPU-minutes in the rehearsal of ec82734 at a load of 2 to 3, and 15.8 to 17.4
in the eight-seed run of f2a39f6 at 3 to 6 (docs/notes/tdc-bench-cost.md); the same `tdc` bench
took 72.4 CPU-minutes in the rehearsal of f972e28 and 53.5 in this one, with the same figures to
the last digit. So a busier machine costs more CPU for the same work, and the budgets are read
against the figures taken alone or nearly.

## Limitations

- **Two benches are over their CPU-minute budget** and out of the sign-off until they are cut
  (`signoff/pending`): `dco` (3.8 to 5.8 CPU-minutes a point against 4: docs/notes/dco-bench-cost.md)
  and `loop` (its deck of
  966 FinFETs, 65 reference cycles with the phase step inside the specification's 64, against
  50: 69.7 CPU-minutes at tt in L2 on the morning's machine, and the same deck 34.5 in L3 and
  37.0, 32.9 and 47.4 at tt, ss and ff in L4 on the afternoon's, which ran it twice as fast; at
  the slower rate, with R27's contention, the ff run alone would pass CI's 120-minute stop:
  docs/notes/loop-cost.md, loop-ff-cost.md, loop-step-inside.md). So CI judges neither the
  output range nor the closed transistor loop's rows; their figures above come from designing
  runs.
- **The `tdc` bench runs three of its eight mismatch seeds** in the sign-off: a seed's decks cost
  some 20 CPU-minutes, eight some 175 against the bench's 80 (`tdc-seeds` in `signoff/pending`);
  T8 above gives all eight.
- **The `tdcn` bench's one deck is planned from its own measured line**: any change to the TDC's
  circuit fails it (with the values to put in `tdcn::plan_line`) until the plan is updated, and its
  running sum reads 0.9 to 1.7 steps over the schedules tried, against a limit of 1
  (docs/notes/tdcn-bench-cost.md).
- **Output range at the temperature ends** (design review R24): the DCO's bias is proportional to
  absolute temperature, so at a fixed code the ring runs 20 to 22 % faster at 125 C than at
  -40 C. range_high misses at ss -40 C (4.325 GHz) and range_low at ff 25 C and 125 C (3.076 and
  3.619 GHz). A bias flat over temperature, redesigned with the `supply` bench (R25), is a later
  issue's; docs/notes/dco-range-temperature.md sizes what it must do.
- **The DCO's bias under mismatch**: with 15 mV of threshold offset on every device, two of eight
  seeds leave the bias's point (0.25 and 6.88 GHz against 4.02 GHz at tt; docs/notes/dco-bias-mismatch.md).
  No row judges it yet; the bias redesign must.
- **The TDC** misses both of its rows at ss with mismatch after three recorded attempts
  (docs/notes/tdc-ring-modes.md, tdc-attempt2-ss.md, tdc-freeze-isolation.md): 18 wrong codes on
  the worst seed and a running sum 7 steps from the line. Every ring edge is counted, the two
  counters agree, the reset holds at eight release points and the calibration windows give K
  within 0.61 % (R14, R15, R18). The third attempt cleaned the freeze: with nominal transistors
  the ring's read is now within its limit (tdcn: running sum 1 step against 1.5). With 15 mV of
  mismatch on every transistor the ring's own nonlinearity is 0.50 to 0.94 step; a running sum is
  the difference of two reads, so it reaches 1.4 to 2.4 steps against the ring's own advance, and
  the bench's line (from a few conversions at four intervals) adds 2 to 8 steps of its own error
  over 64 conversions (docs/notes/tdc-line-precision.md). With the step held at 5 ps or under, the
  ring's nonlinearity stays near a step: the rows are out of reach for this ring, and stand open
  with their figures.
- **The `instage` figure** comes from one mismatch seed at compressed conversion slots and carries
  some 6 ps of scatter from the line's quantised codes; on seed 101 at ss it read 12.3 ps above
  the same deck at the product's 4 ns (docs/notes/clk-bench-cost.md, instage-bench-cost.md).
- **The bandwidth figure** is good to a few per cent, not to its printed digits: a change that
  moves the solver's time steps moves it by up to 4.2 % at ss (docs/notes/model-bandwidth-scatter.md).
- **Supply drift at ff**: in the model's drift run (35 mV over 1 us after lock, design review R8)
  at ff the loop's phase lag under the ramp passes the loss-of-lock threshold and the logic
  relocks (the rehearsal): the DCO's supply gain there, read from settled windows, is 0.188 a volt,
  twice tt's 0.090. No row judges it; `model-drift-ff` in `signoff/pending`, for the bias redesign.
- **The phase step inside the 64 cycles** (design review R30): preset mode closes the loop at
  cycle 15 and tracks from 16 (the plan's 11 is not reached: KICK, the CKR reset, the crossing and
  pd's divider). The R_R load's phase error, up to half a period by the DCO's phase at the load,
  is slewed out by feed-forward over four cycles, and the step comes at 16. What is left in the
  rows' window is the step's own tail: lock_phase reads 16.32 ps at tt in L4 and 14.7 to 19.8 ps
  over eight load phases in the model, little room under 20 (docs/notes/loop-preset-align.md).
- The reference spur and the phase figures come from noiseless transients with an ideal supply;
  the supply's coupling is the `supply` bench's subject and random jitter the `jitter` bench's
  (neither built). Nothing is laid out: wire loads of 0.15 fF on every local net and 1 fF on every
  net between blocks stand in for layout; the doubled-load study is a later issue's.

## Two commands

On a fresh machine of this project's kind (the EDA tools, the ASAP7 kit and `signoff` come with
it; Debian's tcl and tcllib are installed by the Makefile when missing):

    make model    # the main job: the behavioural loop from reset at the typical corner (blocks
                  # measured in transistors first), lock time and bandwidth at FCW 12, 16 and 18
    make test     # the tests: tcltest of the scripts, then `signoff run signoff/iwagro.toml`

`make model`, `make dco` and `make loop` run their benches through `signoff/iwagro-design.toml`,
the sign-off's configuration with the two benches that are over budget (`dco`, `loop`) added,
for designing runs (`make model` runs the sign-off's own `model` bench at tt): `make loop` runs the closed transistor loop at the typical corner (36.96 CPU-minutes in run
L4, 69.7 for the same deck on the morning's slower machine, run L2). `make model` takes some 8
CPU-minutes here. `make tdc` and `make tdcn` run the TDC's benches at ss. CI runs `.ci/run`, which installs
what it uses, calls `make test` (with `signoff run -j` at the cores less one), stops itself at 110
minutes naming the benches still running, prints `signoff/pending` and fails on SIGNOFF FAIL or
ERROR.

## signoff

The project needs `signoff` (`signoff help`), the sign-off command of this workplace: it runs the
benches of `signoff/iwagro.toml` at each corner against the specification's locked limits
(`signoff/iwagro.limits.toml`, an equal copy of the locked file), and plants the faults listed
there on a copy of the project. The last line of `signoff run` is its verdict. Only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the open list,
`signoff/pending`, where each row says why; SIGNOFF FAIL or ERROR fails CI.

## Layout of the tree

| folder | what |
|---|---|
| cells/ | leaf cells: xschem schematics and symbols |
| spice/ | levels above, hand-written SPICE: dco, gro, tdc, cnt6, iwagro (every analog block), logic (the RTL through d_cosim) |
| rtl/ | the logic, one module a file: gro_decode, pd, lockproc, kdco, lockdet, wdog, seq, regs, iwagro_logic; cosim/ (d_cosim wrapper), tb/ (self-checking bench and its behavioural plant) |
| model/ | the behavioural model: the Verilog-A DCO (compiled by OpenVAF) and the SystemVerilog TDC quantiser with its benches |
| bench/ | plain ngspice decks (templates that the scripts fill in) |
| scripts/ | Tcl bench drivers: dco, tdc, tdcn, instage, cnt, loop, model, logic_tb, blocks, plots, and logic_relock_sweep (a designing run); lib/ (ngspice runner, raw-file reader, measurements, DCO, GRO, TDC-quantiser and model procedures) |
| tests/ | tcltest suites (`tclsh tests/all.tcl`) and faults/ (patches that signoff plants, each a deliberate test bug) |
| signoff/ | the sign-off configuration (iwagro.toml), the design configuration for the benches over budget (iwagro-design.toml), locked limits, open list |
| docs/ | review.md (findings R1 to R31), interfaces.md (ports and timing contracts), notes/ (each design failure: cause and fix), plots/ (PNGs drawn by scripts/plots.tcl and the model bench) |
| doc/ | design_review.rst: the cases of the second review of the plan, with their status |
