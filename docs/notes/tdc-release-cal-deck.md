# TDC bench, deck R: the TRST releases of R15 and the calibration windows of R18, within the budget

**Why.** R26's compressed plan left out two tests for the bench's 80 CPU-minutes (signoff/pending,
`tdc-reset-release` and `tdc-cal-error`). Run at the product's 4 ns spacing they cost too much; deck
R runs both on one seed (the first of the bench's seeds, 101 in the sign-off) at compressed slots.

**What deck R holds** (tdc::plan_release through tdc::plan_c; 38 cycles, 44.75 simulated ns).
- A reset cycle (TRST high from the start). Then, for each of eight release points, TRST falls x ps
  after a REF rise, x = -20, 50, 120, 190, 260, 330, 400, 470 (tdc::release_points_c: from 20 ps
  before REF to 140 ps after RT's launching edge; in deck R's conversions EN is high from 82.5 to
  467.6 ps after REF, seed 101 at ss), and two conversions follow. Between releases TRST is asserted again asynchronously 60 ps
  before a REF, as RSTN low asserts it (docs/interfaces.md, "TDC reset"), after the last
  conversion was read, and held through that whole cycle: its read is the next release's reset read.
- The last release's cycle sets CAL at its CKR point (T + 30 ps after RT's launching edge, as the
  logic's CKR domain sets it); four one-period windows follow, then (CALW set at the first one's
  CKR point) four two-period windows, in a row: each mean is a difference of two reads. The first
  two windows are the two reads after that release.
- Faithful to "Calibration windows": CAL and CALW change only at a CKR point, while RT is high and
  before REF falls; a cycle that changes them or starts with CAL high keeps REF high to 1.75 T
  after RT's launching edge, so RT3 has risen a period before RT falls and both windows start on
  settled flops, as with the product's 2 ns of REF high. A window runs from RT's fall (the second
  CKV edge after REF's fall) to RT2's or RT3's. It is read T + gap - 30 = 380 ps after its last
  edge, some 270 ps after the freeze; the next REF (which opens no window: CAL is high) may rise
  before that read, never before RTX has fallen (160 ps after the window's last edge: EN fell 33
  ps before it in the run below).
- Judged as tdc::judge judges every read: each reset read must be s_r = 23 with CA = CB = 0, CA
  and CB must agree away from their edges, and every ring edge must be counted, the release's own
  cycle counted from the reset read (the ring and counters start together); the windows of the
  conversions after a release must be 1 to 2 CKV periods. Their codes are printed, not judged (the
  logic does not use the conversions after a release). A read judged wrong counts in the seed's
  wrong codes. A calibration that gives fewer codes than windows, or a window whose EN does not rise
  and fall once, stops the bench with an error.

**Cost** (the deck's LOG.times, as tdc::cpu_times reads them). The deck as committed, written by
the bench's procedures for seed 101 beside a copy of the bench's header and cells, run alone by
`nice -n 10 ngspice -b rel_101.sp` with `times` after it (2026-12-21 22:38 to 22:43 UTC, folder
/tmp/h-r15-runs/r3; load average 2.1 to 2.7 on 8 cores: one other deck of this work for its
first minute and one or two other ngspice runs): **291.4 s, 4.86 CPU-minutes**, 72,452 Newton
iterations (4.02 ms each), 17,200 time points. In the bench's own run (below; 22:47:53 to 22:53:09,
beside its deck L and then C and five ngspice runs of other work, load average 6.1 to 6.9) the
same deck took the same 72,452 iterations and **315.2 s, 5.25 CPU-minutes** (4.35 ms each).
Seed 101's other decks took 1,400.6 s in that run (L 333.9, C 883.4, P 183.3) and 1,483.1 s in a
run of the bench as it was before this change (22:18 to 22:39, load 2 to 4; L 407.3, C 860.2, P
215.6): deck R adds about 5 CPU-minutes to the sign-off's 66.5 of the CI rehearsal of commit
ec82734, some 72 of the 80.

**Results, seed 101 at ss** (the bench's run: `tclsh scripts/tdc.tcl` with IWAGRO_TDC_SEEDS=101
and the SIGNOFF_* variables of `signoff sim signoff/iwagro.toml tdc --corner ss` set by hand,
2026-12-21 22:44 UTC, folder /tmp/h-r15-runs/bench1/tdc; the same deck as above).
- Every release passes: the eight reset reads are s_r = 23 with CA = CB = 0, and on the 24 reads
  after the releases (the release cycles, the 14 conversions after releases 1 to 7, and after
  release 8 its one-period window and the first two calibration windows) CA and CB agree and every
  ring edge is counted (P0 rose 35 times and CA stepped 35; P15 36 and CB 36); the 14 windows are
  all 330.0 ps. Deck R's reads judged wrong: 0 (the seed's wrong codes stay 16, all from decks L
  and C).
- Releases at -20 to 260 ps started the ring in that REF window: EN rose 94, 161, 232, 303 and
  373 ps after REF (the usual 83), some 112 ps after TRST fell; those at 330, 400 and 470 ps did
  not, as RT rises 392 to 396 ps after REF and TRST's fall reaches EN some 112 ps later. The
  conversions after the releases read 83 to 86 against the line's 83.98 (printed, not judged).
- Calibration: G(1) 60 58 58 60 (mean 59.000), G(2) 116 116 116 116: K = G(2) - G(1) = 57.000 steps
  a CKV period against 57.4373 from deck L's free run, **-0.761 %** (R18 asks within 1 %). The EN-high
  times of the two windows average 275.92 and 524.94 ps: their difference, 249.03 ps, is -0.39 %
  of T. The five-window deck of 22:29 read G(1) 58 60 58 59 59 and G(2) 116 five times: K 57.200,
  -0.413 %. Between the codes' figure and the windows' own difference lies the codes' quantisation
  over four windows (up to about 0.5 step, 0.87 %): the figure resolves the 1 % asked, with little
  to spare.

**Failures met.**
- The first schedule (five windows of each length, 54.5 ns, after each release two REF-window
  conversions and a separate calibration block) cost 433.9 CPU-seconds (7.2 minutes; /tmp/h-r15-runs/r2,
  22:29 to 22:36, load about 3): a CKV period costs some 50 to 70 time points even with the ring
  stopped (its four PWL corners are breakpoints), so the cost follows the periods. Fix: the
  cycle held in reset takes its REF 30 ps before its edge and TRST 60 ps before that REF, so the
  conversion before it stays at 4 periods; the forcer of a release cycle starts 20 ps before the
  release (TRST holds EN low until then); the last release's cycle sets CAL, so its reads after it
  are the first calibration windows; a window is read 380 ps after its last edge, after the next
  REF if need be (6 and 7 periods a window, not 7 and 8); four windows of each length (K good to
  about 1/4 + 1/4 step, 0.9 % of 57 steps).
- The rewritten tdc::plan_c lost the REF pulses (the list of REF edges was no longer filled): the
  deck of 22:22 (/tmp/h-r15-runs/r1) ran with REF low throughout. The bench did not pass it: every
  conversion's window was judged not 1 to 2 periods and the calibration stopped with an error. The
  REF edges are restored and tdc-plan-c-release checks them.
- `signoff sim` empties its folder first, so IWAGRO_TDC_REUSE through it runs every deck again;
  a reuse runs scripts/tdc.tcl directly with the SIGNOFF_* variables set (tdc::reuse says so).
