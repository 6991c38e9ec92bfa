# logic bench: 1.12 CPU-minutes against 1, nearly all in one decode check evaluated bit by bit (design failure, fixed)

**Seen.** The logic bench (rtl/tb/logic_tb.sv through Icarus; `tclsh scripts/logic_tb.tcl`) took
1.12 CPU-minutes alone on 2026-12-21 and 1.24 in the CI rehearsal, against a budget of 1. Its
simulation alone, commit 2935911 (`vvp -n` of the compiled bench from the tree's root, user + sys
by /usr/bin/time, 2026-12-22): 53.2 s at 03:16 UTC (load 0.3), 60.6 s at 03:43 (load 3.9), 69.7 s
at 03:46 (load 4.7); 15,710 checks.

**Where the time went.** Each output line stamped with the wall clock as it came (2935911,
03:17 UTC, load about 2): the decode-table check (11,904 rows, run last) took 22 s of the 53; each
lock from reset about 1 s for some 1.3 us of loop; FINE at a rail (an 8 us drift) 8 s. The table
alone, with only gro_decode and the file read (a development module outside the tree, 03:49 UTC,
load 4.7): 0.2 s to read and parse the file, 17.4 s with 2935911's decode, 1.4 s with the same
decode less its spread check (design review R16). That check was an always_comb loop over all
31 x 31 stage pairs, which Icarus steps through bit by bit: some 1.4 ms of CPU an evaluation,
and the system cases evaluate pd's copy at every conversion (some 10,000). The table's rows, 1 ns
apart, also made the plant's DCO run 11.9 us under them.

**Cut.**
1. gro_decode's spread check as N vector terms: for each stage i, front i AND any front among
   the stages of a constant mask FARM[i] (those more than SPREAD stages from i both ways round,
   j > i, the pairs of the loop before), in a generate loop (commit e9a57f4). The same logic:
   Yosys 0.69 (`read_slang`, a `miter -equiv` of commit 2935911's gro_decode against the new one
   on every output, g, s, use_a, agree, far and spread, then `sat -verify -prove trigger 0`, 781
   cells) found no input where they differ, 2026-12-22 03:45 UTC; the same miter against a copy
   with the mask changed by one stage found a counter-example (03:41 UTC). `synth -top gro_decode`: 610 cells before, 612
   after (with the counters' difference cdiff of docs/notes/logic-cb-lag-near-edge.md), 2.9 s.
   The same loop kept in always_comb over the masks left the bench at 29.5 s; the generate loop
   took it to 12.8 s. The table alone with the new decode: 3.5 s (03:49 UTC, load 4.7).
2. The table's rows 1 ps apart instead of 1 ns (the decode is combinational): 11.9 ns of plant
   under them instead of 11.9 us.

Tried and not taken: the population counts by `$countones` cut the table from 2.6 s to 0.95 s,
but Yosys then synthesised gro_decode in 61 s instead of 2.9 s (ABC, as in
docs/notes/logic-synth-bubble-check.md); the counts stay the loops they were. Nothing else was
cut: every case and every check is kept, FINE at a rail keeps its 8 us drift, and the plant its
time step.

**After.** Commit e9a57f4 (which also carries the R15 cases of docs/notes/logic-cb-lag-near-edge.md:
15,855 checks, failures 0), 2026-12-22: `vvp -n` 12.8 s user + sys at 03:46 UTC (load 3.7);
`tclsh scripts/logic_tb.tcl`, with the compile, 13.7 s (0.23 minutes) in all at 03:45 UTC;
`signoff sim signoff/iwagro.toml logic --corner tt` 20.2 s at 03:48 UTC (load about 5); at commit
a3a59a4 (one expression of pd rewrapped) `tclsh scripts/logic_tb.tcl` 13.1 s at 03:50 UTC (load
4.7). With
each planted fault on a copy: kdco_bypass 15.9 s, counter_offset_left_in 17.4 s (03:45 UTC, the
two side by side; 11.2 s and 12.0 s at a3a59a4, 03:51 UTC). The steps, `vvp -n` at a load of 4 to 5: commit 9c5e9de (the R15 cases, the
old decode) 67.7 s at 03:36 UTC; with the table's 1 ps rows 68.6 s and with the mask in always_comb
29.5 s at 03:47 UTC (those two side by side).
