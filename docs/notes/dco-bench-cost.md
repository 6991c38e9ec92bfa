# dco bench: what a point costs, and what a leaner sweep must keep

**Task.** The `dco` bench runs at nine points (tt, ss, ff at -40, 25 and 125 C; design review
R24, R31) and is budgeted at 4 CPU-minutes a point, one deck at a time (R29; the architecture,
section "Simulation cost and CI's time"). As landed (commit 372bd6a) it cost 10.7 a point at ff,
125 C (the issue's figures: band sweep 5.5, fine curve 1.7, Kvdd 1.2, carry 1.0, drift 0.7,
start-up 0.6) and ran its two supply-gain and two drift decks side by side.

**The landed range decks, run here.** A copy of the landed script that stops after the range
figures (build/work/old, run through signoff with a copy of the configuration,
`signoff sim signoff/tmp_old.toml dco --corner ff --at temp=125` and `--corner ss --at temp=-40`,
2026-12-21 10:37 and 10:48 UTC):

| point | probe: points, s | sweep: points, s | load (uptime) | f_low GHz | f_high GHz | overlap % |
|---|---|---|---|---|---|---|
| ff 125 C | 7,961, 83.8 | 38,913, 404.2 | 4.6 | 3.6193 | 8.2683 | 74.47 |
| ss -40 C | 7,961, 82.3 | 46,964, 489.0 | 5.4 | 1.5384 | 4.3246 | 47.76 |

**What a point costs.** Every deck steps at its largest step from start to end (a hand deck of
30 ns at 1.894 ps: 15,895 points), so a deck costs its simulated time over its step, times the
cost of a point: 7.0 ms alone (the issue's 5.5 minutes for the 46,874 points of the landed range
decks at ff, 125 C), 6.5 to 13 ms here with 7 to 9 runs on the 8 cores. Figures below give both
ngspice's "Total elapsed time" and the time points, which do not depend on the load.

**Findings on the way** (hand decks in build/work/exp, one at a time beside the other helpers'
runs, 2026-12-21 10:38 to 11:45 UTC; raw files read with scripts/lib/raw.tcl):

1. *Step.* (0, 511) at ff, 125 C read 8.2813 GHz at 1.2 ps, 8.2750 at 1.894 ps, 8.2681 at 2.42 ps
   and 8.2190 at 4.8 ps: about -5/N^2 with N steps a cycle (-0.13 % at 64 a cycle, -0.06 % at
   92). At 3.2 ps the same deck ended "run simulation(s) aborted" at 10.5 ns; with the step left
   to the truncation error (trtol 1, 10 ps at most) it aborted at 10.9 ns after 101.8 s for 4,898
   points. The start-up deck at 5 ps took 3,826 points but 61.0 s, against 8,590 points and 80.6 s
   at 2.2 ps (more Newton iterations a point). The 2.5 ps cap stays; no deck uses a coarser step.
2. *Settling from the operating point.* The ring starts about 3 % slow and recovers with 1.42 ns
   at ss, -40 C (0.9 ns at ff, 125 C): the landed 6 ns prelude leaves 0.08 % at ss, -40 C. With
   VBP held by 1 nF to VDD through an ideal switch until 1 ns (the start's kick through the
   header's gate-drain capacitance is then absorbed), the ring is 0.2 % slow at the release (the
   still ring's VBP is 0.4 mV below the running one) and 0.035 % at 4.9 ns, 0.014 % at 6.2 ns. The
   decks that start from their operating point now hold VBP until 1 ns and measure from 4.5 ns.
3. *Settling after a change of code* (ss, -40 C). A band step that changes one bit: the first whole
   period after it is the new band's to 5e-5. A step of four bits (band 8 to 7), read 0.05 ns
   after it over one period: 0.125 % off. A raised fine code: its first whole period 0.05 % off,
   the second settled. A lowered fine code read 0.3 ns after it: 0.07 to 0.4 % fast. A jump of 2.5
   times in frequency: 0.7 % at once, recovering with about 1.4 ns and a slower tail.
4. *Walking the bands.* Reading each code 0.05 ns after its change over one period, one band a
   step, the readings lag by up to 0.3 % at ss, -40 C; the overlap came out 49.82, 46.71 and
   46.54 % in three orders, against 47.72 % from long holds (below). A zig-zag like the landed one
   (the fine code changed within a band, one band a step the same way), read 0.3 ns after each
   change (0.8 ns after a lowered fine code) over two periods: 47.57 %.
5. *Long holds* (each code alone from its operating point for 10 ns, VBP held until 1 ns, 2.5 ps
   steps, ss, -40 C): band 7 fine 0 3.0664 GHz, fine 511 3.2959; band 8 fine 0 2.9545, fine 511
   3.1685 (overlap of bands 7 and 8: 47.72 %); band 0 fine 0 3.9755 (the landed probe read 3.9638
   after its jump from band 31: -0.29 %; the new range deck 3.9758); band 0 fine 511 4.3266
   (f_high: landed 4.3246, new 4.3253, both at 2.27 ps); band 1 fine 256 3.9909 and band 2 fine
   256 3.8400 (the new range deck: 3.9890 and 3.8407: band step 148.3 MHz against 150.9).
6. *The middle thermometer boundary* at tt, 25 C read +0.13 MHz in 1.5 ns windows 0.3 ns after the
   change, +0.66 MHz in 3 ns windows, +0.70 and +0.60 MHz in 3 ns windows 1 ns after it (two runs
   whose decks differ only before it); the landed bench read +0.69 (6 ns windows). The bench keeps
   3 ns and 1 ns; the step it prints (a log line, no row) is good to about 0.1 MHz.
7. *The probe's own failure.* Read 0.05 ns after a lowered fine code, the probe's first period of
   band 0 was 4 % off and its window "not alike" (11.42 first periods): the bench stopped. The
   probe now settles 0.4 ns and reads only the first period of each code (it places windows; no
   figure comes from it but f_high, read 4 ns after its last jump).
8. *An edit during a run.* The deck template was changed while a run at tt, 25 C was writing its
   decks: "placeholder @HOLD@ left in the deck", the bench stopped (as it should). Runs were
   repeated after the edit.

**The bench now** (scripts/dco.tcl, commit 056c165), one deck at a time:
1. `probe` (14.4 ns at 2.27 ps): bands 31, 16 and 0 at both fine ends, one period each after a
   1.2 ns start, to place the windows and choose the bands (the period a parabola in the band
   through the three: 1.7 % low to 0.65 % high against the bands measured at the nine points;
   straight pieces were up to 3 % low, and at ss, 125 C in the runs of commit a9e545f left every
   mid code above 4 GHz, so that the bench stopped: "the mid codes measured (bands 9, 8, 7, 6) do
   not bracket 4.000 GHz"); (0, 511) last, 4 ns after its jump from band 16: **f_high**.
2. `range` (VBP held until 1 ns, from 4.5 ns): the mid code of the bands predicted within 4 % of
   4 GHz and one more each side; both fine ends of every band predicted to meet 3.0 / 1.02 to
   4.5 x 1.01 GHz and one more on each side, in a zig-zag, 0.3 ns after a band step or a raised
   fine code and 0.8 ns after a lowered one, two periods read (`read cross`: from a zero crossing to the fifth); (31, 0) 5 ns
   after its jump: **f_low**. The bench checks that the first and last measured bands lie outside
   3.0 to 4.5 GHz (else a band not measured might meet it: an error, never a silent figure), and
   prints f_low, f_high and **overlap**, then the band nearest 4 GHz from the measured mid codes,
   the supply power and **hdr_vds_mv** (R4). At 25 C the same deck goes on with the fine curve
   (nine codes rising, one period each) and the middle boundary at the band predicted nearest
   4 GHz, where the buffers are read.
3. At 25 C: `kvdd_p`, `kvdd_m` (VDD +-10 mV, each from its operating point).
4. `drift_dn`, `drift_up` (second review case 4): **drift_margin_mhz**.
5. `startup` (unchanged: supply ramp 5 ns, KICK 12 ns after it, uic; R6), last.
A designing run with IWAGRO_DCO_ALLBANDS=1 measures every band (the tuning plot needs 32).

**After** (commit 056c165; `signoff sim signoff/fin_C_T.toml dco --corner C --at temp=T`, with
signoff/fin_C_T.toml a copy of signoff/iwagro.toml so that each point keeps its own run folder,
build/signoff/fin_C_T.sim.dco/ (T = m40, 25, 125); 2026-12-21 12:27 to 12:59 UTC, two points at
once beside the other helpers' runs). Seconds are ngspice's "Total elapsed time" of each deck, time
points in brackets; "est. alone" is the points times 7.04 ms, the landed bench's cost a point
alone (the issue's 5.5 minutes for the 46,874 points of its range decks at ff, 125 C), an
estimate, not a run:

| point | probe | range | Kvdd (2) | drift (2) | start-up | total s (CPU-min) | points | est. alone, min | load at start / end | f_low GHz | f_high GHz | overlap % | drift MHz | hdr Vds mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff 125 C | 40.2 s (6395) | 129.5 s (17084) | - | 43.9 s (4353) | 53.3 s (8581) | 266.9 (4.45) | 36413 | 4.3 | 5.54 / 7.36 | 3.6188 | 8.2696 | 74.87 | 94.28 | 323.2 |
| ff 25 C | 40.3 s (6395) | 206.6 s (32587) | 49.3 s (4310) | 52.0 s (4344) | 68.5 s (7845) | 416.7 (6.95) | 55481 | 6.5 | 7.36 / 7.03 | 3.0765 | 7.5557 | 73.59 | 100.81 | 345.6 |
| ff -40 C | 61.0 s (6395) | 258.1 s (34723) | - | 34.3 s (4343) | 54.1 s (7550) | 407.5 (6.79) | 53011 | 6.2 | 7.03 / 6.09 | 2.6342 | 6.7797 | 73.07 | 106.0 | 364.9 |
| tt -40 C | 71.3 s (6395) | 184.9 s (24856) | - | 39.6 s (4361) | 48.1 s (7549) | 343.9 (5.73) | 43161 | 5.1 | 6.94 / 6.24 | 1.9925 | 5.388 | 58.88 | 58.55 | 320.9 |
| tt 25 C | 46.9 s (6395) | 272.4 s (35988) | 36.9 s (4312) | 40.1 s (4347) | 90.4 s (7549) | 486.7 (8.11) | 58591 | 6.9 | 5.54 / 6.94 | 2.3332 | 6.0013 | 61.07 | 69.87 | 301.2 |
| tt 125 C | 64.5 s (6395) | 169.6 s (26664) | - | 55.0 s (4351) | 65.9 s (7549) | 354.9 (5.92) | 44959 | 5.3 | 6.24 / 6.18 | 2.7632 | 6.5661 | 60.36 | 77.76 | 279.5 |
| ss -40 C | 69.6 s (6395) | 160.2 s (17286) | - | 45.1 s (4352) | 59.3 s (7549) | 334.1 (5.57) | 35582 | 4.2 | 6.31 / 3.72 | 1.5384 | 4.3253 | 47.53 | 35.02 | 266.7 |
| ss 25 C | 50.2 s (6395) | 328.1 s (31594) | 52.4 s (4306) | 47.7 s (4340) | 65.2 s (7549) | 543.6 (9.06) | 54184 | 6.4 | 6.18 / 5.28 | 1.803 | 4.7892 | 49.58 | 52.25 | 244.9 |
| ss 125 C | 68.7 s (6395) | 253.5 s (27209) | - | 46.3 s (4351) | 54.5 s (7549) | 423.0 (7.05) | 45504 | 5.3 | 6.09 / 6.31 | 2.1394 | 5.1775 | 51.38 | 58.17 | 224.4 |

The same point rerun alone at 13:01 to 13:09 UTC (`signoff sim signoff/iwagro.toml dco --corner ff
--at temp=125`, commit 8347a5b, whose bench differs from 056c165 in comments only; load 2.4 to 3.7,
three ngspice runs on the machine) printed the same figures to the last digit and took 480.8 s
(8.01 minutes) for the same 36,413 points: 13.2 ms a point against 7.3 in the first run. The
elapsed time here moves by 1.8 times with conditions that uptime's load does not show; the time
points do not move.

Every point ran to its end: all nine start from the supply ramp (R6; 4.10 to 7.74 GHz at band 0,
0.387 to 0.467 V on each output), the header keeps 224.4 mV or more (R4: at least 120 mV at ss).
The landed bench by the issue's figures: 10.7 a point at ff, 125 C (46,874 points in its two range
decks alone); here 4.45 measured (36,413 points in all five decks).

**New against landed, same point** (the rows' figures as printed):

| point | figure | landed (runs above) | new (commit 056c165) | difference | long holds |
|---|---|---|---|---|---|
| ff 125 C | f_low_ghz | 3.6193 | 3.6188 | -0.0005 (-0.014 %) | |
| ff 125 C | f_high_ghz | 8.2683 | 8.2696 | +0.0013 (+0.016 %) | |
| ff 125 C | overlap_pct | 74.47 (bands 27, 28) | 74.87 (bands 27, 28) | +0.40 | 74.55 |
| ss -40 C | f_low_ghz | 1.5384 | 1.5384 | 0.0000 | |
| ss -40 C | f_high_ghz | 4.3246 | 4.3253 | +0.0007 (+0.016 %) | 4.3266 at 2.5 ps |
| ss -40 C | overlap_pct | 47.76 (bands 7, 8) | 47.53 (bands 7, 8) | -0.23 | 47.72 |

The long holds (finding 5, and at ff, 125 C bands 27 and 28 at both fine ends for 7.7 ns each:
3.9129, 4.2378, 3.8339, 4.1442 GHz) judge the least overlap itself: the new bench is 0.32 points
high at ff, 125 C and 0.19 low at ss, -40 C, the landed one 0.08 low and 0.04 high. Each row's
verdict is the same at both points (range_low missed at ff 125 C, range_high missed at ss -40 C,
band_overlap met by 27 points or more). Against the landed bench's figures at all nine points
(docs/notes/dco-range-temperature.md, commit 56b9228) the range figures agree within 0.0019 GHz
(0.03 %, f_high at ff, -40 C: 6.7797 against 6.7778), the least overlap of a corner within 0.43
point (ff, -40 C: 73.07 against 73.5 %), and fine_drift_margin reads 0.02 to 3.3 MHz lower (ss,
25 C: 52.25 against 55.5 MHz), from the mid codes, read 1.1 ns after a band step where the landed
bench read them in a 6 ns window some 20 ns into its fine deck (ss, -40 C: band 1 at 3.9890
against 3.9909 GHz held long). At 25 C the fine curve is read at the band that the probe predicts
nearest 4 GHz, which at ff, 25 C was band 21 where the measured nearest is band 20: fine_step_mhz
0.6897 and fine_range_bands 3.876 there (the landed bench, at band 20: 0.725 and 3.99); at tt and
ss, 25 C the bands agree (0.6687 and 0.6132 MHz, against 0.670 and 0.610). kvdd_ghz_v 0.451,
0.288, 0.508 at ff, tt, ss (landed: 0.46, 0.29, 0.49).

**What is open.** The 4-minute budget is met at no point as measured here (4.45 to 9.06 minutes,
load 3.7 to 7.4), nor by the estimate from time points (4.2 to 6.9). Where the points go: the
start-up deck 7,549 to 8,581 (17 ns of supply ramp and KICK held, unchanged: coarser steps cost
more Newton iterations a point and risk an abort, finding 1), the probe 6,395, the drift decks
4,343 to 4,361, at 25 C the Kvdd decks 4,306 to 4,312; the range deck 17,084 (ff 125 C, 13 bands)
to 35,988 (tt 25 C, 20 bands and the fine curve and boundary). The bands about 3.0 to 4.5 GHz are
11 to 24 a point, and each code costs 0.3 ns of settling and two periods, the cheapest reading tried
here that kept the overlap within 0.3 point of long holds (finding 4). Levers not taken, each
needing its own check against long holds: one period a window (by the windows' length, about a
quarter less range deck: an estimate, not run); a finer
probe (the span measured is up to two bands wider than the bands that meet plus one each side);
the fine curve, boundary and Kvdd decks to the `model` bench as the architecture plans (at the
25 C points 21.4 ns of the range deck, about 8,570 points, and the two Kvdd decks, 4,306 to 4,312).

## Second round: within 4 CPU-minutes a point

**What changed** (scripts/dco.tcl and dco::pass_plan, commit 092f461):
1. *No fine curve, middle boundary or Kvdd decks* at 25 C. No row reads fine_step_mhz,
   fine_range_bands, kvdd_ghz_v or the buffers' edges; the `model` bench's block runs
   (scripts/lib/modelmeas.tcl, at its three corners) measure the band table at mid fine (bands 0,
   4, ..., 28, 31, checked at 10 and 18), the fine codes 0, 256, 287, 480 and 511 at bands 8 and
   24 (the period step a binary code and a thermometer unit, and the period's linearity in the
   code) and the supply gain at bands 8 and 24 (+20 mV). What the dco bench read at 25 C and
   modelmeas does not: the fine curve's monotonicity over nine codes and the middle boundary's
   sign at one band (the boundaries under mismatch are `tclsh scripts/dco.tcl mismatch`, R22),
   and the buffers' edges and duty cycle. They cost 8,570 time points of the range deck and
   8,616 in the two Kvdd decks at tt, 25 C (runs of commit 056c165): with them no 25 C point fits
   (tt, 25 C would need about 50,600 points, 5.9 minutes at 7.0 ms).
2. *The range deck in two passes* (fine 0 band by band, then fine max band by band, the
   frequency falling at every band step), one period a code, 0.05 ns after a band step that
   changes one band bit and 0.3 ns after any other; the band beyond each end of the span at its
   one fine end (check_bounds needs no more); f_low last, 5 ns after a jump or 0.8 ns after a
   lowered fine code. No mid codes but one: the band predicted nearest 4 GHz, held through the
   prelude and read settled, the drift check's reference; the band nearest 4 GHz is chosen from
   the mid codes' frequencies that each band's fine ends give (period linear in the code).
3. *Probe* read one period a code (1.26 ns windows, 1.5 periods at 1.25 GHz), f_high 2.6 ns after
   its jump in one period (before: 1.6 ns from 2.0 ns, the whole window).
4. *Drift decks* one period; *start-up* window 0.8 ns (three periods at 4.1 GHz); both without
   the buffer measures (their windows are too short: a first run stopped with "measure ckvt_tf
   trig(TRIG) : out of interval"; dco::deck's option buffers 0).
5. Unchanged: the start-up deck's ramp (5 ns) and KICK hold (12 ns, shorter than the product's
   reset plus four REF cycles), the probe's codes, the 4.5 ns prelude with VBP held until 1 ns,
   the 2.5 ps cap.

Levers looked at and not taken: a coarser step in the start-up deck (fewer points but more
Newton iterations a point: finding 1), a shorter KICK hold (R6 asks the start from a supply ramp;
the hold is the bias's start-up time, not run shorter here), narrower cover margins (they hold the
probe's 1.7 % error), the zig-zag with one period a code (docs/notes/dco-bench-walk-lag.md: over
the budget at three points).

**After** (commit 092f461; `signoff sim signoff/new_C_T.toml dco --corner C --at temp=T`, with
signoff/new_C_T.toml a copy of signoff/iwagro.toml, deleted afterwards, run folders
build/signoff/new_C_T.sim.dco/; 2026-12-21 13:41 to 14:03 UTC, up to three points at once beside
two or three other helpers' ngspice runs, load (uptime, one minute) 3.0 to 3.9 at the starts and
ends read, 1.5 at the last end). Seconds are ngspice's "Total elapsed time" a deck under that
load, time points in brackets; "est. alone" is the points times 7.0 ms, an estimate, not a run.
In brackets after each figure its difference from the first round's table above (commit 056c165),
and the first round's points a point in the last column:

| point | probe | range | drift_dn | drift_up | start-up | total s (CPU-min) | points | est. alone, min | f_low GHz | f_high GHz | overlap % | drift MHz | hdr Vds mV | points before |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff 125 C | 67.1 s (5773) | 125.7 s (10247) | 35.4 s (1991) | 25.2 s (2004) | 87.9 s (8272) | 341.4 (5.69) | 28287 | 3.30 | 3.6193 (+0.0005) | 8.2701 (+0.0005) | 74.34 (-0.53) | 93.79 (-0.49) | 323.2 | 36413 |
| ff 25 C | 74.8 s (5773) | 153.0 s (13549) | 16.2 s (1987) | 12.5 s (2002) | 75.0 s (7554) | 331.4 (5.52) | 30865 | 3.60 | 3.0763 (-0.0002) | 7.5554 (-0.0003) | 73.40 (-0.19) | 100.75 (-0.06) | 345.7 | 55481 |
| ff -40 C | 82.9 s (5773) | 192.6 s (16683) | 20.1 s (1986) | 27.7 s (2003) | 75.8 s (7270) | 399.1 (6.65) | 33715 | 3.93 | 2.6340 (-0.0002) | 6.7796 (-0.0001) | 73.07 (+0.00) | 106.27 (0.27) | 364.9 | 53011 |
| tt -40 C | 42.1 s (5773) | 162.6 s (15397) | 29.6 s (1991) | 30.9 s (2007) | 72.4 s (7269) | 337.6 (5.63) | 32437 | 3.78 | 1.9925 (+0.0000) | 5.3877 (-0.0003) | 59.22 (+0.34) | 58.28 (-0.27) | 320.2 | 43161 |
| tt 25 C | 78.0 s (5773) | 219.6 s (16353) | 19.6 s (1988) | 19.8 s (2002) | 73.6 s (7269) | 410.6 (6.84) | 33385 | 3.89 | 2.3333 (+0.0001) | 6.0004 (-0.0009) | 60.69 (-0.38) | 69.10 (-0.77) | 301.2 | 58591 |
| tt 125 C | 48.6 s (5773) | 145.6 s (15468) | 22.4 s (1990) | 34.6 s (2003) | 90.6 s (7269) | 341.9 (5.70) | 32503 | 3.79 | 2.7632 (+0.0000) | 6.5656 (-0.0005) | 60.24 (-0.12) | 77.18 (-0.58) | 279.5 | 44959 |
| ss -40 C | 75.9 s (5773) | 136.0 s (11695) | 30.5 s (1989) | 26.2 s (2004) | 73.8 s (7269) | 342.3 (5.70) | 28730 | 3.35 | 1.5384 (+0.0000) | 4.3249 (-0.0004) | 47.20 (-0.33) | 37.53 (2.51) | 266.4 | 35582 |
| ss 25 C | 73.7 s (5773) | 169.3 s (13993) | 16.7 s (1992) | 19.9 s (2005) | 71.3 s (7269) | 350.9 (5.85) | 31032 | 3.62 | 1.8029 (-0.0001) | 4.7889 (-0.0003) | 49.25 (-0.33) | 51.89 (-0.36) | 244.8 | 54184 |
| ss 125 C | 69.4 s (5773) | 161.8 s (16259) | 23.8 s (1990) | 24.7 s (2002) | 73.9 s (7269) | 353.7 (5.89) | 33293 | 3.88 | 2.1394 (+0.0000) | 5.1769 (-0.0006) | 50.72 (-0.66) | 59.99 (1.82) | 224.3 | 45504 |

Every point is within 4 CPU-minutes by the estimate (3.30 to 3.93; 3.96 at the 7.04 ms of the
first round), none as measured under this load (5.52 to 6.84). Every point ran to its end and
started from the supply ramp (R6: 4.09 to 7.74 GHz at band 0, 0.386 to 0.467 V on each output).
Verdicts as before: range_low missed at ff, 125 C (3.6193 GHz), range_high missed at ss, -40 C
(4.3249 GHz), band_overlap met by 27 points or more, fine_drift_margin met by 37 MHz or more.
f_low and f_high agree with the first round within 0.0009 GHz. The tt, 25 C and ss, 125 C points
also ran at commit 28082c3, whose decks at those two points are the same (the same time points to
the last, the same figures).

**Against long holds** (finding 5): at ss, -40 C bands 7 and 8 read 3.0715, 3.3030, 2.9586 and
3.1723 GHz (held: 3.0664, 3.2959, 2.9545, 3.1685), the least overlap 47.20 % (held: 47.72; the
first round 47.53), band 1's mid code read settled 3.9924 GHz (held: 3.9909); at ff, 125 C bands
27 and 28 read 3.9129, 4.2366, 3.8334 and 4.1432 GHz (held: 3.9129, 4.2378, 3.8339, 4.1442), the
least overlap 74.34 % (held: 74.55; first round 74.87).

**The walk's lag** (docs/notes/dco-bench-walk-lag.md): a walk this fast reads fast, most in the
first pass, so that the least overlap reads low: 0.12 to 0.66 point below the first round's at
seven points, 0.34 above at tt, -40 C and the same at ff, -40 C; 0.21 and 0.52 point below long
holds at the two points that have them. The drift check's reference is read settled:
drift_margin_mhz within -0.77 to +2.51 MHz of the first round's (+2.51 at ss, -40 C, where the
first round's mid code read 1.9 MHz below the long hold and this one 1.5 MHz above).

**Alone.** The costliest point rerun with no other ngspice process on the machine
(`signoff sim signoff/alone_ff_m40.toml dco --corner ff --at temp=-40`, a copy of the
configuration deleted afterwards, folder build/signoff/alone_ff_m40.sim.dco; commit d0ada9d, whose
bench is 092f461's; 2026-12-21 14:04 to 14:11 UTC, load 0.8 at the start, 0.3 at the end) printed
the same figures and the same 33,715 time points in 370.5 s of ngspice's elapsed time: 6.17
minutes, 11.0 ms a point (probe 64.5 s, range 183.5, drift 18.2 and 26.4, start-up 77.8).

**What is open.** The budget is met by the estimate at 7.0 ms a point, with 2 % to spare at ff,
-40 C (33,715 points), but not as measured alone today: 6.17 minutes at 11.0 ms a point. The
7.0 ms comes from the issue's figure for the landed bench; on this machine and day the cost a
point alone was 11.0 ms (and 13.2 ms in the first round's rerun at load 2.4 to 3.7). Which figure
the budget is counted in is the lead's to settle; at 11.0 ms a point 4 minutes hold about 21,800
points, which the bench as it stands exceeds at every point (28,287 to 33,715). The overlap reads up to 0.66 point
low (conservative for its row); a slower walk costs time that the budget does not hold. The
bench no longer checks the fine curve's monotonicity, the middle boundary's sign or the buffers
at 25 C: the model bench's block runs measure the fine and supply gain but none of these checks.

## Third round: the start-up, the probe's windows and the preludes

**Task.** At commit 092f461 the costliest point, ff -40 C, took 6.17 CPU-minutes alone for 33,715
time points (11.0 ms a point); the budget of 4 minutes holds about 21,800 points at that cost.
Where they went: start-up 7,270 (18.12 ns), probe 5,773 (12.98 ns at 2.27 ps), range 16,683
(40.95 ns: a 4.5 ns prelude with the mid code, a 2.4 ns settle before the first pass, 23 codes in
16.9 ns, a 4.3 ns settle between the passes, 23 codes in 13.4 ns, f_low 1.4 ns), drift 3,989.

**Hand decks** (build/work/su, copies of the bench's start-up deck at ss, -40 C, ngspice alone of
this helper's runs, beside one other session's ngspice; 2026-12-21 14:13 to 14:17 UTC, load 1.1
to 1.6):
1. *The bias's start.* A 2 ns ramp, KICK held (P0 pulled low) to the end at 10 ns: VBP rises with
   VDD to 0.622 V at 2 ns (the 2 pF from VDD carries it) and falls 50 to 25 mV/ns; the ring rail
   stays near zero (0.046 V at 7 ns), then rises: 0.200 V at 8 ns, 0.261 at 9, 0.312 at 9.9 (0.40 V
   running, header 266 mV at 0.665 V). The bias leaves its zero-current point about 7.5 ns in, 5.5
   ns after a 2 ns ramp (4,015 points, 38.8 s).
2. *KICK released at 11 ns* (9 ns after the ramp): ring rail 0.350 V at 11 ns, 0.371 at 12; from
   11.3 ns the ring ran, first period 3.37 GHz, two periods in 0.58 ns, 0.383 and 0.381 V peak to
   peak on OUTP and OUTN (the deck of commit 092f461, 5 ns ramp, KICK released at 17 ns: 4.089 GHz,
   0.406 V). 4,869 points, 45.7 s.
3. *A coarser step in the start-up deck* (5 ns ramp, 12 ns hold, step left to the truncation
   error, 20 ps at most): "Timestep too small" at 12.3 ns, at node xbias.nb1 (the bias's start),
   after 636 points. The 2.5 ps cap stays for every deck (finding 1).

**Changes** (scripts/dco.tcl, commits 726c5ad and 339e94c):
1. *Start-up* (R6): supply ramp 2 ns (was 5), KICK falling 9 ns after it (was 12), window 1.0 ns
   from 0.3 ns after the release (was 0.8; three periods at 3.0 GHz, so that two whole periods
   follow the first rising crossing): 12.32 ns, 4,950 points. The least run that shows the start:
   KICK must outlast the bias's start, so that the ring starts from KICK's differential state and
   not from a symmetric rise of its rail (the latch of R6, at -40 C); 9 ns leaves 3.5 ns after the
   bias left its zero-current point at ss, -40 C, taken as the slowest start (weakest start-up
   device, coldest; not measured at the other eight points but through the bench runs below, which
   all started). At the release the ring rail is 88 % of its running value there: the ring starts
   on a bias still rising, a harder start than the product's, whose reset holds KICK far longer.
   The start is judged as before: both outputs swing half the ring rail or more and the ring runs
   at a third of band 0's rate or more; otherwise the bench stops.
2. *Probe*: windows by band, 1.5 periods with 5 % to spare at 1.25, 1.9 and 3.3 GHz for bands 31,
   16 and 0 (the slowest readings of the nine points at commit 092f461: 1.535, 2.266 and
   3.952 GHz, all at ss, -40 C), 1.26, 0.83 and 0.48 ns (all 1.26 before); f_high read 3.4 ns after
   (0, 0)'s window, 4.28 ns after the jump from band 16 as before (at 2.6 ns after the shorter
   window, commit 726c5ad, f_high read 5.9989 GHz at tt, 25 C, 0.0015 low): 11.36 ns, 5,052 points.
3. *Preludes* of the range deck (the mid code, the drift check's reference) and of the two drift
   decks 2.5 ns (was 4.5): 2 ns and about 800 points each. The three readings of the drift check
   then come from like starts, so that the ring's slow share at 2.5 ns (about 0.1 % at ss, -40 C
   by finding 2) falls mostly out of their differences; not wholly: at tt, 25 C the mid code read
   1.5 MHz lower and the fine-0 code after the raised supply 1.8 MHz higher than with 4.5 ns.

**Runs** (`signoff sim signoff/iwagro.toml dco --corner C --at temp=T`, folders
build/signoff/iwagro.sim.dco/spec/dco/; one point at a time and no other ngspice of this helper,
but one other session's ngspice (a model bench) running throughout on the 8 cores). Seconds are
ngspice's "Total elapsed time" a deck, time points in brackets; figures in brackets are the
difference from commit 092f461 (second round's table):

| point | commit | probe | range | drift_dn | drift_up | start-up | total s (CPU-min) | points | ms a point | load (uptime) start / end | f_low GHz | f_high GHz | overlap % | drift MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff -40 C | 726c5ad | 64.9 s (4700) | 219.1 s (15882) | 19.7 s (1186) | 22.2 s (1203) | 52.6 s (4950) | 378.4 (6.31) | 27921 | 13.6 | 1.62 / 2.15 | 2.6340 (0.0000) | 6.7792 (-0.0004) | 73.02 (-0.05) | 106.48 (+0.21) |
| tt 25 C | 726c5ad | 63.9 s (4700) | 156.7 s (15555) | 13.1 s (1188) | 12.4 s (1202) | 45.7 s (4949) | 291.8 (4.86) | 27594 | 10.6 | 1.97 / 2.27 | 2.3333 (0.0000) | 5.9989 (-0.0015) | 60.74 (+0.05) | 65.72 (-3.38) |
| ff -40 C | 339e94c | 68.0 s (5052) | 174.9 s (15882) | 16.8 s (1186) | 21.1 s (1203) | 57.4 s (4950) | 338.2 (5.64) | 28273 | 12.0 | 2.06 / 3.37 | 2.6340 (0.0000) | 6.7799 (+0.0003) | 73.02 (-0.05) | 106.48 (+0.21) |
| tt 25 C | 339e94c | - | - | - | - | - | user 300.0 s (5.00) | - | - | 1.97 / 2.00 | 2.3333 (0.0000) | 6.0016 (+0.0012) | 60.75 (+0.06) | 65.71 (-3.39) |
| ss 125 C | 339e94c | 45.4 s (5052) | 216.9 s (15459) | 17.4 s (1190) | 16.8 s (1202) | 53.6 s (4949) | 350.1 (5.83) | 27852 | 12.6 | 2.00 / 2.24 | 2.1394 (0.0000) | 5.1770 (+0.0001) | 50.71 (-0.01) | 61.03 (+1.04) |
| ss -40 C | 339e94c | 33.7 s (5052) | 115.8 s (10895) | 21.6 s (1189) | 17.3 s (1204) | 42.1 s (4949) | 230.5 (3.84) | 23289 | 9.9 | 2.05 / 2.37 | 1.5384 (0.0000) | 4.3254 (+0.0005) | 47.17 (-0.03) | 40.59 (+3.06) |
| ff 125 C | 339e94c | 53.5 s (5052) | 123.8 s (9029) | 25.3 s (1191) | 17.8 s (1204) | 72.6 s (5627) | 293.0 (4.88) | 22103 | 13.3 | 1.76 / 2.00 | 3.6195 (+0.0002) | 8.2701 (0.0000) | 74.21 (-0.13) | 94.54 (+0.75) |

The tt, 25 C run of commit 339e94c (14:34 to 14:40 UTC) printed its figures and rows, but its
folder was replaced by the next point's run before its log was read: its cost is the `time` of
the whole `signoff sim` (user 5 minutes 0.0 s, real 5 minutes 35.9 s), not the decks' own; its
decks are those of the 726c5ad run but for the probe's (5,052 points at ff -40 and ss 125 C), so
about 27,950 points.

Every point run started from the 2 ns ramp (R6: 6.245, 5.654, 4.951 and 3.493 GHz at band 0
0.3 ns after KICK fell, 0.385 to 0.465 V on each output) and ran to its end (ss, -40 C from
14:46 to 14:50 UTC). Verdicts as at commit 092f461 at the four points: range_low met at all four,
range_high met but at ss -40 C (4.3254 GHz, missed as before), band_overlap met by 27 points or
more, fine_drift_margin met by 40 MHz or more. Against 092f461: f_low the same to the last digit,
f_high within 0.0012 GHz, the least overlap within 0.06 point, drift_margin_mhz -3.39 to +3.06 MHz
(the shorter preludes; +3.06 at ss, -40 C is on the side that is not conservative, where the
first round read 35.02 and commit 092f461 37.53). ff 125 C (14:51 to 14:56 UTC): range_low missed as before
(3.6195 GHz), the rest met. Not run with commit 339e94c: ff 25 C, tt -40 and 125 C, ss 25 C
(the deadline).
**Not taken** (each would lose what a row needs, or was not run):
- *Fewer codes at fine max.* Pass 2 and the settle before it cost about 7,100 points at ff,
  -40 C. The fine range in period (1/f at fine 0 less 1/f at fine 511) is nearly the same at every
  band at ff, -40 C (0.02591 to 0.02628 ns, runs of commit 092f461), so that the fine-max ends
  could follow from the fine-0 ends and a few fine-max codes; but at ss, 125 C it grows 27 % over
  the span (0.01553 ns at band 3, 0.01975 at band 20), and from band to band it moves by up to
  1 % (ff, -40 C: 0.02628 at band 15, 0.02601 at band 16), about 0.3 point of overlap at a carry,
  not on a known side. Not validated against long holds: not taken. With it, ff, -40 C would still
  need about 22,500 to 23,600 points.
- *Narrower cover margins* (about 1,000 points at ff, -40 C): they hold the probe's 1.7 % error;
  a band missed stops the bench (check_bounds), leaving the point's rows unjudged.
- *Shorter settling after multi-bit band steps or the jump between passes* (about 600 points
  each): their errors were not measured.
- *A coarser step*: aborted (hand deck 3; finding 1).

**What is open.** The budget is not met: the costliest point, ff -40 C, takes 28,273 time points,
5.64 CPU-minutes beside one other ngspice (12.0 ms a point), about 5.2 minutes at the 11.0 ms a
point measured alone at 14:04. The range deck's 46 codes at ff, -40 C (about 28 ns, 11,000
points), the start-up (4,950) and the probe (5,052) already pass 21,000 points: within 4 minutes at
11 ms a point the bench would have to read fewer codes than the overlap row measures now, or the
budget be counted at the cost a point of another machine, which is the lead's to settle.
