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

Unless a row names another run, every figure is from the CI run of commit 7cbf003 (`.ci/run` on a
clean clone, 2026-12-20, 8 cores; logs under that clone's build/signoff/iwagro/), which ran every
bench at every corner of the specification: tt (0.70 V, 25 C), ss (0.665 V, 125 C) and ff
(0.735 V, -40 C), and the range rows at -40, 25 and 125 C at each, with eight mismatch seeds in
the `tdc` and `instage` benches (CI now runs one and two: Run times). The CI rehearsal of commit
0da185c (2026-12-21) printed the same figures to the last digit for every dco, model, cnt and logic
row; the instage bench's two seeds gave 65.54 ps at ss and 83.74 ps at ff, the least of the eight seeds above (seed 101). That rehearsal had not ended when this was written (Run times). "met" and "missed" are against
the specification's locked limits; missed rows and parts not built are in `signoff/pending` with
their reason.

| requirement (row) | figure | tt | ss | ff | limit | status |
|---|---|---|---|---|---|---|
| output range, low end (range_low) | dco.f_low_ghz at -40 / 25 / 125 C | 1.993 / 2.333 / 2.763 | 1.538 / 1.803 / 2.139 | 2.635 / **3.077** / **3.619** | <= 3.0 GHz | missed at ff 25 and 125 C: open (PTAT bias, design review R24) |
| output range, high end (range_high) | dco.f_high_ghz at -40 / 25 / 125 C | 5.387 / 6.000 / 6.565 | **4.325** / 4.789 / 5.176 | 6.778 / 7.554 / 8.268 | >= 4.5 GHz | missed at ss -40 C: open (R24) |
| adjacent bands overlap (band_overlap) | dco.overlap_pct, least of the three temperatures | 58.9 | 47.8 | 73.5 | >= 20 % | met |
| lock time from reset (lock_time) | model.lock_time_us, worst of FCW 12, 16, 18 | 1.202 | 1.202 | 1.202 | <= 2 us | met |
| loop bandwidth (bandwidth) | model.bw_mhz at FCW 12 / 16 / 18 | 5.00 / 5.26 / 4.43 | 5.52 / 4.31 / 4.34 | 4.84 / 4.61 / 5.28 | 3.5 to 6.5 MHz | met |
| locks from preset codes (lock_phase) | loop.phase_pp_ps | 18.97 | (33.04, not a row) | (30.91, not a row) | <= 20 ps, tt | met |
| reference spur (ref_spur) | loop.spur_dbc | -64.25 | -56.26 | -67.23 (run after CI) | <= -32 dBc | met |
| analog power at 4 GHz (power_analog) | loop.power_mw | 4.11 | (4.46, not a row) | - | <= 32 mW, tt | met (the logic's share: flow not built) |
| model against transistors (model_agreement) | loop.model_err_pct | 10.0 | 13.1 | 13.1 (run after CI) | <= 20 % | met |
| TDC: no wrong code (tdc_wrong_codes) | tdc.wrong_codes, worst of 8 seeds | - | **24** | - | 0, ss | missed: open (attempt 2 of 3) |
| TDC: running-sum error (tdc_acc_error) | tdc.acc_err_lsb, worst of 8 seeds | - | **4** | - | <= 1 step, ss | missed: open (attempt 2 of 3) |
| TDC in-band quantisation noise (tdc_qnoise) | tdc.qnoise_ps, worst of 8 seeds | - | 0.120 | - | <= 0.15 ps, ss | met |
| logic's self-checking bench (logic_bench) | logic.failures | 0 (15,710 checks) | - | - | 0 | met |
| supply TIE (supply_tie) | supply.tie_pp_ps | not built | | | <= 12 ps | open (next issue) |
| random jitter (rj) | jitter.rj_ps | not built | | | <= 5 ps | open |
| logic timing, violations, power (flow) | flow.* | not built | | | | open |
| area (reported) | flow.core_area_um2, area.analog_um2 | not built | | | | open |

The project's own rows (cases of the design reviews):

| own row | figure | tt | ss | ff | limit | status |
|---|---|---|---|---|---|---|
| fine range holds the drift after lock (fine_drift_margin, second review case 4) | dco.drift_margin_mhz at -40 / 25 / 125 C | 58.6 / 70.6 / 78.4 | 36.4 / 55.5 / 60.9 | 106.5 / 101.0 / 94.3 | >= 0 MHz | met |
| counter offset constant over RT phases (cnt_offset_spread, R20) | cnt.offset_spread | 0 | 0 | 0 | 0 | met |
| REF's margin at flop 1 in the closed loop (ref_margin_loop, R19) | loop.ref_margin_ps | 110.7 | 106.8 | 106.4 (run after CI) | >= 25 ps | met |
| REF's margin at flop 1 at 4.5 GHz, 8 seeds (ref_margin, R19) | instage.ref_margin_ps | - | 65.5 | 83.7 | >= 25 ps, ss and ff | met |

Planted faults (each a patch that signoff applies to a copy; its first lines say it is a deliberate
test bug): counter_offset_left_in (fails logic_bench), kdco_bypass (gain normalisation bypassed;
fails bandwidth at every corner), cnt_offset_varies (fails cnt_offset_spread): in the CI run the first and the last were caught; kdco_bypass was not, because the model bench stopped when the faulted loop relocked under its bandwidth tones instead of printing a bandwidth out of the row (docs/notes/model-bandwidth-amplitude.md); the bench now measures such a loop with smaller tones, and the faulted bench then gives 2.05, 2.02 and 3.01 MHz at tt, ss and ff (runs of the patched copy, named in that note), out of the row at every corner.
The TDC's two faults (instage bypass, GRO reset) are written but not registered while the TDC rows
fail without them.

Other measured figures: the DCO's fine step 0.60 to 0.73 MHz at 4 GHz at tt (-40 to 125 C),
fine range 2.7 to 2.9 band steps, header drain-source voltage 280 to 321 mV (R4 asks at least
120 mV at ss; 224 mV or more at all nine points), static supply gain 0.06 to 0.64 GHz/V at tt; the
counter's settle margin at CKR 74.9 / 67.3 / 56.0 ps and RT's slack 68.8 / 87.3 / 54.6 ps
(tt / ss / ff; `cnt`); the model's drift run (35 mV over 1 us, design review R8) at FCW 18 (tt, ss)
and 16 (ff) keeps LOCK, with the largest phase error 0.130, 0.114 and 0.250 period (ff at the
loss-of-lock threshold itself). The spur and phase figures are those of a noiseless transient with
an ideal supply: no jitter is read from them.

![DCO band tuning curves at tt](docs/plots/dco_tuning_tt.png)

![Closed transistor loop at tt: lock transient](docs/plots/loop_lock_tt.png)

![REF step at cycle 64: transistors against the model, tt](docs/plots/loop_step_tt.png)

![Lock from reset in the behavioural model at tt](docs/plots/model_lock_tt.png)

![Closed-loop response of the model at tt](docs/plots/model_response_tt.png)

The tuning plot is drawn by `scripts/plots.tcl tuning` from `signoff sim signoff/iwagro.toml dco
--corner tt` (tree of commit 7f2a816, 2026-12-20, 25 C); the lock transient by `scripts/plots.tcl
lock` from the CI run's `loop` at tt; the step plot and the two model plots are the CI run's own
(benches `loop` and `model` at tt, commit 7cbf003).

## The behavioural model against the transistors

The `model` bench measures the blocks in transistors at the corner (the DCO's band table, fine
and supply gains; the TDC's step, offset and bow) and runs the loop with a Verilog-A DCO, the
fitted SystemVerilog TDC quantiser and the same logic through d_cosim, from reset. In the CI run it
simulated 56 to 66 ns of loop a wall second on a loaded machine (19.3 us of loop a corner); the
transistor loop (`loop`) simulated 328 ns in 5,547 s at tt, 0.059 ns a wall second: the model is
some 1,100 times faster. The `loop` bench compares them on a REF step of 0.2 DCO period after the shift to
tracking (row model_agreement).

## Run times

The CI rehearsal of commit 0da185c (`.ci/run` on a clean clone, 2026-12-21, 8 cores, every bench
at once; two `tdc` seeds), as far as it had run when this was written (minute 73 of it): the loop's transient at ff, CI's longest chain, stood at 161 ns of 329 at minute 66 and 197 ns at minute 76 (about 3.5 ns a minute), so that rehearsal will end near minute 115 to 120, over the 100 planned and close to CI's 120 (`ci-time` in `signoff/pending`). The committed setting runs one `tdc` seed, not two, and was not rehearsed whole.

| bench | corners | time a corner (wall, in that rehearsal) | alone |
|---|---|---|---|
| dco | 3 corners x 3 temperatures | 8 to 13 minutes a point (482 to 759 s), the first eight at once | about 7 minutes a point (404 to 418 s at tt, three points at once) |
| model | tt, ss, ff | 8.4 to 8.9 minutes | 4 minutes (tt, 244 s) |
| loop | tt, ss, ff | the transients started at minutes 16.5 to 17; at minute 46 they stood at 129, 145 and 96 ns of 329 (tt, ss, ff: 4.5, 5.0 and 3.2 ns a minute) | transient 54 minutes at tt (3 ps) with the other loops and benches beside it (2026-12-20); 67 at ff (2 ps) at load 4 to 8 (docs/notes/loop-ff-timestep.md) |
| tdc | ss | run 1's four decks a seed ended at minutes 39 to 62; run 2 was running at minute 66 | about 53 minutes of one core a seed (387 cycles at 8.2 s, docs/notes/tdc-ci-cost.md) |
| instage | ss, ff | 23 minutes (ss, two seeds, one deck at a time) | - |
| cnt | tt, ss, ff | 6.3 to 6.7 minutes | 5 minutes (tt) |
| logic | once | 47 s of Icarus | 29 s |


This machine is bound by its memory more than by its cores: one TDC deck alone runs a reference
cycle in 8.2 s, eight at once take 1.6 times as long each, sixteen at once 3 times
(docs/notes/tdc-ci-cost.md). To fit CI's 120 minutes the `tdc` bench runs one of its eight
mismatch seeds and the `instage` bench two (listed in `signoff/pending`), their decks at a lower
priority and few at a time; the loop at ff (a 2 ps step, about 50 minutes of one core alone) is
the longest chain.

## Limitations

- **Output range at the temperature ends** (design review R24): the DCO's bias is proportional to
  absolute temperature, so at a fixed code the ring runs 20 to 22 % faster at 125 C than at
  -40 C. range_high misses at ss -40 C (4.325 GHz) and range_low at ff 25 C and 125 C (3.077 and
  3.619 GHz). A bias flat over temperature, redesigned with the `supply` bench (R25), is the next
  issue's; docs/notes/dco-range-temperature.md sizes what it must do.
- **The DCO's bias under mismatch**: with 15 mV of threshold offset on every device, two of eight
  seeds leave the bias's point (0.25 and 6.88 GHz against 4.02 GHz at tt; docs/notes/dco-bias-mismatch.md).
  No row judges it yet; the bias redesign must.
- **The TDC** (attempt 2 of 3 for both of its rows): every ring edge is now counted, the
  two counters agree and no seed runs fast, but codes two steps from the ideal remain and the
  running-sum error is 2 to 4 steps (limit 1): the two-step codes follow the ring's read nonlinearity under 15 mV of mismatch on every device (docs/notes/tdc-ring-inl.md: INL 0.55 to 1.3 steps peak to peak by seed, about 4 ps whatever the skip): a code is the difference of two reads, so it can lie up to the nonlinearity's span plus a quantisation step from the line. The bench now prints, for each code more than a step off, its error against f(end) - f(start) of the nonlinearity it fits; that line was first printed in a designing run (seed 101, four conversions a point), where two of three such codes came within a step of it, and is printed in every CI run. The calibration K = G(2) - G(1) is within
  1.49 % of the free run on eight seeds (the review asked 1 %). The two planted TDC faults are
  written but not registered.
- **The `tdc` bench's cost**: at the product's timing a seed costs about 53 minutes of one core
  (387 reference cycles of some 1,050 time points; docs/notes/tdc-sim-cost.md), five times the plan.
  CI runs one of the eight mismatch seeds of the design review (and the `instage` bench two of its
  eight): a skip, listed in `signoff/pending` with the eight-seed figures of the CI run of commit
  7cbf003 (docs/notes/tdc-ci-cost.md). The TDC's two planted faults could not be rerun within CI
  even if their rows passed.
- **Supply drift at ff**: the model's drift run (35 mV over 1 us after lock, design review R8)
  takes the phase error to 0.250 period, the loss-of-lock threshold itself; LOCK held in the CI
  run, with no room.
- **lock_phase at tt** is met with little room (18.97 ps of 20): the 32 judged cycles still carry
  the acquisition's tail (docs/notes/loop-late-close.md).
- **The logic** reads a ring counter that is one count behind unchecked when the state lies near
  the other counter's edge (docs/notes/logic-cb-lag-near-edge.md); LOL and a relock follow.
- **The closed loop at ff** runs with a 2 ps largest step (1.5 times the points of 3 ps): at 3 ps
  its transient ends on its time step at 6.5 ns, where flop 1's master latch flips within three
  steps at -40 C, a Newton failure that ngspice with the kit's OSDI model cannot recover from
  (docs/notes/loop-ff-timestep.md, docs/notes/tdc-ci-cost.md).
- The reference spur and the phase figures come from noiseless transients with an ideal supply;
  the supply's coupling is the `supply` bench's subject and random jitter the `jitter` bench's
  (neither built). Nothing is laid out: wire loads of 0.15 fF on every local net and 1 fF on every
  net between blocks stand in for layout; the doubled-load study is the next issue's.

## Two commands

On a fresh machine of this project's kind (the EDA tools, the ASAP7 kit and `signoff` come with
it; Debian's tcl and tcllib are installed by the Makefile when missing):

    make model    # the main job: the behavioural loop from reset at the typical corner (blocks
                  # measured in transistors first), lock time and bandwidth at FCW 12, 16 and 18
    make test     # the tests: tcltest of the scripts, then `signoff run signoff/iwagro.toml`

`make loop` runs the closed transistor loop at the typical corner (about an hour on one core
alone). CI runs `.ci/run`, which installs what it uses, calls `make test`, prints
`signoff/pending` and fails on SIGNOFF FAIL or ERROR.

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
| scripts/ | Tcl bench drivers: dco, tdc, instage, cnt, loop, model, logic_tb, blocks, plots; lib/ (ngspice runner, raw-file reader, measurements, DCO, GRO, TDC-quantiser and model procedures) |
| tests/ | tcltest suites (`tclsh tests/all.tcl`) and faults/ (patches that signoff plants, each a deliberate test bug) |
| signoff/ | configuration, locked limits, open list |
| docs/ | review.md (findings R1 to R25), interfaces.md (ports and timing contracts), notes/ (each design failure: cause and fix), plots/ (PNGs drawn by scripts/plots.tcl and the model bench) |
| doc/ | design_review.rst: the cases of the second review of the plan, with their status |
