# DCO range under 15 mV of threshold mismatch: most dies leave 3.0 to 4.5 GHz

**Seen.** The `dco_mm` bench (scripts/dco_mm.tcl: offsets of 15 mV sigma on every FinFET of
dco_bias and on the ring's header, the FinFETs of dco_stage whose gate is VBP; one deck a seed,
band 0 / fine 511 then band 31 / fine 0) on commit 5f4dc3b, 2026-12-23 13:17 to 13:23 UTC
(`signoff sim signoff/iwagro.toml dco_mm --corner C --out /tmp/mmbench/C`, C = tt, ss, ff). All
four own rows miss:

| point | seeds | f_high_min_ghz (at least 4.5) | f_low_max_ghz (at most 3.0) | seeds missing |
|---|---|---|---|---|
| tt 25 C | 101 to 1414 | 2.6312 | 4.1254 | 8 of 14 |
| ss 125 C | 101 to 606 | 3.6409 | 2.7527 (met) | 1 of 6 |
| ff 125 C | 101 to 606 | 5.4341 (met) | 5.0666 | 5 of 6 |

Two points that no row judges ran as well, because `signoff sim` ran every temperature of the
rows' `at` at the named corner: tt at 125 C (2.9261, 3.7507, 6 of 14) and ff at -40 C (1.8815,
6.1182, 6 of 6).

At tt the seeds read (GHz at (0, 511) / (31, 0); VBP in V; supply current of DCO, bias and
buffers in mA at (0, 511)): 101 8.174 / 3.180, 0.271, 11.1; 202 3.728 / 1.193, 0.367, 2.8;
303 9.138 / 4.125, 0.211, 14.7; 404 7.845 / 2.974, 0.286, 10.0; 505 7.790 / 2.941, 0.275, 9.9;
606 8.566 / 3.473, 0.262, 12.3; 707 2.631 / 0.818, 0.379, 1.9; 808 6.999 / 2.522, 0.289, 8.0;
909 5.998 / 2.066, 0.316, 6.2; 1010 8.221 / 3.212, 0.270, 11.3; 1111 3.257 / 1.029, 0.366, 2.4;
1212 3.926 / 1.263, 0.357, 3.0; 1313 7.445 / 2.748, 0.288, 9.2; 1414 6.904 / 2.474, 0.298, 7.9.
Without offsets the same deck reads 5.961 / 2.050 GHz, VBP 0.319 V, 6.0 mA (the `dco` bench:
5.953 and 2.048 GHz).

**Cause.** The bias. VBP moves from 0.211 to 0.379 V over the fourteen seeds at tt (0.195 to
0.439 V at ss and ff), and the ring's supply current with it, from 1.9 to 14.7 mA against 6.0
nominal; both ends of the range move together (f_high / f_low stays 2.2 to 3.2), so a seed
leaves the top (a weak bias) or the bottom (a strong one). The header's own offsets
add a few per cent: a designing copy of the same decks with offsets on dco_bias alone (a hand
script that narrows the bench's pick, not committed; 2026-12-23 13:27 to 13:33 UTC; the bias's
draws are the same there, VBP equal to four digits) read
seed 101 8.074 / 3.113, 707 2.956 / 0.927, 1111 3.564 / 1.135, and missed at 9 of the 14 seeds
(101, 202, 303, 505, 606, 707, 1010, 1111, 1212). The bias's mirrors in weak inversion turn
15 mV into tens of per cent (docs/notes/dco-bias-mismatch.md).

**Against the issue.** The issue counted about one die in five at tt (3 of 14: 3.080 and
3.939 GHz at (0, 511), 3.656 at (31, 0)) and 2 of 6 at ss; this bench's draws give 8 of 14 at tt
(9 of 14 with the bias alone) and 1 of 6 at ss 125 C. The issue's deck was not at hand, so where
its draws differ was not run down; the values here are ngspice's own per-instance draws from the
corner header's seed (docs/notes/tdc-mismatch-draws.md).

**Fix.** Not made: the bias must hold its current under mismatch (the open item
dco-bias-mismatch: mirrors in strong inversion, fewer mirrors, or a trimmed current), or the
range must be wide enough to hold the spread, which a spread of more than a factor of two in
current rules out. The rows stay as the specification sets them.
