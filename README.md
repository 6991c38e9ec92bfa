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

The sign-off (`make test`, that is `signoff run signoff/iwagro.toml`) judges the `dco` bench at
nine points (tt, ss, ff at -40, 25 and 125 C), the `model`, `supply` and `cnt` benches at tt, ss
and ff, the short `supply_short` at tt, the `dco_mm` bench (the range under mismatch) at tt and at
ss and ff at 125 C, the `model_cold` bench (FCW 18 from reset) at ss, -40 C, the `tdc` bench (three mismatch seeds) and the `tdcn`
bench at ss, the `instage` bench at ss and ff, and the logic bench. Their figures below are from
the CI rehearsal of commit 8514546 (`.ci/run` on a clean clone, 2026-12-24 from 05:29 UTC, 8 cores,
33.0 minutes with nothing else running; verdict SIGNOFF OPEN: every failure on the open list, five
of the six faults caught and the sixth, header_tracking, a listed miss; logs under that clone's
build/signoff/iwagro/). This commit carries the DCO's ring scaled for the range under mismatch:
its inverters and couplers at 190/143 fins, the header at 4 x 220/440 pmos_slvt, the band bank's
fixed load at 50 fF and the buffers' level-shifter inputs at 16 fins, with the `dco_mm` bench
drawing offsets on every transistor, 20 seeds and a fixed die at ss (docs/notes/dco-top-mismatch.md);
the band search that measures band 0 when every trial is rejected
(docs/notes/fcw18-cold-band-search.md); the DCO's bias as a loop around a replica of a header
slice, with a supply-compensating sink, and the band unit at 14 fF
(docs/notes/dco-bias-mismatch-attempt2.md), the 10 pF Ct from
VDD to VBP (docs/notes/supply-ct.md) and the counter's faster sample chain
(docs/notes/cnt-sample-chain-2x.md). The `tdc`, `tdcn` and `instage` figures are the same as in the earlier rehearsals at the digits the tables give. The
TDC carries its third attempt: the gated ring's enable switches sit next to each stage's output,
so a frozen node no longer shares charge with its stage (docs/notes/tdc-freeze-isolation.md). One
bench stays out of the sign-off for CI's time: `loop` (lock_phase, ref_spur, power_analog,
model_agreement, ref_margin_loop; `loop-budget` in `signoff/pending`); its figures come from
designing runs, each named below (L5 at tt and ff on the flat bias, L4 at ss on the PTAT bias; the transistor loop has not been run on this commit's bias and ring). Corners: tt (0.70 V, 25 C), ss (0.665 V,
125 C), ff (0.735 V, -40 C); the range rows and fine_drift_margin at -40, 25 and 125 C at each.
"met" and "missed" are against the specification's locked limits.

| requirement (row) | figure | tt | ss | ff | limit | status |
|---|---|---|---|---|---|---|
| output range, low end (range_low) | dco.f_low_ghz at -40 / 25 / 125 C | 1.5390 / 1.5657 / 1.5970 | 1.1526 / 1.1645 / 1.1840 | 2.0928 / 2.1308 / 2.1680 | <= 3.0 GHz | met at all nine points (design review R24; 2.6263 at ff 125 C on the ring before: docs/notes/dco-top-mismatch.md) |
| output range, high end (range_high) | dco.f_high_ghz at -40 / 25 / 125 C | 7.1863 / 7.0682 / 6.8674 | 5.7722 / 5.6189 / 5.4269 | 8.9233 / 8.8044 / 8.5583 | >= 4.5 GHz | met at all nine (4.7835 at ss 125 C on the ring before) |
| adjacent bands overlap (band_overlap) | dco.overlap_pct, least of the three temperatures | 46.04 | 31.60 | 62.89 | >= 20 % | met (29.74 at ss on the ring before) |
| lock time from reset (lock_time) | model.lock_time_us, worst of FCW 12, 16, 18 | 1.202 | 1.202 | 1.202 | <= 2 us | met |
| loop bandwidth (bandwidth) | model.bw_mhz at FCW 12 / 16 / 18 | 5.067 / 4.538 / 4.776 | 4.755 / 5.095 / 4.853 | 4.821 / 4.657 / 4.401 | 3.5 to 6.5 MHz | met (the model's fine gain taken band by band) |
| locks from preset codes (lock_phase) | loop.phase_pp_ps (run L5 at tt; L4 at ss and ff, on the PTAT bias) | 17.99 | (15.60, not a row) | (13.05, not a row) | <= 20 ps, tt | met (L4 on the PTAT bias: 16.32); the step's tail is what is left; not in the sign-off (`loop-budget`) |
| reference spur (ref_spur) | loop.spur_dbc (L5 at tt and ff; L4 at ss) | -73.49 | -66.10 | -72.90 | <= -32 dBc | met; not in the sign-off |
| analog power at 4 GHz (power_analog) | loop.power_mw (L5; L4) | 4.162 | (4.470, not a row) | (4.035, not a row) | <= 32 mW, tt | met (the logic's share: flow not built); not in the sign-off |
| model against transistors (model_agreement) | loop.model_err_pct (L5 at tt and ff; L4r at ss) | **481.45** (L4r: 12.70) | 8.79 | 9.77 | <= 20 % | met at ff on the flat bias and on the PTAT bias at the second attempt (L4r); missed in L5 at tt, where the R_R load's phase error sat at the wrap (transistors -0.497 period, the matched model +0.479), so the two loops slewed it out in opposite directions: a fault of the comparison, open (docs/notes/loop-flat-bias-presets.md); at ss the bench stopped at its plan check on the flat bias; not in the sign-off |
| TDC: no wrong code (tdc_wrong_codes) | tdc.wrong_codes, worst of seeds 101, 202, 303 (eight seeds: T8) | - | **18** (T8: **18**) | - | 0, ss | missed after three attempts: out of reach for this ring (the best figure, attempt 2's, 16); open |
| TDC: running-sum error (tdc_acc_error) | tdc.acc_err_lsb, worst of the three (T8) | - | **7** (T8: **8.5**) | - | <= 1 step, ss | missed after three attempts: out of reach for this ring (attempt 2's 2 and 4.5 the best); open |
| TDC in-band quantisation noise (tdc_qnoise) | tdc.qnoise_ps, worst of the three (T8) | - | 0.1184 (T8: seeds 404 to 808 not fitted) | - | <= 0.15 ps, ss | met |
| logic's self-checking bench (logic_bench) | logic.failures | 0 (16,008 checks) | - | - | 0 | met |
| supply TIE (supply_tie) | supply.tie_pp_ps | 4.084 | 10.437 | 3.417 | <= 12 ps (stretch 6) | met (stretch met at tt and ff, missed at ss); 3.603 / 6.396 / 3.412 on the ring before, whose range had less room (docs/notes/dco-top-mismatch.md); 5.122 / 5.581 / 7.325 on the flat bias (docs/notes/supply-ct.md) |
| random jitter (rj) | jitter.rj_ps | not built | | | <= 5 ps | open |
| logic timing, violations, power (flow) | flow.* | not built | | | | open |
| area (reported) | flow.core_area_um2, area.analog_um2 | not built | | | | open |

The project's own rows (cases of the design reviews and of the issues after them):

| own row | figure | tt | ss | ff | limit | status |
|---|---|---|---|---|---|---|
| fine range holds the drift after lock (35 mV of supply and 3 C) (fine_drift_margin, second review case 4) | dco.drift_margin_mhz at -40 / 25 / 125 C | 107.22 / 122.96 / 142.76 | 118.27 / 131.00 / 113.82 | 145.29 / 149.31 / 144.49 | >= 0 MHz | met |
| counter offset constant over RT phases (cnt_offset_spread, R20) | cnt.offset_spread | 0 | 0 | 0 | 0 | met |
| REF's margin at flop 1 in the closed loop (ref_margin_loop, R19) | loop.ref_margin_ps (L5 at tt and ff; L4 at ss) | 99.25 | 104.32 | 115.40 | >= 25 ps | met; not in the sign-off |
| REF's margin at flop 1 at 4.5 GHz, seed 101 (ref_margin, R19) | instage.ref_margin_ps | - | 75.97 | 94.23 | >= 25 ps, ss and ff | met |
| nominal TDC, wrong codes (tdcn_wrong_codes, R26) | tdcn.wrong_codes | - | 0 | - | 0, ss | met |
| nominal TDC, running-sum error (tdcn_acc_error, R26) | tdcn.acc_err_lsb | - | 0.972 | - | <= 1 step, ss | met, with little room: 0.9 to 1.7 over the deck schedules tried (docs/notes/tdcn-bench-cost.md); 1.5 with the ring before the third attempt (docs/notes/tdc-nominal-read.md) |
| supply TIE over two ripple periods (supply_tie_short, R28) | supply_short.tie_pp_ps | 4.054 | - | - | <= 12 ps, tt | met; where the header-tracking fault aims, which no longer breaks it (7.160 ps under the fault: a listed miss) |
| range under 15 mV mismatch, high end (range_mm_high, range_mm_high_hot) | dco_mm.f_high_min_ghz, least over the seeds at band 0 / fine 511, offsets on every transistor | 6.1131 (25 C, 14 seeds) | 5.0066 (125 C, 20 seeds) | 8.1942 (125 C, 6 seeds) | >= 4.5 GHz | met, every seed (on the ring before, 1111 and 1212 of the 20 read 4.3663 and 4.3383 at ss: docs/notes/dco-top-mismatch.md) |
| range on a fixed die (range_mm_fixed) | dco_mm.f_high_fixed_ghz at band 0 / fine 511, the die's offsets on the bias and the header given device by device | - | 5.1147 (125 C) | - | >= 4.5 GHz | met (4.4478 on the ring before) |
| lock from reset at FCW 18 at ss, 0.665 V, -40 C (lock_time_cold, relock_cold) | model_cold.lock_time_us, model_cold.relocks | - | 1.2015 us, 0 relocks (-40 C) | - | <= 2 us, 0 | met, on band 3 (fine 240); the old band search ended on band 0, whose lowest code was above 4.5 GHz on the ring before, and never locked (docs/notes/fcw18-cold-band-search.md) |
| range under 15 mV mismatch, low end (range_mm_low, range_mm_low_hot) | dco_mm.f_low_max_ghz, greatest at band 31 / fine 0 | 1.8048 (25 C) | 1.3536 (125 C) | 2.4515 (125 C) | <= 3.0 GHz | met, every seed (on the ring before seed 404 read 3.0088 at ff, 125 C) |

The designing runs: D, the `dco` bench at commit 092f461 (`signoff sim signoff/iwagro-design.toml
dco --corner C --at temp=T` at each of the nine points, 2026-12-21 13:41 to 14:03 UTC; the bench
as committed, 339e94c, ran five of the points and agreed within 0.0012 GHz, 0.13 point of overlap
and 3.4 MHz of drift margin: docs/notes/dco-bench-cost.md); L, the `loop` bench at tt and at ss on clean clones of commit
f2a39f6 (`signoff sim signoff/iwagro.toml loop --corner tt` and `--corner ss`, 2026-12-21 from
17:47 and 18:03 UTC, beside each other and the `tdc` bench, load 3 to 6 on 8 cores: 101.4 and 91.8 CPU-minutes); F, the `loop` bench at ff with its 2 ps deck (2026-12-21,
docs/notes/loop-ff-cost.md; now with IWAGRO_LOOP_FF=1); L2, the `loop` bench at tt with the phase step inside the specification's 64 cycles (design review R30: the step at cycle 17, 65 cycles; `signoff sim signoff/iwagro-design.toml loop --corner tt` on commit 458a0a6, 2026-12-22 03:45 to 04:55 UTC, load 1 to 4: 69.7 CPU-minutes; docs/notes/loop-step-inside.md); L3, the same bench on commit ed408f8 (2026-12-22 16:04 to 16:39 UTC, 34.5 CPU-minutes, the same figures as L2 to the last digit); L4, the bench with preset mode's phase alignment and the step at cycle 16 (`IWAGRO_LOOP_FF=1 signoff sim signoff/iwagro-design.toml loop --corner C` at tt, ss and ff on commit 4fbe116, 2026-12-22 17:17 to 18:05 UTC, side by side: 36.96, 32.88 and 47.38 CPU-minutes; docs/notes/loop-preset-align.md); L4r, the bench's steps on commit 98ddedd with each corner's transient read from L4 in place of simulating it, for model_err_pct (L4's own lines, 268.6, 245.6 and 268.1 %, came from a fault of the model's frequency match at the preset codes, fixed in 98ddedd: docs/notes/model-fine-split.md). L5, the bench on the flat bias with the 10 pF Ct, its fine preset read from the transistor DCO (`signoff sim signoff/iwagro-design.toml loop --corner tt` on commit 734caee, 2026-12-22 22:34 to 23:13 UTC, beside the CI rehearsal and its own copy at doubled wire loads: 36.73 CPU-minutes; at ff with IWAGRO_LOOP_FF=1 on commit a5ccf70, 2026-12-23 00:10 to 00:58 UTC, 47.34 CPU-minutes; at ss it stopped at its plan check; docs/notes/loop-flat-bias-presets.md). L and F ran the logic before R30's change, with the step after cycle 63; T8, the eight seeds of design review R14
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
reset at every conversion) on tdcn_wrong_codes; header_tracking (the bias's Ct tied to VSS in place
of VDD, which on the flat bias left VBP behind a supply ripple) on supply_tie_short, never on supply_tie,
whose rerun would put three supply runs in series. The plan aims gro_reset at tdcn's running error,
which the clean tree missed until the third attempt (1.5 steps) and now meets with little room
(0.972 step); the fault stays on the wrong codes, which it fails by 26 (docs/notes/tdc-faults-tdcn.md).
In the rehearsal five of the six were caught (the faults check 206 s): kdco_bypass with 36
failures and counter_offset_left_in with 20 on the logic bench, instage_bypass and gro_reset with
26 wrong codes each on tdcn, cnt_offset_varies with a spread of 1 to 2 over the corners. header_tracking was not: with the replica loop the bias carries VBP along with VDD by
itself, so Ct at VSS reads 7.160 ps on supply_tie_short (4.054 clean, limit 12; 156.9 ps on the
flat bias). It stays in as a listed miss on the open list.

Other measured figures (the rehearsal): the header's drain-source voltage 231.1 mV or more at all
nine points of the `dco` bench and 232.87 mV or more during the ripple at ss (R4 asks at least
120 mV at ss); the ring started from the supply ramp at every point (R6), with KICK released 33 ns
after it; under the ripple VBP follows 4.89 to 5.57 of the 5 mV and the output buffer adds 0.05 to
0.34 ps of the TIE; the counter's settle margin at CKR 95.0 / 98.8 / 85.9 ps and RT's slack
63.1 / 78.4 / 50.0 ps (tt / ss / ff; `cnt`, counting to 1.2 times the DCO's top, 7.179 / 5.771 /
8.920 GHz); the DCO's supply gain as the `model` bench reads it (+20 mV at bands 8 and 24) +0.029,
+0.014 and +0.099 a volt at tt, ss and ff (+0.023, -0.119 and +0.119 on the ring before; -0.49 at
ss with the ring at its first size and a smaller header, whose drift run lost lock:
docs/notes/dco-top-mismatch.md), and the model's drift run (35 mV over 1 us, design review R8)
kept LOCK at all three, with the largest phase error 0.063, 0.022 and 0.136 period; the fine gain
0.0539, 0.0549 and 0.0586 ps a code (0.86 to 0.94 MHz a code at 4 GHz, under the plan's 1 MHz);
the supply power of DCO, bias and buffers at the band nearest 4 GHz 3.34 mW at tt, 25 C (4.01 on
the ring before).
The spur and phase figures are those of a noiseless transient with an ideal supply: no jitter is
read from them.

![DCO band tuning curves at tt](docs/plots/dco_tuning_tt.png)

![Closed transistor loop at tt: lock transient (run L5)](docs/plots/loop_lock_tt.png)

![REF step at cycle 16: transistors against the model, tt (run L4r)](docs/plots/loop_step_tt.png)

![Lock from reset in the behavioural model at tt](docs/plots/model_lock_tt.png)

![Closed-loop response of the model at tt](docs/plots/model_response_tt.png)

The tuning plot is drawn by `scripts/plots.tcl tuning` from a designing run of the `dco` bench
that measures every band (`IWAGRO_DCO_ALLBANDS=1 signoff sim signoff/iwagro.toml dco --corner tt
--at temp=25` on this commit's DCO, the ring at 190/143 fins, 2026-12-24 05:18 UTC). The
lock transient is drawn by `scripts/plots.tcl lock` from run L5 at tt, and the step plot by the
`loop` bench's own code in run L4r at tt, on the PTAT bias (the load's phase error slewed out, then
the step: both loops carry both; L5's own comparison is the fault of the wrap above); the two
model plots are the `model` bench's own, at tt in the CI rehearsal of commit be3ea6a.

## Wire loads doubled

On ASAP7 no analog block is drawn: wire loads of 0.15 fF on every local net and 1 fF on every net
between blocks stand in for layout, and the specification asks how each row's margin moves when
they double (`IWAGRO_WSCALE=2`), the TDC first. The study is a run of its own, never part of CI
(docs/notes/wire-load-2x.md). 1x: the CI rehearsal of commit 25b3754 (the `tdc`, `tdcn` and
`instage` figures the same as in the rehearsal of 6ef6e17, which the study's TDC runs were read
against). 2x: W1 `tdc` (commit 972cf30, the TDC as now), W2 `tdcn` (f0ef506), W3 `instage`
(9b9c0f4), W4c `cnt` with the counter's faster sample chain (7c728a0; docs/notes/cnt-sample-chain-2x.md),
X1 `dco` at the nine points (a33b1cb: the flat bias with the 2 pF Ct, whose range figures at 1x
agree with the 10 pF Ct's within 0.0005 GHz at the three points run both ways), X2 `model` and X3
`supply` at tt, ss, ff and `supply_short` at tt (25b3754), L5 and its copy at 2x for the loop
(734caee); all on 2026-12-22, each command `IWAGRO_WSCALE=2 signoff sim signoff/iwagro.toml BENCH`
(`iwagro-design.toml` for `loop`). Margin: the room to the limit. The study ran on the flat bias
with the 12 fF band unit; it has not been run again on this commit's bias, ring and band bank.

| row (limit) | corner | 1x | margin 1x | 2x (run) | margin 2x |
|---|---|---|---|---|---|
| range_low (<= 3.0 GHz) | worst: ff 125 C | 2.7816 | 0.218 GHz | 2.7662 (X1) | 0.234 GHz |
| range_high (>= 4.5 GHz) | worst: ss 125 C | 4.7286 | 0.229 GHz | 4.6543 (X1) | 0.154 GHz |
| band_overlap (>= 20 %) | worst: ss -40 C | 35.44 | 15.4 points | 32.99 (X1) | 13.0 points |
| fine_drift_margin (>= 0) | worst: ss -40 C | 69.74 | 69.7 MHz | 61.87 (X1) | 61.9 MHz |
| lock_time (<= 2 us) | tt / ss / ff | 1.202 / 1.202 / 1.202 | 0.80 us | 1.361 / - / 1.202 (X2) | 0.64 us at tt (FCW 18 locked 0.16 us later) |
| bandwidth (3.5 to 6.5 MHz) | tt / ss / ff, least and most | 4.574..5.071 / 4.189..4.978 / 4.759..4.905 | 0.69 MHz (ss) | 4.751..4.813 / **-** / 4.457..4.985 (X2) | 0.96 MHz; at ss the bench stopped (below) |
| supply_tie (<= 12 ps) | tt / ss / ff | 5.122 / 5.581 / 7.325 | 4.68 ps (ff) | 5.308 / 5.340 / 7.436 (X3) | 4.56 ps (ff) |
| supply_tie_short (<= 12 ps) | tt | 4.703 | 7.30 ps | 4.890 (X3) | 7.11 ps |
| tdc_wrong_codes (0) | ss | **18** | -18 | **7** (W1) | -7 |
| tdc_acc_error (<= 1 step) | ss | **7** | -6 | **11** (W1) | -10 |
| tdc_qnoise (<= 0.15 ps) | ss | 0.1184 | 0.0316 ps | 0.1443 (W1) | 0.0057 ps |
| tdcn_wrong_codes (0) | ss | 0 | 0 | 0 (W2) | 0 |
| tdcn_acc_error (<= 1 step) | ss | 0.972 | 0.028 | 0.997 (W2) | 0.003 |
| ref_margin (>= 25 ps) | ss / ff | 75.97 / 94.23 | 51.0 ps | 65.28 / 89.18 (W3) | 40.3 ps |
| cnt_offset_spread (0) | tt / ss / ff | 0 / 0 / 0 | 0 | 0 / 0 / 0 (W4c; 32 at tt and ss before the fix) | 0 |
| lock_phase (<= 20 ps) | tt | 17.99 (L5) | 2.0 ps | 13.92 (L5 at 2x) | 6.1 ps |
| ref_spur (<= -32 dBc) | tt | -73.49 (L5) | 41.5 dB | -73.87 (L5 at 2x) | 41.9 dB |
| power_analog (<= 32 mW) | tt | 4.162 (L5) | 27.8 mW | 4.183 (L5 at 2x) | 27.8 mW |
| ref_margin_loop (>= 25 ps) | tt | 99.25 (L5) | 74.2 ps | 96.65 (L5 at 2x) | 71.6 ps |
| model_agreement (<= 20 %) | tt | **481.45** (L5: the comparison's fault) | - | **23.93** (L5 at 2x) | -3.9 |

Figures checked beside the rows: the TDC's step at ss 4.32 ps at 1x and 5.73 at 2x (design review
R12 asks at most 5: `tdc-step-2x`), its calibration error -0.61 % and -1.98 % (R18: 1 %), the
counter's settle margin at CKR 105.9 ps or more at 1x and 88.2 or more at 2x with its new sample
chain (20 asked). At ss the `model` bench stopped at 2x: its DCO deck reads band 31 in a fixed
1.5 ns window, which at 1.66 GHz (1x) holds two periods and at 2x one (`model-window`; the windows
are now 2.7 ns, not yet run at 2x). The rows
whose room moves most are tdc_qnoise (82 % of its room gone), tdcn_acc_error (0.997 against 1)
and range_high at ss (a third of its room gone); the rows at 2x keep their 1x verdicts but
model_agreement at tt, missed at 1x by a fault of the comparison and at 2x by 3.9 points. The
netlists CI signs off stay at 1x until the TDC's step holds at 2x.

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
transistors' frequency at the preset codes, read from the run's own CKVT edges. The model's band
table is a cubic fit over eight bands, pinned to each of them, and 0.19 % off at tt and 0.27 % at ss
at band 8, which the fit leaves out. Its fine gain is taken at each band from bands 0, 8 and 24:
band 0's is 11 to 18 % under the mean, at tt and ss. These figures are from the `model` runs of
2026-12-24 from 01:15 UTC (docs/notes/fcw18-cold-band-search.md). The full lock sequence calibrates
the rest away. The two then agree within 12.70 % of the step at tt, 8.79 % at ss and 4.89 %
at ff (run L4r). The first comparison missed by 31 % at tt, and the cause was in the model's
measurements: its DCO deck read each band 0.3 ns after changing it, before the ring's rail and bias
had settled (0.18 % fast), which put the model 0.03 % fast at the preset codes and its fine step
5 % low with a false step at each thermometer unit (docs/notes/model-fine-split.md).

## Run times

The CI rehearsal of commit 8514546 (the DCO's ring scaled for the range under mismatch, and
`dco_mm` with offsets on every transistor, 20 seeds and a fixed die at ss): `.ci/run` with an
empty HOME on a clean clone, 8 cores, `signoff run -j 7`, 2026-12-24 from 05:29 UTC with nothing
else running, in 33 minutes 2 seconds (1,982 s), under the 90 planned: SIGNOFF OPEN, every
failure on the open list, five of the six faults caught and header_tracking a listed miss (206 s,
all at once afterwards). The benches' phase took 1,760 s. `supply` read 13.08 / 13.12 / 13.47
CPU-minutes against its 13 and `supply_short` 4.02 against 4 (`bench-rate` in
`signoff/pending`). A second rehearsal, of commit 870ce16 (8514546's code; the README, the open list, the note and
comments changed), 2026-12-24 from 06:09 UTC with nothing else running, took 39 minutes 2 seconds
(2,342 s) with values.csv the same to the last digit, SIGNOFF OPEN, the same five faults caught
(307 s); the machine ran slower: `supply` 13.15 / 13.10 / 14.28, `supply_short` 4.34, `dco_mm`
10.39 / 14.98 / 3.91, `model_cold` 8.53, `model` 8.89 / 8.90 / 9.26, `tdc` 46.90 CPU-minutes
(`bench-rate`). The rehearsal of be3ea6a (the band search's repair and the `model_cold`
bench, the ring before) took 28 minutes 41 seconds; that of 8a842c6 (the bias's second attempt
under mismatch, without `model_cold`) 29 minutes 22 seconds; that of dd0e392, the flat bias with
`dco_mm` added, 28 minutes 40 seconds; earlier ones: 25b3754 in 36.0 minutes (two designing
`loop` runs beside it) and b3a0dfa in 31.7 without `dco_mm`; without the `dco` and `supply`
benches, 97537a7 in 22.4 minutes and 6ef6e17 in 21.7, 601a8ab in 35.0 on a morning's machine
about twice as slow (the harness's own CI run of that session's last commit took 2,883 s, 48
minutes). The netlists, the Verilog-A DCO, the tcltest suite and the printing take the rest.

A rehearsal of commit 9582983 (be3ea6a's figures; the three behavioural-loop benches share one
preparing procedure, the README and a comment changed), 2026-12-24 from 02:18 UTC with nothing else
running, took 36 minutes 41 seconds (2,202 s): every figure the same to the last digit, SIGNOFF
OPEN, the same five faults caught (246 s). The machine ran slower again, as for f9e8734 below:
`supply` 14.83 / 14.51 / 15.89, `supply_short` 4.42, `dco_mm` 8.00 / 3.56 / 3.70, `model` 9.33 /
8.85 / 9.70, `model_cold` 6.91, `tdc` 46.33 CPU-minutes (`bench-rate` in `signoff/pending`).

A rehearsal of commit f9e8734 (8a842c6's code; README, notes and the open list's wording
changed), 2026-12-23 from 19:32 UTC with nothing else running, took 34 minutes 42 seconds (2,082 s)
with the same figures to the last digit, SIGNOFF OPEN, the same five faults caught (200 s). The
machine ran slower: the same benches took 25 to 35 % more CPU (`supply` 15.36 / 14.58 / 16.29,
`supply_short` 4.30, `dco_mm` 8.67 / 3.78 / 3.90, `model` 9.81 / 9.65 / 10.16, `dco` 3.04 to 3.61,
`tdc` 44.00 CPU-minutes), over the budgets of `supply`, `supply_short` and `dco_mm` (`bench-rate` in
`signoff/pending`). The table gives the rehearsal of 8514546.

Each run's wall and CPU time below is the run's own last log line ("bench run time"). It counts
the bench's Tcl, its ngspice and Icarus runs and the decks it ran in the background: the parallel
runner now reaps each deck's shell as it ends, so the line holds the last deck too (for `dco` it
reads 0.1 to 0.8 s over ngspice's own time over the decks, which the bench also prints). "Alone" is
the same bench run by itself or nearly, with the time and load named. The budget is the
architecture's (section "Simulation cost and CI's time"); for `tdcn` and `supply_short` it is the
plan's.

| bench | runs in CI | wall a run (minutes) | CPU a run (CPU-minutes) | measured alone or nearly | budget a run |
|---|---|---|---|---|---|
| dco (nine points) | tt, ss, ff at -40, 25, 125 C | 2.7 to 3.7 | 2.73 to 3.66 | 3.10 to 3.93 with the probe's band 8, beside eight to ten other runs (2026-12-24 from 05:07 UTC); 2.89 to 4.07 on the ring before (rehearsal of be3ea6a); 1.71 to 2.59 on the flat bias, three runs at once (commit 41a2f87); 3.8 to 6.2 on 2026-12-21's machine (docs/notes/dco-bench-cost.md) | 4 |
| dco_mm (14 seeds at tt, 20 and a fixed die at ss, 6 at ff, 125 C; every transistor) | tt; ss, ff at 125 C | 8.9, 12.0, 3.9 | 8.86, 11.98, 3.89 | 9.81, 13.03, 4.64 at once beside six to nine other runs (2026-12-24 from 05:02 UTC); 6.38, 2.70, 2.74 for the bench before (14, 6, 6 seeds, offsets on the bias and header) in the rehearsal of be3ea6a | about 0.65 a deck: 9, 14, 4 (the project's; the architecture names none) |
| model | tt, ss, ff | 8.9, 8.8, 9.5 | 8.84, 8.78, 9.45 | 9.46, 8.95, 9.37 on the ring before (rehearsal of be3ea6a); 9.73, 9.63, 10.17 with bands 0 and 1 and band 0's fine codes read, three at once beside a `model_cold` run (2026-12-24 from 01:15 UTC); 7.46, 7.31, 7.92 with 1.5 ns windows in the rehearsal of dd0e392 | 12 |
| model_cold (FCW 18 from reset) | ss at -40 C | 6.8 | 6.84 | 5.12 on the ring before (rehearsal of be3ea6a); 5.59 alone (2026-12-24 01:09 UTC, the lock process before its repair) | 7 (the project's; the architecture names none for it) |
| supply | tt, ss, ff | 13.1, 13.1, 13.5 | 13.08, 13.12, 13.47 | 12.05, 11.89, 11.96 on the ring before (rehearsal of be3ea6a); 14.83, 14.51, 15.89 for the same in that of 9582983; 11.60, 11.79, 11.65 (commit 301e4ec, three at once, load 3 to 7) | 13: over by up to 3.6 % (`bench-rate`) |
| tdc (seeds 101, 202, 303; two decks at once) | ss | 22.8 | 40.41 | 33.56 in the rehearsal of be3ea6a, 35.50 in that of 8a842c6; 53.5 on the morning's machine (rehearsal of 601a8ab) | 80 |
| tdcn (one deck) | ss | 2.4 | 2.39 | 1.88 in the rehearsal of be3ea6a; 4.10 to 4.83 on the morning's machine at load 1.3 to 2.1 (docs/notes/tdcn-bench-cost.md) | 5 |
| supply_short (two ripple periods) | tt | 4.0 | 4.02 | 3.05 on the ring before (rehearsal of be3ea6a); 3.33 (a copy of commit 301e4ec's design, 22:13 UTC) | 4: over by 0.02 (`bench-rate`) |
| instage | ss, ff | 0.9, 1.4 | 0.86, 1.41 | 1.40 and 1.84 on the morning's machine (docs/notes/instage-bench-cost.md) | 3 |
| cnt | tt, ss, ff | 1.2, 1.1, 1.5 | 1.22, 1.13, 1.55 | 0.91, 0.95, 1.00 on the ring before, whose top was lower (rehearsal of be3ea6a); 1.02 to 1.33 at load 4 to 6 (commit 7c728a0) | 3 |
| logic | once | 0.1 | 0.13 | 0.11 (commit 02b4869, 2026-12-22; docs/notes/logic-bench-cost.md) | 1 |
| faults, all at once | each its row's corners | 206 s for the six | the same | - | 10 a fault |
| **whole CI** | | **33.0** (28.7 for be3ea6a on the ring before; 29.4 for 8a842c6 and 28.7 for dd0e392, without `model_cold`; 31.7 and 36.0 before `dco_mm`) | | | 90 planned, 110 guard, 120 limit |
| `loop`, not in the sign-off | (tt, ss, ff) | - | - | 36.73 at tt (run L5, beside the rehearsal); 36.96, 32.88, 47.38 at tt, ss, ff (L4) on this machine; 69.7 at tt on the morning's machine (L2) | 50: over on the morning's machine (`loop-budget`) |

This machine's rate is not fixed: the `tdc` bench's deck C of the ring before the third attempt
took 12.9 to 13.4 CPU-minutes in the rehearsal of ec82734 at a load of 2 to 3, and 15.8 to 17.4
in the eight-seed run of f2a39f6 at 3 to 6 (docs/notes/tdc-bench-cost.md); the same `tdc` bench
took 72.4 CPU-minutes in the rehearsal of f972e28 and 53.5 in that of 601a8ab, with the same figures to
the last digit. So a busier machine costs more CPU for the same work, and the budgets are read
against the figures taken alone or nearly.

## Limitations

- **One bench stays out of the sign-off for CI's time** (`signoff/pending`, loop-budget): `loop`
  (its deck of 966 FinFETs, 65 reference cycles with the phase step inside the specification's
  64, against 50: 69.7 CPU-minutes at tt in L2 on the morning's machine, and the same deck 34.5 in
  L3, 37.0, 32.9 and 47.4 at tt, ss and ff in L4 and 36.7 at tt in L5 on the afternoon's and
  evening's, which ran it twice as fast; at the slower rate, with R27's contention, the ff run
  alone would pass CI's 120-minute stop: docs/notes/loop-cost.md, loop-ff-cost.md,
  loop-step-inside.md). So CI does not judge the closed transistor loop's rows; their figures
  above come from designing runs.
- **The `tdc` bench runs three of its eight mismatch seeds** in the sign-off: a seed's decks cost
  some 20 CPU-minutes, eight some 175 against the bench's 80 (`tdc-seeds` in `signoff/pending`);
  T8 above gives all eight.
- **The `tdcn` bench's one deck is planned from its own measured line**: any change to the TDC's
  circuit fails it (with the values to put in `tdcn::plan_line`) until the plan is updated, and its
  running sum reads 0.9 to 1.7 steps over the schedules tried, against a limit of 1
  (docs/notes/tdcn-bench-cost.md).
- **The DCO's range under mismatch** is judged over fixed seeds: 14 at tt, 20 at ss and 6 at ff,
  125 C, and one fixed die at ss (the `dco_mm` bench's rows range_mm_*), with 15 mV of threshold
  offset on every transistor of the oscillator. The header's current spreads about 10 % rms (the
  bias's reference and replica); the nominal range keeps about four sigma of it at each end (band
  0 at ss, 125 C 20 % above 4.5 GHz, band 31 at ff, 125 C 28 % below 3.0 GHz), and the weakest seed
  keeps 11 % at the top at ss (5.0066 GHz) and 18 % at the bottom at ff (2.4515 GHz) in the CI rehearsal (docs/notes/dco-top-mismatch.md). A die further out than that is not covered;
  there is no trim. The price of the wider range is the supply TIE at ss (below) and a top of
  8.9 GHz at ff, -40 C, which the counter and the buffers are checked at.
- **Drift after lock**: fine_drift_margin covers 35 mV of supply and 3 C after lock. A larger
  temperature move after lock is not covered: FINE can reach an end, LOCK then drops and the lock
  process starts again from band search.
- **The bias's start**: RSTN must stay low some 35 ns after VDD is in range. The `dco` bench's
  start-up deck releases KICK 33 ns after a 2 ns supply ramp and the ring runs at every point.
  The 35 ns was measured on the bias before the replica loop (docs/notes/supply-ct.md); the
  replica loop's own settling time after a ramp was not measured.
- **The supply TIE at ss** reads 10.437 ps against the limit of 12 (the stretch, 6 ps, is met at
  tt and ff and missed at ss). The 100 MHz ripple is faster than the bias's loop, so the
  supply-compensating sink does not act on it, and the DCO's own sensitivity to its supply at that
  rate, which the fine bank's gates (driven from VDD) carry, weighs more since the range was
  widened with a smaller fixed load (6.396 ps on the ring before: docs/notes/dco-top-mismatch.md).
  A lower-impedance gate drive for the fine bank, or a fixed load that follows the supply the
  other way, is not tried.
- **The planted fault header_tracking is not caught** (`signoff/pending`): tying the bias's
  10 pF Ct to VSS no longer breaks supply_tie_short (7.160 ps against 12), because the replica
  loop carries VBP along with VDD by itself. No fault for the loop's own tracking is planted yet.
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
- **The phase step inside the 64 cycles** (design review R30): preset mode closes the loop at
  cycle 15 and tracks from 16 (the plan's 11 is not reached: KICK, the CKR reset, the crossing and
  pd's divider). The R_R load's phase error, up to half a period by the DCO's phase at the load,
  is slewed out by feed-forward over four cycles, and the step comes at 16. What is left in the
  rows' window is the step's own tail: lock_phase reads 16.32 ps at tt in L4 and 17.99 in L5, and
  14.7 to 19.8 ps over eight load phases in the model on the PTAT bias, little room under 20
  (docs/notes/loop-preset-align.md). In L5 the load's phase error sat at the wrap, and the model
  matched to it slewed the other way: model_agreement read 481 %, a fault of the comparison, open
  (docs/notes/loop-flat-bias-presets.md).
- The reference spur and the phase figures come from noiseless transients with an ideal supply;
  the supply's coupling is the `supply` bench's subject and random jitter the `jitter` bench's
  (not built). Nothing is laid out: wire loads of 0.15 fF on every local net and 1 fF on every
  net between blocks stand in for layout. The netlists CI signs off carry them at 1x; at 2x
  (section "Wire loads doubled") the TDC's step is 5.73 ps at ss, over design review R12's 5 ps,
  so the default scale stays 1 until the ring is resized (`tdc-step-2x`).

## Two commands

On a fresh machine of this project's kind (the EDA tools, the ASAP7 kit and `signoff` come with
it; Debian's tcl and tcllib are installed by the Makefile when missing):

    make model    # the main job: the behavioural loop from reset at the typical corner (blocks
                  # measured in transistors first), lock time and bandwidth at FCW 12, 16 and 18
    make test     # the tests: tcltest of the scripts, then `signoff run signoff/iwagro.toml`

`make model`, `make dco` and `make loop` run their benches through `signoff/iwagro-design.toml`,
the sign-off's configuration with the `loop` bench added, which CI's time keeps out, for designing
runs (`make model` and `make dco` run the sign-off's own `model` and `dco` benches at tt): `make
loop` runs the closed transistor loop at the typical corner (36.73 CPU-minutes in run L5, 69.7 for
an earlier deck on the morning's slower machine, run L2). `make model` takes some 8 CPU-minutes
here. `make tdc` and `make tdcn` run the TDC's benches at ss. CI runs `.ci/run`, which installs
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
| scripts/ | Tcl bench drivers: dco, dco_mm (the range under mismatch), supply (and its short form), tdc, tdcn, instage, cnt, loop, model, logic_tb, blocks, plots, and logic_relock_sweep and gro_drive (designing runs); lib/ (ngspice runner, raw-file reader, measurements, DCO, GRO, supply-TIE, TDC-quantiser and model procedures) |
| tests/ | tcltest suites (`tclsh tests/all.tcl`) and faults/ (patches that signoff plants, each a deliberate test bug) |
| signoff/ | the sign-off configuration (iwagro.toml), the design configuration that adds the `loop` bench for designing runs (iwagro-design.toml), locked limits, open list |
| docs/ | review.md (findings R1 to R31 and the range under mismatch), interfaces.md (ports and timing contracts), notes/ (each design failure: cause and fix), plots/ (PNGs drawn by scripts/plots.tcl and the model bench) |
| doc/ | design_review.rst: the cases of the second review of the plan, with their status |
