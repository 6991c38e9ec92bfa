# Wire loads doubled: the TDC first, then the input stage and the counter

**Asked.** The specification (section "Passives, parasitics and mismatch") asks how each row's
margin moves when the wire loads double (0.3 fF local, 2 fF between blocks: `IWAGRO_WSCALE=2`),
the TDC first; the kit notes make this the stand-in for a post-layout study. A run of its own,
never part of CI. This round: the `tdc` and `tdcn` benches at ss, `instage` at ss and ff, `cnt`
at tt, ss and ff. Not run at 2x: `model`, `loop` (the TDC in the closed loop, which the
specification names first), `dco`; their rows have no figure at 2x yet.

**Runs.** 1x: the CI rehearsal of commit 6ef6e17 (2026-12-22 from 19:14 UTC; the README, sections
Results and Run times; its figures are those of the rehearsal of 97537a7 to the last digit).
2x, all on 2026-12-22, each run's log naming "wire scale 2" or "wire loads x2":
- W1 `IWAGRO_WSCALE=2 signoff sim signoff/iwagro.toml tdc --corner ss --out /tmp/wire_runs/tdc_ss`,
  commit 972cf30, 20:29 to 20:49 UTC, alone of this study's runs (other work on the 8 cores, load 2 to 5).
- W2 the same with `tdcn --corner ss`, commit f0ef506, 21:25 to 21:28 (after the bench fix below;
  its first run, on commit 56205b1 (the bench as in 972cf30) at about 20:55, gave no line: 26 wrong codes, no running sum).
- W3 the same with `instage --corner ss` and `--corner ff`, commit 9b9c0f4, 21:01 and 21:03 (after
  the bench fix below; the first run at ss, on 56205b1 at about 21:00, found no decision of flop 1).
- W4 the same with `cnt --corner tt`, `ss`, `ff`, 21:15 to 21:21 (tree at 9b9c0f4 and f0ef506; the
  `cnt` bench and its cells as in 972cf30).
- 1x after the bench fixes, commit f0ef506: `signoff sim signoff/iwagro.toml tdcn --corner ss`
  (21:20) and `instage` at ss and ff (21:25, 21:27): the rehearsal's figures to the last digit
  (0, 0.971851, 4.2881 ps; 75.9701 and 94.233 ps).
- G, the ring alone (`tclsh scripts/gro_drive.tcl HEADER CELLS DIR "WSCALE KSCALE" ...` with the
  ss header and cells of W2's folder; commits 8cb8dc6 for 1x and 4c3ca3a for the rest, 21:29 to
  21:36): nominal transistors, EN held high, the step from six ring periods.

W2, W3 and W4 ran two at a time (two ngspice processes), and G two at a time.

## Rows

"Margin" is the room to the limit (negative: by how much it misses). Seeds 101 / 202 / 303 where
the bench prints them.

| row (limit) | corner | 1x (rehearsal of 6ef6e17) | margin 1x | 2x | margin 2x | move |
|---|---|---|---|---|---|---|
| tdc_wrong_codes (0) | ss | 18 (18 / 0 / 9) | -18 | 7 (7 / 1 / 2), W1 | -7 | unmet at both; reported, no attempt |
| tdc_acc_error (<= 1 step) | ss | 7 (2.5 / 2.0 / 7.0) | -6 | 11 (11 / 5 / 6.5), W1 | -10 | unmet at both; reported, no attempt |
| tdc_qnoise (<= 0.15 ps) | ss | 0.1184 (0.1184 / 0.1134 / 0.1108) | 0.0316 ps | 0.1443 (0.1443 / 0.1328 / 0.1279), W1 | 0.0057 ps | met; 82 % of the room gone |
| tdcn_wrong_codes (0) | ss | 0 | 0 | 0, W2 | 0 | met at both |
| tdcn_acc_error (<= 1 step) | ss | 0.972 | 0.028 | 0.997, W2 | 0.003 | met, with almost no room |
| ref_margin (>= 25 ps) | ss | 75.97 | 50.97 ps | 65.28, W3 | 40.28 ps | -10.7 ps |
| ref_margin (>= 25 ps) | ff | 94.23 | 69.23 ps | 89.18, W3 | 64.18 ps | -5.1 ps |
| cnt_offset_spread (0) | tt | 0 | 0 | **32**, W4 | -32 | **fails at 2x** |
| cnt_offset_spread (0) | ss | 0 | 0 | **32**, W4 | -32 | **fails at 2x** |
| cnt_offset_spread (0) | ff | 0 | 0 | 0, W4 | 0 | met at both |

Figures the benches check beside the rows:

| figure (what asks it) | corner | 1x | 2x | move |
|---|---|---|---|---|
| TDC step (design review R12: <= 5 ps at ss) | ss | 4.321 ps (4.321 / 4.262 / 4.320; nominal 4.288) | **5.732** (5.732 / 5.652 / 5.730; nominal 5.687), W1, W2 | **over R12 at 2x** (margin 0.68 to -0.73 ps) |
| calibration error K = G(2) - G(1) (R18: within 1 %) | ss, seed 101 | -0.609 % | **-1.984 %**, W1 | **over R18 at 2x** |
| flop 1's aperture, REF lead at 4 GHz | ss | 9.0 ps (all three seeds) | 13.0 / 11.0 / 11.0, W1; 11.75 to 12.0 nominal, W2 | 2 to 4 ps earlier |
| counter settled before CKR (the `cnt` bench asks 20 ps) | tt / ss / ff | 64.2 / 48.7 / 62.6 ps | **-3.8 / -52.9 / 15.5**, W4 | **short at every corner** |
| RT's slack (rt_slack_ps) | tt / ss / ff | 68.9 / 87.1 / 54.7 ps | not printed / not printed / 56.2 (the decision not found at the top frequency) | - |
| DCO top frequency (the `cnt` bench) | tt / ss / ff | 6.534 / 5.149 / 8.242 GHz | 6.426 / 5.062 / 8.100, W4 | -1.7 % (the DCO's bias is being redesigned in parallel) |
| wrong codes at the product's 4 ns spacing | ss, seeds 101 / 202 | 2 / 0 | 0 / 0, W1 | - |

## Cost at 2x

Each run's last log line ("bench run time"), CPU-minutes, against the rehearsal's and the budget.

| bench | 1x (rehearsal) | 2x | budget |
|---|---|---|---|
| tdc (two decks at once) | 33.32 (wall 18.9 min) | 35.11 (wall 19.5 min), W1 | 80 |
| tdcn | 2.14 (28 cycles) | 2.66 (35 cycles with positioning conversions, 72,158 Newton iterations), W2 | 5 |
| instage ss / ff | 0.79 / 1.31 | 0.88 / 1.43 (five scan cycles, not three), W3 | 3 |
| cnt tt / ss / ff | 0.91 / 0.94 / 1.00 | 1.28 / 1.22 / 1.23, W4 | 3 |

## What failed at 2x that met at 1x, and why

**1. The counter's sample edge is too slow (cnt_offset_spread at tt and ss; not mended).** At the
test frequency (1.2 times the DCO's top: 7.71 GHz at tt, 6.07 at ss) some RT phases read an
offset of -31 or -15 instead of 1: CNT5 (and at ss CNT4) is latched after CKR rises, so the logic
would read the count before the top bits' sample. The waveforms of the bench's coarse decks
(`l0_*.txt` of W4 and of the rehearsal, ss) show the cause: each bit is sampled by its own copy of
the sample edge, rippled through the slices' replica stages (SC0 to SC6), and each slice adds
35.0 ps at 1x and 54.0 ps at 2x between one bit's latched transition and the next (the same at
4.5 GHz); over CNT0 to CNT5 that is 175 ps at 1x and 270 ps at 2x. Each replica stage (rB and the
SO inverter of cnt_bit, 2 fins) drives a net between slices (1 fF, 2 fF at 2x) and the next
slice's six 2-fin gates. At ss the counter is already short at 4.5 GHz (5.4 ps before CKR against
the 20 asked, offsets still constant) and at ff 15.5 ps at 9.72 GHz.
*Proposed fix:* a faster sample chain in cnt_bit: the SO inverter and its rB stage at 4 fins or
more, and the ripple's own driver (M7 to M9 on Y) in proportion, so that each bit is still
sampled between its carries; cnt_sample's replicas (M21, M23, "as in cnt_bit") follow it. That is
two cells whose delays must track each other, rerun at tt, ss and ff at both scales, and the
`cnt_offset_varies` fault's patch sits in cnt_sample; not made in this round's time. A later CKR
(k = 4 DCO periods) would change the logic's interface and is not proposed.
*Two trials, not committed* (`signoff sim signoff/iwagro.toml cnt --corner C`, with and without
`IWAGRO_WSCALE=2`, on copies of commit eddcd58 with cells/cnt_bit.sch changed as stated and
`make netlist`, 2026-12-22 21:35 to 21:42 UTC, two runs at a time):
- A, the replica stage only (M21 to M25 of cnt_bit, 2 to 4 fins): offset_spread 0 and settle
  margin 58.7 / 13.6 / 62.4 ps at tt / ss / ff at 2x, and 0 and 101.4 / 105.0 / 86.5 ps at 1x. The
  sample edge then runs faster than the carries it replicates, which the cell's design forbids.
- B, the carry path too (M4 to M9 and M21 to M25, 2 to 4 fins), at 2x tt and ss only: offset_spread
  0, settle margin 58.6 and 13.8 ps; each slice's sample hop 33 ps at ss (54 before). Its M4, M6
  and M8 add 6 fins of gate to each CK, bit 0's being ckvbuf's CKVC, which the bench drives from
  an ideal source.
Neither reaches the 20 ps the bench asks at ss with the wire loads doubled; B keeps the replica's
tracking and is where the redesign should start, with ckvbuf's load rechecked.
*Mended since:* trial B carried to cnt_sample's replicas, on the tree with the flat DCO bias
(cnt_offset_spread 0 and the count settled 88.2 ps or more before CKR at tt, ss and ff at 1x and
2x; ckvbuf's CKVC edges 7.6 ps at ss, 2x): the note "The counter's sample chain too slow for CKR
with the wire loads doubled".

**2. The TDC's step is over R12 (no row fails; tdc_qnoise keeps 0.006 ps).** The ring's nodes
P0 to P30 each carry the 1 fF wire load of nets between blocks (the ring drives the counters and
the logic's read), about a third of each node's charge: the step goes from 4.29 to 5.68 ps
nominal (G), 4.26 to 4.32 and 5.65 to 5.73 ps over the seeds (W1), K_TDC from 58 to 44 steps a
CKV period. R12's 5 ps at ss is missed by 0.7 ps, and tdc_qnoise, which R12's step protects,
keeps 0.0057 ps. R18's calibration error follows the same step: G(1) read 45 45 43 45 (one read
two steps low), and 1 % of K is 0.44 step at 2x against 0.58 at 1x.
*Proposed fix (not made):* the ring cells' input devices and enable switches (M1 to M6 of
gro_cell and gro_cell1) about 1.5 times wider. G, at ss with nominal transistors:

| wire scale | cells | step (ps) | ring current (uA) |
|---|---|---|---|
| 1 | as drawn | 4.286 | 423 |
| 2 | as drawn | 5.685 | 432 |
| 2 | x1.3 | 4.906 | 570 |
| 2 | x1.5 | 4.598 | 661 |
| 2 | x2 | 4.173 | 833 |
| 1 | x1.5 | 3.701 | 647 |
| 1 | x2 | 3.472 | 817 |

x1.5 meets R12 at 2x with 0.4 ps to spare, at some 1.5 times the ring's current. It changes every
TDC row, the `tdcn` bench's plan lines and the model's TDC fit, so it is a new attempt on the TDC
(both `tdc` runs, 1x and 2x, and the faults on `tdcn`), which this study was not to make.

**3. Bench limits found and mended (the circuits unchanged; the 1x runs the same to the last
digit):**
- *`tdcn` (rows tdcn_wrong_codes, tdcn_acc_error):* its one deck is planned from a line measured
  at 1x. At 2x the free run of 1,003 ps gave 106 of the 125 crossings the fit needs, so no line
  formed and the bench counted all 26 conversions wrong. Mended in scripts/tdcn.tcl (f0ef506):
  the free run as long as 233.2 ring steps at the plan's K (1,000 ps at 1x as before, some
  1,460 ps at 2x); the plan's line chosen by wire scale, the 2x line measured on the bench's own
  runs (four runs from 21:03 to 21:18: K 0.175832 steps/ps, offset 5.8152 steps, aperture
  11.75 ps, free-run offset -25.7 ps, dnear 0.32 step); where no order of the six edge tests
  chains their freeze points within 5 steps (at 44 steps a CKV period each test moves the next
  freeze by half the ring), positioning conversions place each one, as the `tdc` bench does; and
  the test 0.5 ps before flop 1's aperture, taken at the second edge, planned 2.05 steps later
  (dlate: it froze 2.05 steps past its planned point in two runs; flop 1 resolves late so near
  its decision). At 1x the plan is the same deck as before (its specs compared equal).
- *`instage` (row ref_margin):* its scan of REF at 11, 8 and 5 ps found no decision at ss: flop 1
  decides between 11 and 14 ps at 2x (8 and 11 at 1x). Mended in scripts/instage.tcl (9b9c0f4):
  the scan by wire scale, 17 to 5 ps in 3 ps steps at 2x, 11, 8, 5 at 1x as before; its first log
  line now names the wire scale (56205b1).

**Seen, not followed:** in W1, seed 101's positioning conversion with REF 235 ps before its edge
(15 ps after the CKV rise before it) read 2 steps high (94 against 92); it is one of that seed's
7 wrong codes.

## The rest of the rows at 2x (2026-12-22, evening)

After the flat bias, its 10 pF Ct and the counter's fix landed, the remaining benches ran at 2x
(each `IWAGRO_WSCALE=2 signoff sim signoff/iwagro.toml BENCH --corner C`, one run a corner, beside
other runs on the 8 cores); 1x is the CI rehearsal of commit 25b3754 (the README, sections Results
and Run times). The README's section "Wire loads doubled" holds the whole table with margins.
- X1 `dco` at the nine points, commit a33b1cb (the flat bias with the 2 pF Ct and the 9 ns
  start-up hold; the range decks start from the operating point, where the Ct does not enter: at
  1x the 10 pF Ct's figures agree within 0.0005 GHz at ss -40, ff -40 and tt 25 C), 21:46 to
  22:10 UTC: f_low 1.5243 to 2.7662 GHz, f_high 4.6543 (ss 125 C) to 7.3085, least overlap 32.99 %
  (ss -40 C), drift margin 61.87 MHz or more; 1.61 to 2.20 CPU-minutes a point.
- X2 `model`, commit 25b3754, 23:20 to 23:31 UTC: lock 1.2016 to 1.3615 us at tt (FCW 18 locked
  0.16 us later than at 1x; not traced), 1.2015 to 1.202 at ff; bandwidth 4.751 to 4.813 MHz at tt,
  4.457 to 4.985 at ff; at ss the bench stopped: "segment 6 (band 31, fine 256): the window holds 1
  period(s) only" (the open item model-window). On commit 972cf30 (the PTAT bias, 20:37 to 21:08
  UTC) it ran at all three: bandwidth 4.674 to 4.822, 4.603 to 5.159 and 4.769 to 4.983 MHz.
- X3 `supply`, commit 25b3754, 23:20 to 23:33 UTC: 5.308, 5.340 and 7.436 ps at tt, ss and ff
  (5.122, 5.581, 7.325 at 1x); `supply_short` at tt 4.890 ps (4.703).
- L5 at 2x (`signoff sim signoff/iwagro-design.toml loop --corner tt`, commit 734caee, 22:34 to
  23:12 UTC): phase_pp 13.92 ps, spur -73.87 dBc, 4.183 mW, REF's margin 96.65 ps, model_err_pct
  23.93 % (17.99 ps, -73.49 dBc, 4.162 mW, 99.25 ps and 481.45 % at 1x, the last a fault of the
  comparison: docs/notes/loop-flat-bias-presets.md).

Every row keeps its 1x verdict at 2x but model_agreement (missed at both, for different reasons).
The default wire-load scale of the netlists CI signs off stays 1: at 2x the TDC's step (5.73 ps at
ss) misses design review R12's 5 ps, which tdc_qnoise's room rests on (0.0057 ps left at 2x).
