# model: the bench one deck at a time, and what its CPU-minutes go to

**Seen.** Design review R29 asks every bench run at several points to run one deck at a time; the
`model` bench ran its three block decks side by side, then its three FCWs side by side. One deck
at a time, `signoff sim signoff/iwagro.toml model --corner tt` (2026-12-21 10:37 to 10:55, run
folder build/signoff/iwagro.sim.model/spec/model/tt, the machine carrying other helpers' benches:
load average 4.6 to 6.6 on 8 cores) printed the same figures as the side-by-side bench did at tt
(README Results: lock time 1.202 us at FCW 12, 16 and 18; bandwidth 5.00, 5.26, 4.43 MHz), to the
bench's own digits lock_time_us 1.2020, 1.2016, 1.2015 and bw_mhz 4.9960, 5.2553, 4.4267. Its
CPU (user and system of `signoff sim` and every child, `/usr/bin/time -v`): 946 + 64 s, 16.8
minutes, against the budget of 12 (the architecture, section "Simulation cost and CI's time").

**Where it goes** (CPU seconds of each ngspice run, read from /proc every 5 s, so each up to 5 s
short; the load average beside each):

| deck | CPU s | load |
|---|---|---|
| DCO: 19 segments (bands, fine codes), 40.2 ns at 2.27 ps | 189 | 4.6 |
| DCO: two bands at VDD + 20 mV (supply gain) | 53 | 4.8 |
| TDC: 25 conversions, 36.3 ns at 2 ps | 302 | 5.3 |
| behavioural loop, FCW 12 (5.24 us, 316,654 points at 20 ps) | 111 | 4.7 |
| behavioural loop, FCW 16 | 123 | 6.1 |
| behavioural loop, FCW 18 | 127 | 6.5 |
| drift run (design review R8), FCW 18 | 78 | 6.2 |
| Tcl, Icarus compiles, plots (the rest of the 1,010 s) | about 27 | |

Block measurements are 544 s of the 1,010; the behavioural loop's cost is its points (about 0.35
ms each, the d_cosim instance handing over to Icarus twice a point: 2.49 million voluntary context
switches in the bench).

**Tried and not taken** (each at tt, development runs in /tmp/loopdev, compared with the run above):
- *The TDC deck without the idle slot between its four windows* (25 slots instead of 29, 14 % less
  simulated time): 277 s of CPU at load 5.0 against 302 at 5.3, and one conversion of the window of
  475 ps read a code one step higher (mean 159.3333 against 159.1667), so the fit moved: step
  3.0660 ps against 3.0733, offset 11.695 against 12.647 ps. The presets that the `loop` bench takes
  from the same deck (K_TDC) would have moved with it. Reverted.
- *The TDC deck with the `tdc` bench's time step* (2 ps forced by a sinusoid while the ring runs,
  chgtol 1e-17 C and 100 ps elsewhere): 146 s of CPU for the first 13 ns of 36 (on course for about
  400 s, more than the 302 s of 2 ps throughout, since the ring's windows fill most of each 1.25 ns
  slot). Stopped.
- *The behavioural loop at a largest step of 40 ps instead of 20* (FCW 16, the same blocks): 67 s of
  CPU against 123, lock time 1.2016 us (the same) but bandwidth 5.3112 MHz against 5.2553 (+1.1 %):
  the step bounds when the logic sees RT and CKR, so it adds loop latency. The figure would move; not
  taken. The same difference says the 20 ps figure itself carries an error of that order, which the
  lead may want to look at (a smaller step, or RT and CKR placed on their phase thresholds).

**At ss** (`signoff sim signoff/iwagro.toml model --corner ss --out build/signoff/model-ss`,
2026-12-21 12:46 to 13:01, load 6.0 to 6.4): lock_time_us 1.2020, 1.2016, 1.2015 and bw_mhz 5.5215,
4.3089, 4.3409 (README Results from the side-by-side bench: 1.202; 5.52, 4.31, 4.34); 813 + 54 s
of CPU, 14.5 minutes (DCO 147 and 34 s, TDC 232 s, FCW 12, 16, 18: 115, 122, 115 s, drift 73 s).

**At tt again, the machine quieter** (`--out build/signoff/model-tt2`, 2026-12-21 13:01 to 13:21,
load 2.1 to 5.5): the same figures to the last digit; 1,019 + 66 s of CPU, 18.1 minutes (DCO 229
and 45 s, TDC 324 s, FCW 12, 16, 18: 124, 117, 135 s, drift 84 s).

**How far these figures are from "alone".** CPU seconds on this machine vary with what runs
beside them, and not only with the load average: the same DCO deck at tt took 189 s at load 4.6
and 229 s at load 2.6 to 3.3 (build/signoff/model-tt2), and the TDC deck 302 s at 5.3 and 324 s at 2.3 to 3.2;
the ff DCO deck took 214, 231 and 127 s in three `loop` runs at loads 4.7 to 8.3. The figures above are each one run's, with its load.

**Outcome.** One deck at a time, with the same figures to the bench's printed digits at tt and ss;
14.5 to 18.1 CPU-minutes a run on this machine, over the budget of 12. The block decks (DCO and
TDC, 410 to 544 s) and the four behavioural runs (about 0.35 ms a point at a 20 ps largest step)
each hold about half; neither can be cut here without moving a figure (above).

**Measured again** (2026-12-22, `signoff sim signoff/iwagro-design.toml model --corner C`, two or
three runs at once on 8 cores, the bench as it stands with every deck and the drift run): 10.64
CPU-minutes at tt (commit 0c86175, 05:03 UTC), 9.97 at ss and 10.83 at ff (same commit, 05:11 to
05:33 UTC); 10.71 at tt on commit 2935911 (05:11 UTC). The two commits print the same figures to
the last digit at tt (lock_time_us 1.2020 / 1.2016 / 1.2015, bw_mhz 5.0095 / 5.4844 / 4.5248), so
neither the logic's R15 change (pd) nor preset mode's change touches the full lock sequence here.
The bench has not changed since the 18.1 above; what has is the TDC, whose ring of the third attempt
(docs/notes/tdc-freeze-isolation.md) the bench's TDC deck measures, and the machine's load (the
per-deck times were not read this time: not traced further). Within the budget of 12 at every
corner, so the bench is back in the sign-off (signoff/iwagro.toml). The bandwidth moved with the
TDC (5.2553 to 5.4844 MHz at FCW 16 at tt): the model fits the TDC it measures.
