# The two TDC faults on the `tdcn` bench (design review R26)

Both planted faults aim at the short nominal bench `tdcn` (TDC at ss, no mismatch, two short
decks), never at the `tdc` bench's rows, which a fault would rerun whole after everything else.
Each was shown on a copy of the worktree (the patch applied with `patch -p1`, `make netlist`, then
`signoff sim signoff/iwagro.toml tdcn --corner ss` in the copy; copies /tmp/tdcw/f_bypass and
/tmp/tdcw/f_reset, 2026-12-21).

**instage_bypass** (the input stage's second flop bypassed; `fails = "spec:tdcn_wrong_codes"`).
RT is flop 1's output, so RT's launching edge is the first CKV edge after REF instead of the
second: the windows of deck L's conversions were REF's lead on that edge, 50 to 92 ps for the four
intervals and 10 to 16 ps for the scan (252 to 258 ps where flop 1 missed REF), 18 of 22 not 1 to 2
CKV periods. No conversion had a continuous advance on a valid window, so the bench formed no
line, ran no deck C, and counted deck L's 22 conversions as wrong codes: tdcn.wrong_codes = 22
against at most 0 (copy /tmp/tdcw/f_bypass, run of 2026-12-21 12:00, 253 s wall, 215 s CPU at load
8 to 9, 52,615 Newton iterations).

**gro_reset** (the ring and its counters reset whenever REF is low; `fails =
"spec:tdcn_acc_error"`). Every conversion starts from the reset state, so the ring's phase from one
start to the next is the same whatever the window: the four intervals' advances came out flat
(slope -0.000167 steps/ps, against 0.231 from the free run). The bench prints that the ring's phase
does not carry from one conversion to the next, forms no line and prints no acc_err_lsb: the row
tdcn_acc_error fails as not measured (signoff: "not measured: no line 'acc_err_lsb = number' was
printed"), and tdcn.wrong_codes = 22 (deck L's conversions, every window valid). A running sum needs
a line, and a ring that does not carry its phase gives none; the bench prints no figure rather than
one against an invented line (copy /tmp/tdcw/f_reset, run of 2026-12-21 11:56, 223 s wall, 201 s
CPU, 57,532 iterations).

**The clean tree** (the worktree without a patch, nominal transistors at ss, run of 2026-12-21
12:05, 625 s wall, load about 9): tdcn.wrong_codes = 0 (met) and tdcn.acc_err_lsb = 1.5 steps
(missed: at most 1). An earlier run with the line's slope fitted to the intervals instead of the
free run's (11:23) gave 1.000; the two differ only in where the edge tests left the ring before
the fixed interval. The nominal TDC's read of a frozen front is itself up to a step off at some
states (docs/notes/tdc-nominal-read.md): the fixed interval started from a state read a step high
(the last edge test's code lay 1.16 steps above the line), so its first codes ran 80 80 80 against a
half-step line at 80.5, and the running sum reached 1.5 (1.447 against the interval's own
continuous advance). So instage_bypass is caught on a row that the clean tree meets; gro_reset is
caught on a row that the clean tree misses, which shows nothing until the TDC's read is repaired
(the next issue's).

**With the one-deck bench** (commit 3fa8ee1, docs/notes/tdcn-bench-cost.md). Each patch applied to
a copy of the worktree (`patch -p1`, `make netlist`, then `signoff sim signoff/iwagro.toml tdcn
--corner ss` in the copy; /tmp/tdcn-f-instage_bypass and /tmp/tdcn-f-gro_reset, both runs side by
side from 2026-12-22 04:08:53 UTC, load average 1.5 to 3.0). The deck runs whole under either fault
(its plan is made before it runs), and neither forms a line, so its 26 conversions count as wrong
codes:
- instage_bypass: no interval conversion has a continuous advance (windows of REF's lead on the
  first CKV edge: 50 to 90 ps at the intervals, 72.4 ps at the fixed window, 9.2 to 259 ps at the
  edge tests; 22 of the 26 not 1 to 2 CKV periods): tdcn.wrong_codes = 26, exit 1; 273.4 s CPU
  (4.56 minutes, 52,981 Newton iterations), 277 s wall.
- gro_reset: the intervals' advances do not rise with the window (slope -0.0022 steps/ps against
  0.233 from the free run, which runs with REF high and so is not reset): no line,
  tdcn.wrong_codes = 26 (every window valid), exit 1; 312.4 s CPU (5.21 minutes, 59,883
  iterations), 319 s wall.
Both within the 10 minutes a fault has on one core; tdcn_acc_error is not measured under either.
The deck of commit 0419a99 (two conversions an interval) gave 30 wrong codes under each, in 284.8
and 305.0 s (runs from 03:46:16, load 3.7 to 5.0).
