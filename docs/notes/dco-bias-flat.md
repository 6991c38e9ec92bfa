# DCO bias flat over temperature (design review R24): attempt 1

**Aim.** The range rows (3.0 to 4.5 GHz, bands overlapping by 20 %) at every corner at -40, 25 and
125 C. With the PTAT bias they missed at ss -40 C (f_high 4.325 GHz) and at ff 25 and 125 C
(f_low 3.077 and 3.619 GHz): the DCO's range note, "DCO range at the nine points of the range
rows".

**What the ring needs** (the note "DCO: the ring at a fixed current over temperature"): at a fixed
current the ring is 6 to 11 % *slower* at 125 C than at -40 C, so the frequency is held by a
header current that rises 10 % (band 31) to 25 % (band 0) over -40 to 125 C; the PTAT bias gave
+75 %. Taken: about +20 %, which leaves f_low (band 31) a few per cent faster hot and f_high
(band 0) a few per cent slower hot; the two ends are then balanced by the band span.

**Design** (cells/dco_bias.sch and cells/dco_band.sch; commits d38bdcc and 41a2f87; device
comments give each size's reason):
1. *A Vgs/R share beside the PTAT share, open loop.* Two more self-cascode copies of the core
   current (M14/M15 and M17/M18, as M5/M6). The first feeds nd, where a diode Md (M16, 30 fins)
   and R2 (8 kOhm) share it; the second feeds nx, from which Mo (M19, Md's size on Md's gate)
   takes Md's current out again, so that nx's diode Mx (M20) carries the core current less Md's:
   exactly Vgs(Md)/R2 (41 uA of the 59 uA copy at tt, 25 C; nd 0.32 to 0.34 V at every corner and
   temperature, so this share is nearly flat). A self-cascode sink M21/M22 (202/808 fins) copies
   it into the VBP diode beside the PTAT sink M10/M13, cut from 260/1040 to 47/188 fins: 149 and
   33 uA at tt, 25 C (182 uA, 5.2 mA in the header; DC, the header's four slices as one device
   into a rail held at 0.40 V). Into 70 Ohm in place of the ring the header current rises 19.6 to
   19.9 % from -40 to 125 C at tt, ss and ff (DC). The share has no loop of its own, so it has no
   operating point of its own: it is zero exactly when the multiplier is, and the multiplier's
   start-up (M7 to M9, unchanged) is the only one. That is what the first CTAT attempt of the note
   "DCO: temperature coefficient from the PTAT bias" lacked: its resistor across the multiplier's
   diode made a low-current point inside the loop, held by the start-up itself. Rebuilt here by a
   DC temperature sweep at tt from the operating point at -40 C (hand decks, cells of 972cf30 with
   R2 of 5, 10 or 20 kOhm across M1 and R1 of 0.6, 0.9 or 1.15 kOhm, the header's four slices as
   one device into a rail held at 0.42 V; 20:42 UTC): at -40 C all nine variants sat at 0.18 to
   0.25 mA of header current with ns at 0.31 to 0.43 V (the start-up half on), and six of them
   stayed there at 42.5 C.
2. *Wider bands.* The flat bias leaves the process spread: ff runs fastest (the resistor's -15 %
   raises the current 18 % and the capacitors' -15 % lower the load). With the bias alone f_low
   at ff 125 C read 3.23 GHz (hand deck, 10 fF unit); the unit went from 10 to 12 fF (12, 24, 48,
   96, 192 fF a node; the 95 fF fixed load as it was), and the whole output branch was scaled by
   0.94 to balance f_high at ss against f_low at ff (hand decks: 2.960 GHz at ff 125 C with the
   unscaled branch, 2.845 scaled).
3. *The band switches scaled with the unit* (commit 41a2f87): 4, 7, 14, 29, 58 fins (3, 6, 12, 24,
   48 before), Ron x C back to about 4 ps. With 3 fins for 12 fF the switched capacitors' share
   of the supply gain was negative enough to flip the static Kvdd at tt to -0.36 GHz/V
   (0.28 before): with one part changed at a time, the new bias with the old bands read -0.15 and
   the old bias with the new bands +0.08 (hand decks, tt, 25 C). Scaled: -0.15 (below). f_high at
   ss moved by -0.1 % (hand decks) and f_low at ff 125 C by -2.3 % (the bench: 2.8458 to
   2.7814 GHz; the switches make the units more effective).

**Runs.** `signoff sim signoff/iwagro-design.toml dco --corner C --at temp=T --out
/tmp/bias_runs/b_C_T` at all nine points on commit 41a2f87 (2026-12-22 21:07 to 21:16 UTC, three
points at a time, beside two to three ngspice runs of other sessions on the 8 cores, load 3 to
4.5); the same at commit d38bdcc (3-fin switches, folders /tmp/bias_runs/a1_C_T, 20:52 to
21:02 UTC): every row met there too. The commit after 41a2f87 changes only device comments (the
netlist is the same). CPU: ngspice's "Total elapsed time" summed over the bench's five decks
(probe, range, two drift decks, start-up).

**Before** (the DCO's range note: the bench at commit 56b9228, nine points, PTAT bias, 10 fF unit;
the ss -40 C point rerun here on 972cf30, `--out /tmp/bias_runs/base_ss_m40`, 20:33 UTC: f_high
4.3254, f_low 1.5384 GHz, overlap 47.17 %, drift margin 40.59 MHz, as the bench-cost note's run
of commit 339e94c, in 109.4 s of ngspice for 23,289 points; that note had 230.5 s for the same
points the day before: this machine runs about twice as fast today):

| point | f_low GHz | f_high GHz | overlap % | drift margin MHz | header Vds mV | power mW | bench s |
|---|---|---|---|---|---|---|---|
| tt -40 C | 1.9928 | 5.3869 | 58.9 | +58.6 | 321 | 3.18 | 467 |
| tt 25 C | 2.3331 | 6.0004 | 60.5 | +70.6 | 301 | 4.07 | 526 |
| tt 125 C | 2.7632 | 6.5651 | 60.3 | +78.4 | 280 | 5.50 | 437 |
| ss -40 C | 1.5384 | **4.3246** | 47.8 | +36.4 | 267 | 2.62 | 417 |
| ss 25 C | 1.8030 | 4.7886 | 49.7 | +55.5 | 245 | 3.35 | 395 |
| ss 125 C | 2.1389 | 5.1764 | 51.4 | +60.9 | 224 | 4.43 | 381 |
| ff -40 C | 2.6345 | 6.7778 | 73.5 | +106.5 | 365 | 3.96 | 438 |
| ff 25 C | **3.0771** | 7.5543 | 73.6 | +101.0 | 346 | 5.07 | 408 |
| ff 125 C | **3.6193** | 8.2683 | 74.5 | +94.3 | 323 | 6.88 | 412 |

**After** (commit 41a2f87; every row met at every point: range_low, range_high, band_overlap,
fine_drift_margin):

| point | f_low GHz | f_high GHz | overlap % | bands meeting 3.0-4.5 | band at 4 GHz | band step MHz | fine range, band steps | drift margin MHz | header Vds mV | power mW | start-up GHz | ngspice s (CPU-min) | time points |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 1.9785 | 5.9263 | 49.50 | 5 to 17 | 8 | 154.7 | 2.31 | 75.38 | 305.5 | 3.781 | 5.570 | 142.2 (2.37) | 26,522 |
| tt 25 C | 2.0486 | 5.9573 | 49.04 | 5 to 18 | 9 | 136.2 | 2.48 | 93.87 | 302.3 | 4.106 | 5.622 | 126.4 (2.11) | 26,939 |
| tt 125 C | 2.1131 | 5.8947 | 50.85 | 6 to 19 | 10 | 138.9 | 2.35 | 92.73 | 309.7 | 4.544 | 5.583 | 134.3 (2.24) | 26,960 |
| ss -40 C | 1.5311 | 4.7882 | 35.54 | 0 to 10 | 3 | 158.5 | 2.04 | 69.17 | 250.9 | 3.129 | 4.405 | 102.8 (1.71) | 24,201 |
| ss 25 C | 1.5873 | 4.7992 | 38.07 | 0 to 11 | 4 | 161.8 | 1.89 | 69.74 | 243.0 | 3.417 | 4.494 | 111.1 (1.85) | 24,679 |
| ss 125 C | 1.6372 | 4.7318 | 42.62 | 0 to 12 | 4 | 146.0 | 2.06 | 69.77 | 246.0 | 3.769 | 4.469 | 128.7 (2.15) | 25,186 |
| ff -40 C | 2.6148 | 7.4006 | 67.02 | 10 to 27 | 15 | 129.1 | 3.03 | 114.60 | 350.4 | 4.649 | 6.834 | 155.2 (2.59) | 26,827 |
| ff 25 C | 2.7025 | 7.4393 | 67.19 | 11 to 29 | 16 | 114.7 | 3.25 | 110.71 | 348.6 | 5.020 | 6.901 | 145.1 (2.42) | 27,304 |
| ff 125 C | 2.7814 | 7.3574 | 66.35 | 12 to 30 | 17 | 105.3 | 3.42 | 117.98 | 358.3 | 5.631 | 6.861 | 124.1 (2.07) | 26,627 |

Columns as the bench prints them: power is the supply's (DCO, bias, both buffers) at the band
nearest 4 GHz, mid fine; the fine range in band steps is that band's fine-0 to fine-511 span over
its band step; start-up is the ring's frequency at band 0 after the 2 ns supply ramp with no
initial condition and KICK's release (R6). Margins: f_high 4.7318 GHz at ss 125 C (+5.2 %), f_low
2.7814 GHz at ff 125 C (-7.3 %), overlap 35.5 % at ss -40 C (between bands 7 and 8, the band
code's carry from 0111 to 1000; 44.1 % with 3-fin switches), the fine range 1.89 band steps at
ss 25 C (at least 1.6), drift margin 69.2 MHz. The header keeps 243 mV or more (R4: 120 mV at
ss).

**Temperature.** f_high moves -0.5 %, -1.2 % and -0.6 % from -40 to 125 C at tt, ss and ff
(+21.9, +19.7, +22.0 % before); f_low +6.8, +6.9 and +6.4 % (+38.7, +39.0, +37.4 % before). The
band nearest 4 GHz moves by two codes over -40 to 125 C at each corner (8 to 10 at tt; 7 to 17
before), so a lock made cold stays two bands from where a hot start would search. The fine gain
at that band (its fine range over 511) is 0.70, 0.66, 0.64 MHz a code at tt, 0.63, 0.60, 0.59 at
ss, 0.77, 0.73, 0.70 at ff: it falls 7 to 9 % from -40 to 125 C at a corner, where the DCO's
range note read 17 % at tt, 13 % at ss and 28 % at ff (its "fine step" column, a like figure); K_DCO, and the loop's
bandwidth before normalisation, follow.

**Start-up** (R6; hand decks, the bias with the four header slices as one device into 70 Ohm in
place of the ring; cells of commit d38bdcc, whose bias is 41a2f87's; 20:51 UTC): at all nine
points, a DC sweep of VDD from 0 to the corner's supply in 5 mV steps (each point from the one
before, so a low-current branch would be followed), a 1 us supply ramp and a 2 ns ramp with no
initial condition all end on the same operating point, within 0.1 % (header 4.24 to 6.68 mA, ns
14 to 25 mV, the start-up off). The bench's start-up deck ran at all nine points (table).

**Static supply gain** (hand decks: band nearest 4 GHz, fine 128, VDD +-10 mV, 9 ns runs read
from 5.4 ns; 21:04 to 21:20 UTC). 41a2f87: -0.154, -0.185, +0.023 GHz/V at tt, ss, ff 25 C;
+0.051 and -0.235 at tt -40 and 125 C; +0.022 and +0.140 at ss -40 and 125 C; +0.227 and -0.057
at ff -40 and 125 C. The landed design read the same way: +0.282, +0.415, +0.423 at 25 C, 0.758
at ss -40 C and 0.210 at ff 125 C (its `model`-bench figures, the DCO's range note: 0.29, 0.49,
0.46, 0.86, 0.25). The header's current moves 0.27 % for 10 mV against 0.44 % before (DC, tt,
25 C, rail held at 0.40 V). The 100 MHz figure (R25) is the `supply` bench's, not run here.

**Power.** 3.13 to 5.63 mW (DCO, bias, both buffers, at the band nearest 4 GHz) against 2.62 to
6.88 before; within the DCO's 10 mW with bias. The bias itself draws 0.33 to 0.63 mA (0.22 to
0.51 before; hand decks at ss -40 C and ff 125 C).

**The counter's reach.** The DCO's fastest point is now ff 25 C, 7.4393 GHz (band 0, fine 511;
7.4006 at -40 C, 7.3574 at 125 C), against 8.2683 GHz at ff 125 C before: the counter must count
to 8.93 GHz (1.2 x), not 9.92.

**The loop's model on this design** (`signoff sim signoff/iwagro.toml model --corner C --out
/tmp/bias_runs/model_C` at tt, ss and ff, commit 1d26b3b (the design of 41a2f87), 2026-12-22 21:26
to 21:36 UTC, three at once; the logic's corners: ss at 125 C, ff at -40 C): lock_time 1.2015 to
1.202 us and bandwidth 4.61 to 5.01 MHz at tt, 4.45 to 4.94 at ss, 4.79 to 4.92 at ff, every row
met. The DCO's supply gain as that bench reads it (bands 8 and 24, +20 mV) is -0.0081, -0.0697 and
+0.0779 per volt at tt, ss and ff (-0.032, -0.279, +0.311 GHz/V at 4 GHz), against 0.090, 0.093
and 0.188 before (the project's open item on the model's drift run at ff); the R8 drift run (35 mV
over 250 cycles after lock) now holds LOCK at all three, ff included (FINE +13.2 codes against
+13.5 predicted, largest phase error 0.123 period), where it lost lock and relocked before. At
FCW 18 the ss corner locks in band 0 at fine 187 (4.5 GHz at 125 C is 5 % under that band's top).

**Not done, and open.**
- *Mismatch.* A DC look (hand decks, 21:14 UTC: tt, the bias's devices only with delvtrand
  agauss 15 mV sigma, seeds 101 to 808, the header's four slices as one device without offset,
  rail held at 0.40 V): the header current at 42.5 C spans 1.66 to 18.37 mA over the eight seeds
  (nominal 5.31), against 0.23 to 12.97 mA for the landed bias (nominal 5.61); from -40 to 125 C
  a seed's current moves by -37 % (seed 606) to +27 % (seed 808) with the new bias, and seed 202
  sits at 0.55 mA at -40 C (3.14 at 125 C), as the landed bias's seed 202 does at 0.02 mA (the
  mismatch note's low point; which devices take it there has not been run). Both are
  out of any range plan; the Vgs/R share's subtraction (Md's copy out of nx) widens it, and every mirror in weak inversion (M1 to M10, Md to Mo, Mx to M21,
  the VBP diode to the header) turns 15 mV into tens of per cent. The note "DCO bias: with 15 mV
  of threshold mismatch it leaves its operating point" stands; mirrors in strong inversion (fewer
  fins, longer) or a trimmed current are the next step. No row judges it.
- The `supply` bench (R25) and the `loop` bench were not run on this design.
- The start-up was judged at nominal devices only.
