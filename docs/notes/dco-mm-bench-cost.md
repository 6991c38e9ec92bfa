# dco_mm bench: one deck a seed, its windows, settling, step and cost

**Deck** (scripts/dco_mm.tcl through dco::deck). The operating point is taken at band 0 / fine
511, VBP is held by 1 nF until 1 ns (the dco bench's short hold), (0, 511) is read from 2.5 ns,
the code jumps to (31, 0) and is read 4 ns later. Each window is 2.667 ns, 1.6 periods at
0.6 GHz, read over one whole period (first zero crossing to the third), so that any ring from
0.6 GHz up reads; a window with no whole period (tp_i failed) is never read: the seed runs again
with windows four times as long (0.15 GHz), and after that it fails and the bench prints no
figure. Steps: 55 a cycle at 10 GHz (1.818 ps); a seed that reads above 10 GHz runs again with
the top at 1.05 times its reading. 11.85 ns simulated, 6,546 time points.

**Checks on seed 101 at tt** (hand decks through the bench's procedures, three at once,
2026-12-23 about 13:10 UTC; the bench read 8.17421 / 3.17954 GHz at (0, 511) / (31, 0)):

| change | (0, 511) GHz | (31, 0) GHz |
|---|---|---|
| prelude 6 ns, 10 ns after the jump | 8.17521 (+0.012 %) | 3.17536 (-0.13 %) |
| steps of 0.909 ps | 8.18056 (+0.08 %) | 3.17936 (-0.006 %) |
| no VBP hold | 8.15667 (-0.21 %) | 3.17864 (-0.03 %) |

So (31, 0) reads about 4 MHz high after 4 ns (the bias's slow pole after the ring's rail falls),
and (0, 511) about 0.08 % low at 67 steps a cycle; both are small beside the spread under
mismatch (a factor of three). Without offsets the deck reads 5.9613 / 2.0504 GHz against the
`dco` bench's 5.9529 / 2.0481 at tt, 25 C.

**Cost** (ngspice's "Total elapsed time" summed over the decks; 24.0 to 28.5 s a deck):

| run | tt 25 C | ss 125 C | ff 125 C |
|---|---|---|---|
| commit 5f4dc3b, `signoff sim signoff/iwagro.toml dco_mm --corner C --at temp=T`, one corner after another, nothing else running (load about 1.2), 2026-12-23 13:30 to 13:42 UTC | 6.15 (14 decks) | 2.33 (6) | 3.11 (7: seed 303 read 10.86 GHz and ran again) |
| the same commit, `--corner C` without `--at`, the three corners at once (up to six decks at once), 13:17 to 13:23 UTC | 6.15 | 2.35 | 3.06 |

About 0.44 CPU-minute a seed, within the 0.5 asked (tt 7, ss and ff 3); at ff a seed above
10 GHz costs a second deck. At ff, -40 C, which no row judges, five of the six seeds read 10.3 to
13.0 GHz and ran again: 5.51 CPU-minutes.
