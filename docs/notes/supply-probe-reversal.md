# supply: the probe's band search turned back at a band that sits on the target

**Seen.** The first `supply` run at tt with the flat bias (`signoff sim signoff/iwagro.toml supply
--corner tt`, commit e6e4a59 with the supply bench merged, 2026-12-22 22:13 UTC) stopped after its
probe decks: "supply: the probe found no two adjacent bands about 4.0 GHz". Its log: band 9 at
mid fine read 3.9980 GHz in the deck of bands 9 and 10 and 4.0002 GHz in the deck of bands 8
and 9; the search went from the pair (9, 10) to (8, 9) and back to (9, 10), and gave up after
three decks.

**Cause.** Band 9's mid code lies within the reading's scatter of 4 GHz (0.05 %): a code read in
the first window of a deck (right after the prelude) and the same code read after another code
differ by that much (docs/notes/dco-bench-cost.md, finding 3). The search asked band b0 to read at
or above the target and band b0+1 at or below it, so a band that sits on the target could send it
back and forth.

**Fix.** supply::next_band: a move back to a pair already tried means the target sits at the band
between them, and the pair in hand will do; the bench then takes the nearer band of the two and
the fine code from its own reading and fine gain, as before (tests nextband-1 to -5). The rerun at
tt (commit 301e4ec, 22:2x UTC, `sup_c10_tt`) bracketed 4 GHz with bands 8 and 9 (band 9 at
3.9999 GHz) and went on to its figures.
