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
rehearsal of commit 601a8ab (`.ci/run` on a clean clone, 2026-12-22, 8 cores, 35.0 minutes;
verdict SIGNOFF OPEN: every failure on the open list, the five faults caught; logs under that
clone's build/signoff/iwagro/). The `tdc` bench's figures are the same to the last digit as in the
rehearsals of f972e28 and 8bcd2eb; the `instage` deck is new (75.97 ps at ss against 78.86, one
line code a step apart), and so is the `tdcn` deck (running sum 0.972 step against 1). The TDC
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
| loop bandwidth (bandwidth) | model.bw_mhz at FCW 12 / 16 / 18 | 5.0095 / 5.4844 / 4.5248 | 5.5154 / 4.4118 / 4.3232 | 4.8263 / 4.6032 / 5.4449 | 3.5 to 6.5 MHz | met, to a few per cent (docs/notes/model-bandwidth-scatter.md) |
| locks from preset codes (lock_phase) | loop.phase_pp_ps (designing run L2; ss: L) | 8.72 | (33.04, not a row) | - | <= 20 ps, tt | met, but it hangs on the phase error the R_R load leaves (1 to 65 ps over load phases in the model: `loop-load-phase`); not in the sign-off (`loop` over budget) |
| reference spur (ref_spur) | loop.spur_dbc (L2; ss: L; ff: F) | -65.40 | -56.26 | -67.23 | <= -32 dBc | met; not in the sign-off |
| analog power at 4 GHz (power_analog) | loop.power_mw (L2; ss: L) | 4.123 | (4.462, not a row) | - | <= 32 mW, tt | met (the logic's share: flow not built); not in the sign-off |
| model against transistors (model_agreement) | loop.model_err_pct (L2; ss: L; ff: F) | **31.25** | 17.09 | 4.7 | <= 20 % | missed at tt with the step inside the 64 cycles (attempt 1: the load's pull-in shares the compared cycles); ss and ff from the step after cycle 63; not in the sign-off |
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
| REF's margin at flop 1 in the closed loop (ref_margin_loop, R19) | loop.ref_margin_ps (L2; ss: L; ff: F) | 115.49 | 106.80 | 106.4 | >= 25 ps | met; not in the sign-off |
| REF's margin at flop 1 at 4.5 GHz, seed 101 (ref_margin, R19) | instage.ref_margin_ps | - | 75.97 | 94.23 | >= 25 ps, ss and ff | met |
| nominal TDC, wrong codes (tdcn_wrong_codes, R26) | tdcn.wrong_codes | - | 0 | - | 0, ss | met |
| nominal TDC, running-sum error (tdcn_acc_error, R26) | tdcn.acc_err_lsb | - | 0.972 | - | <= 1 step, ss | met, with little room: 0.9 to 1.7 over the deck schedules tried (docs/notes/tdcn-bench-cost.md); 1.5 with the ring before the third attempt (docs/notes/tdc-nominal-read.md) |

The designing runs: D, the `dco` bench at commit 092f461 (`signoff sim signoff/iwagro-design.toml
dco --corner C --at temp=T` at each of the nine points, 2026-12-21 13:41 to 14:03 UTC; the bench
as committed, 339e94c, ran five of the points and agreed within 0.0012 GHz, 0.13 point of overlap
and 3.4 MHz of drift margin: docs/notes/dco-bench-cost.md); L, the `loop` bench at tt and at ss on clean clones of commit
f2a39f6 (`signoff sim signoff/iwagro.toml loop --corner tt` and `--corner ss`, 2026-12-21 from
17:47 and 18:03 UTC, beside each other and the `tdc` bench, load 3 to 6 on 8 cores: 101.4 and 91.8 CPU-minutes); F, the `loop` bench at ff with its 2 ps deck (2026-12-21,
docs/notes/loop-ff-cost.md; now with IWAGRO_LOOP_FF=1); L2, the `loop` bench at tt with the phase step inside the specification's 64 cycles (design review R30: the step at cycle 17, 65 cycles; `signoff sim signoff/iwagro-design.toml loop --corner tt` on commit 458a0a6, 2026-12-22 03:45 to 04:55 UTC, load 1 to 4: 69.7 CPU-minutes; docs/notes/loop-step-inside.md). L and F ran the logic before that change, with the step after cycle 63; T8, the eight seeds of design review R14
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
LOCK with the largest phase error 0.120 and 0.125 period, and at FCW 16 at ff lost it: the phase
error sat at 0.24 to 0.25 period through the ramp and LOL set at 0.251 (the rehearsal; 0.250 and
LOCK held in the CI run of commit 7cbf003). The spur and phase figures are those of a
noiseless transient with an ideal supply: no jitter is read from them.

![DCO band tuning curves at tt](docs/plots/dco_tuning_tt.png)

![Closed transistor loop at tt: lock transient (run L2)](docs/plots/loop_lock_tt.png)

![REF step at cycle 17: transistors against the model, tt (run L2)](docs/plots/loop_step_tt.png)

![Lock from reset in the behavioural model at tt](docs/plots/model_lock_tt.png)

![Closed-loop response of the model at tt](docs/plots/model_response_tt.png)

The tuning plot is drawn by `scripts/plots.tcl tuning` from the `dco` bench at tt, 25 C, of the
tree of commit 7f2a816 (2026-12-20), when the bench still swept every band; the bench now sweeps
the bands about 3.0 to 4.5 GHz, and every band with IWAGRO_DCO_ALLBANDS=1 (not run since). The
lock transient is drawn by `scripts/plots.tcl lock` and the step plot by the `loop` bench, from
the CI run of commit 7cbf003 at tt; the two model plots are that run's `model` bench's at tt.

## The behavioural model against the transistors

The `model` bench measures the blocks in transistors at the corner (the DCO's band table, fine
and supply gains; the TDC's step, offset and bow) and runs the loop with a Verilog-A DCO, the
fitted SystemVerilog TDC quantiser and the same logic through d_cosim, from reset. In the CI
rehearsal of commit 601a8ab it simulated 60.5 ns of loop a wall second at tt (19.31 us of loop in
319 s, beside the `tdc` bench); the transistor loop (`loop`) ran 65 cycles, 260 ns, in a transient
of 60.8 CPU-minutes in run L2 (4.3 ns a CPU-minute, 0.071 ns a second): the model is some 850
times faster. The `loop` bench compares them on a REF step of 0.2 DCO period in the tracking gear
(row model_agreement), now at cycle 17, two cycles after the R_R load, where the load's own
phase error is still being pulled in (docs/notes/loop-step-inside.md).

## Run times

The CI rehearsal of commit 601a8ab: `.ci/run` with an empty HOME on a clean clone, 2026-12-22
from 05:33 UTC, 8 cores, `signoff run -j 7`; one designing run of the behavioural loop (one
ngspice process at a time) ran beside it from about 05:45. It took 35 minutes 0 seconds in all,
under the 90 planned. The benches' phase took 1,867 s (31.1 minutes), and the `tdc` bench ended
last. The five faults, run all at once afterwards, took 218 s; the netlists, the Verilog-A DCO,
the tcltest suite and the printing took the rest. The rehearsals before it, of commits f972e28
and 8bcd2eb (without the `model` bench, with the two-deck `tdcn` and the longer `instage` deck),
took 47.0 and 49.0 minutes.

Each run's wall and CPU time below is the run's own last log line ("bench run time"). It counts
the bench's Tcl, its ngspice and Icarus runs and the decks it ran in the background. "Alone" is
the same bench run by itself or nearly, with the time and load named. The budget is the
architecture's (section "Simulation cost and CI's time"); for `tdcn` it is the plan's.

| bench | runs in CI | wall a run (minutes) | CPU a run (CPU-minutes) | measured alone or nearly | budget a run |
|---|---|---|---|---|---|
| tdc (seeds 101, 202, 303; two decks at once) | ss | 31.1 | 53.5 | 72.4 and 74.4 in the rehearsals of f972e28 and 8bcd2eb, at a higher load | 80 |
| model | tt, ss, ff | 10.7, 10.6, 11.0 | 10.59, 10.53, 10.95 | 10.64, 9.97, 10.83 (commit 0c86175, 2026-12-22 05:03 to 05:33 UTC, two or three runs at once) | 12 |
| tdcn (one deck) | ss | 2.9 | 2.94 | 4.10 to 4.83 (commits 3fa8ee1 and deb8a34, 2026-12-22 04:03 to 04:25 UTC, load 1.3 to 2.1; docs/notes/tdcn-bench-cost.md) | 5 |
| instage | ss, ff | 1.4, 1.9 | 1.40, 1.84 | ss 1.55, ff 2.63 (commit ccd5f50, 2026-12-22 03:40 to 03:48 UTC, load 2 to 5; docs/notes/instage-bench-cost.md) | 3 |
| cnt | tt, ss, ff | 1.3, 1.4, 1.6 | 1.32, 1.37, 1.59 | not run alone | 3 |
| logic | once | 0.2 | 0.17 | 0.22 (commit a3a59a4, 2026-12-22, load about 5; docs/notes/logic-bench-cost.md) | 1 |
| faults, all at once | each its row's corners | kdco_bypass 0.15, counter_offset_left_in 0.21, instage_bypass 2.6, gro_reset 2.9, cnt_offset_varies 3.6 (three `cnt` runs in series) | the same | - | 10 a fault |
| **whole CI** | | **35.0** | | | 90 planned, 110 guard, 120 limit |
| `loop`, not in the sign-off | (tt, ss, ff) | - | - | 69.7 at tt with the step inside the 64 cycles (run L2, load 1 to 4); 101.4 at tt and 91.8 at ss with 82 cycles (run L, load 3 to 6); 125.3 at ff with 2 ps steps (run F) | 50: over (`loop-budget`) |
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
  966 FinFETs, now 65 reference cycles with the phase step inside the specification's 64: 69.7
  CPU-minutes at tt in L2, 117 at ff with its 2 ps step and 82 cycles in F, against 50:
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
- **Supply drift at ff**: the model's drift run (35 mV over 1 us after lock, design review R8)
  holds the phase error at 0.24 to 0.25 period through the ramp, at the loss-of-lock threshold
  itself; in the rehearsal it reached 0.251, LOL set and the logic relocked (0.250 and LOCK held in
  the CI run of commit 7cbf003). No row judges it; `model-drift-ff` in `signoff/pending`.
- **The phase step inside the 64 cycles** (design review R30): preset mode now closes the loop at
  cycle 15 and tracks from 16 (the plan's 11 is not reached: KICK, the CKR reset, the crossing and
  pd's divider), the step comes at 17, and the R_R load's phase error, up to half a period by the
  DCO's phase at the load, is pulled in over the same cycles as the step's response and the
  rows' window. lock_phase at tt reads 8.72 ps in L2, but 1 to 65 ps over load phases in the
  model, and model_agreement misses at tt (31.25 %): `loop-load-phase` in `signoff/pending`
  (docs/notes/loop-step-inside.md).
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
for designing runs (`make model` runs the sign-off's own `model` bench at tt): `make loop` runs the closed transistor loop at the typical corner (69.7 CPU-minutes at a
load of 1 to 4, run L2). `make tdc` and `make tdcn` run the TDC's benches at ss. CI runs `.ci/run`, which installs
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
| scripts/ | Tcl bench drivers: dco, tdc, tdcn, instage, cnt, loop, model, logic_tb, blocks, plots; lib/ (ngspice runner, raw-file reader, measurements, DCO, GRO, TDC-quantiser and model procedures) |
| tests/ | tcltest suites (`tclsh tests/all.tcl`) and faults/ (patches that signoff plants, each a deliberate test bug) |
| signoff/ | the sign-off configuration (iwagro.toml), the design configuration for the benches over budget (iwagro-design.toml), locked limits, open list |
| docs/ | review.md (findings R1 to R31), interfaces.md (ports and timing contracts), notes/ (each design failure: cause and fix), plots/ (PNGs drawn by scripts/plots.tcl and the model bench) |
| doc/ | design_review.rst: the cases of the second review of the plan, with their status |
