# iwagro

iwagro is an all-digital PLL IP that makes the 3.0 to 4.5 GHz clock of a DRAM interface PHY's
command, address and strobe timing from a 250 MHz reference (FCW 12 to 18, loop bandwidth
5 MHz). It is designed at transistor level on ASAP7 FinFETs at 0.7 V (5 % either way, -40 to
125 C), pre-layout on predictive models. Its phase detector is a multi-path gated-ring oscillator
TDC with first-order noise shaping behind a two-flop input stage; its oscillator is a
pseudo-differential four-stage ring with a coarse switched-capacitor band bank, a fine
switched-load bank and a supply-compensating bias. The logic is synthesisable SystemVerilog and
runs inside the ngspice runs through d_cosim.

## Block diagram

```
REFIN -> refbuf --REF--+------------------------> instage <--CKVT--+
                        |                          | EN    | RT      |
                        |                          v       v         |
                        |              gro (31-stage multi-path) -> gro_cnt (CA on P0, CB on P15)
                        |                          | P[30:0]  | CA, CB
                        |   reftime <--RT----------+          |      |
                        |      | CKR                          |      |
                        v      v                              v      |
        logic (rtl/: pd, lockproc, CKR domain; KICK on REF) <---- cnt6 <--CKVC
                        | BAND[4:0]  FINE[7:0]  CAL  KICK             |   (DIVO = CKV/64)
                        v                                            |
           dco_bias --VBP--> dco (4-stage pseudo-differential ring)  |
                                |  OUTP/OUTN                          |
                                +--> ckvbuf --> CKVT, CKVC -----------+
                                +--> outbuf --> CLKOUT (20 fF clock-tree input)
```

## Results

Figures from the sign-off rehearsal run (`signoff run signoff/iwagro.toml` on a clean clone of
commit 970879c, 2026-12-20; logs under that clone's build/signoff/iwagro/), unless the row names
another run. "TDC rerun" is `signoff sim signoff/iwagro.toml tdc --corner ss` alone, after the
rehearsal, with the bench that judges every seed it can (scripts/tdc.tcl as committed since
commit be554f1); in the rehearsal the earlier bench stopped on seed 505 and printed no TDC figure.
"met" and "missed" are against the specification's locked limits; "open" rows are in
`signoff/pending` with their reason.

| requirement (row) | figure | tt | ss | ff | limit | status |
|---|---|---|---|---|---|---|
| output range low (range_low) | dco.f_low_ghz | 2.339 | 2.119 | 2.681 | <= 3.0 GHz | met |
| output range high (range_high) | dco.f_high_ghz | 5.825 | 5.048 | 6.552 | >= 4.5 GHz | met |
| adjacent bands overlap (band_overlap) | dco.overlap_pct | 40.4 | 46.9 | 48.9 | >= 20 % | met |
| locks from preset codes (lock_phase) | loop.phase_pp_ps | 3.28 | - | - | <= 20 ps, tt | met |
| reference spur (ref_spur) | loop.spur_dbc | -70.1 | -79.8 | -76.9 | <= -32 dBc | met |
| analog power at 4 GHz (power_analog) | loop.power_mw | 4.10 | - | - | <= 32 mW, tt | met (logic's share: flow not built) |
| lock point (own row lock_point, R9) | loop.eps | 0.495 | 0.497 | 0.505 | 0.3 to 0.7 | met (row added after the rehearsal; figures from its `loop` runs) |
| TDC: no wrong code within 2 ps (tdc_wrong_codes) | tdc.wrong_codes | - | 221 (TDC rerun) | - | 0, ss, 8 seeds | missed: open |
| TDC: running-sum error (tdc_acc_error) | tdc.acc_err_lsb | - | not printed: seed 505 cannot be judged; 2.5 to 5 steps on five seeds, over 2,000 on two (TDC rerun) | - | <= 1 step, ss, 8 seeds | missed: open |
| TDC step at ss (R12 design target) | tdc.step_ps | - | 3.55 (TDC rerun) | - | <= 5 ps | met |
| fine range holds drift after lock (own row fine_drift_margin, second review case 4) | dco.drift_margin_mhz | +11.9 | +40.7 | -10.6 | >= 0 MHz | missed at ff: open |
| logic's self-checking bench (logic_bench) | logic.failures | 0 (1674 checks) | - | - | 0 | met |
| TDC in-band quantisation noise (tdc_qnoise) | tdc.qnoise_ps | not built | | | <= 0.15 ps | open |
| model agreement, lock time, bandwidth | model.*, loop.model_err_pct | not built | | | | open |
| supply TIE (supply_tie) | supply.tie_pp_ps | not built | | | <= 12 ps | open |
| random jitter (rj) | jitter.rj_ps | not built | | | <= 5 ps | open |
| logic timing, violations, power (flow) | flow.* | not built | | | | open |
| area (reported) | flow.core_area_um2, area.analog_um2 | not built | | | | open |

Other measured figures of the same run (bench `dco`, design targets of the architecture, not rows):
fine step at 4 GHz 0.87 / 1.02 / 0.84 MHz (tt / ss / ff; target 1 MHz, missed at ss by 2 %),
fine range 1.82 / 2.47 / 1.92 band steps (target 1.6), static supply sensitivity of ring and bias
0.41 / 0.89 / 0.83 GHz/V (target 1.7), header drain-source voltage 301 / 222 / 365 mV (R4:
at least 120 mV at ss), DCO, bias and both buffers 4.1 / 4.4 / 4.0 mW, CKV edges 8.5 / 11.9 /
6.7 ps, CLKOUT duty cycle 50.2 / 51.2 / 48.9 %; the ring starts from a supply ramp with no initial
condition at every corner (R6). Closed loop at tt: presets measured by the bench band 11, fine 145, K_DCO 0.872 MHz a code, K_TDC 100.7 GRO steps a DCO period (2.48 ps a step); tracking starts at cycle 9 in the acquisition gear for 16 cycles, the REFIN phase step of 62.5 ps (a quarter period) comes at cycle 12; over the last 32 cycles CLKOUT follows REFIN by 130.9 ps on average, eps 0.490 to 0.510, FINE settles at 149; at ss and ff the same run gives 5.35 and 5.01 ps of phase peak-to-peak (not a row there), eps 0.479 to 0.521 and 0.498 to 0.520. The figures are those of a noiseless transient: no jitter is read from them.

![DCO band tuning curves at tt](docs/plots/dco_tuning_tt.png)

![Closed-loop lock transient at tt](docs/plots/loop_lock_tt.png)

Both plots are drawn by `scripts/plots.tcl` from the logs of the rehearsal run named above
(benches `dco` and `loop`, corner tt).

## Run times

Measured in the rehearsal run on 8 cores with every bench running together: `dco` 9 to 10 minutes a corner; `loop` 55 (ss), 60 (tt) and 67 (ff) minutes, of which 9 minutes of DCO and TDC runs for the presets; `tdc` stopped after 26 minutes on an unjudgeable seed in that run (see below; the rerun with the bench that judges every seed it can took 45 minutes with five decks at once); `logic` 2 s; the whole CI 66 minutes. Of each loop run, the closed-loop transient itself took 51 (tt), 46 (ss) and 57 (ff) minutes on one thread, by the bench's own log; the plan asked for 60 at most (design review R5).

## Limitations of this first cut

- The TDC misses both of its rows at ss with mismatch; this is the first of three recorded
  attempts. Per seed (TDC rerun): five of eight seeds give 1 to 17 wrong codes and 2.5 to 5 steps
  of running-sum error (a gating offset that moves with REF's phase, invalid frozen states:
  docs/notes/tdc-acc-error.md, tdc-freeze-bubbles.md, tdc-code-spread.md); seeds 707 and 808 count
  three to four times too fast, every code wrong, and seed 505 has too few valid states to be
  judged (docs/notes/tdc-ring-modes.md).
  Its two planted faults (tests/faults/instage_bypass.patch, gro_reset.patch) are written but not
  registered, because a fault can only be caught on a row that passes.
- The logic holds the preset codes that the `loop` bench measures at each corner (band, fine code,
  K_DCO and K_TDC): band search, calibration, lock detection, the watchdog and the registers come
  next. The loop gains are alpha_n = 0.082 and rho_n = 1.68e-3 (docs/notes/logic-loop-bandwidth-latency.md).
- The reference spur and the phase figures come from the closed-loop run with an ideal supply and
  no device noise: the coupling of the PHY's digital neighbours through the shared rail is the
  `supply` bench's subject (not built), and random jitter the `jitter` bench's (not built).
- Nothing here is laid out; wire loads of 0.15 fF on every local net and 1 fF on every net between
  blocks stand in for layout. The doubled-load study has not been run.

## Two commands

On a fresh machine of this project's kind (the EDA tools, the ASAP7 kit and `signoff` come with
it; Debian's tcl and tcllib are installed by the Makefile when missing):

    make loop     # the main job: the closed-loop transistor run at the typical corner, with its figures
    make test     # the tests: tcltest of the scripts, then `signoff run signoff/iwagro.toml`

CI runs `.ci/run`, which calls `make test`, prints `signoff/pending` and fails on SIGNOFF FAIL or
ERROR.

## signoff

The project needs `signoff` (`signoff help`), the sign-off command of this workplace: it runs the
benches of `signoff/iwagro.toml` at each corner against the specification's locked limits
(`signoff/iwagro.limits.toml`, an equal copy of the locked file) and plants the faults listed
there. The last line of `signoff run` is its verdict. Only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, where each
row says why; SIGNOFF FAIL or ERROR fails CI.

## Layout of the tree

| folder | what |
|---|---|
| cells/ | leaf cells: xschem schematics and symbols (FinFET symbols nfet.sym, pfet.sym) |
| spice/ | levels above, hand-written SPICE: dco, gro, tdc, cnt6, iwagro_analog (every block), logic (the RTL through d_cosim) |
| rtl/ | the logic: gro_decode, pd, lockproc, iwagro_logic; cosim/ (d_cosim wrapper), tb/ (self-checking bench) |
| bench/ | plain ngspice decks (templates that the scripts fill in) |
| scripts/ | Tcl bench drivers: loop, tdc, dco, logic_tb, blocks, behav; lib/ (ngspice runner, measurements, DCO and GRO procedures) |
| tests/ | tcltest suites (`tclsh tests/all.tcl`) and faults/ (patches planted by signoff) |
| signoff/ | configuration, locked limits, open list |
| docs/ | review.md (findings R1 to R13), notes/ (each design failure: cause and fix), plots/ (PNGs drawn by scripts/plots.tcl) |
| doc/ | design_review.rst: the cases of the second review of the plan that held, with their status |
