# DCO bias: with 15 mV of threshold mismatch it leaves its operating point

**Seen.** The first mismatch run of the thermometer boundaries put a threshold offset
(delvtrand, agauss sigma 15 mV) on every FinFET of the DCO deck, the bias's included (tt, band 11,
fine 256; build/work/mm_tt_25/dco_mismatch_all). Without mismatch the ring runs at 4.02 GHz on a
0.399 V rail from 5.8 mA. With it:

| seed | frequency | ring rail | supply current | operating point |
|---|---|---|---|---|
| 101 | 4.19 GHz | 0.412 V | 6.3 mA | by source stepping |
| 202 | 0.25 GHz | 0.170 V | 0.22 mA | by source stepping |
| 303 | 6.88 GHz | 0.537 V | 13.1 mA | |
| 404 | 5.29 GHz | 0.446 V | 8.4 mA | by source stepping |
| 505 | 5.14 GHz | 0.468 V | 8.9 mA | |
| 606 | 4.44 GHz | 0.418 V | 6.7 mA | |
| 707 | 5.81 GHz | 0.486 V | 10.2 mA | by source stepping |
| 808 | 4.05 GHz | 0.403 V | 6.0 mA | by source stepping |

At seed 202 VBP sat at 0.458 V (the header barely on) and the ring crawled on a 0.17 V rail; at
seed 303 VBP sat at 0.250 V and the ring ran 71 % fast with 165 mV left across the header (the
waveforms of a 10 ns rerun of those two decks).

**Cause (not yet shown device by device).** The beta multiplier's current is set by about 70 mV
of gate-source difference between M1 and M2 over R1; an offset of 15 mV on each of them moves it
by some 30 % (sigma), and each current mirror after it (M10 and M13 against M1, the VBP diode
M11 and M12 against the eight header devices) adds its own share. In the kit's mismatch model
every device draws 15 mV whatever its size, so the 1150- and 4600-fin header devices average
nothing. Seed 202 looks like the multiplier's low-current point that the start-up circuit should
leave (docs/notes/dco-bias-startup.md); which devices take it there has not been run.

**Consequence.** The DCO's frequency at a code moves by tens of per cent from one mismatch draw
to the next. The range rows are judged without mismatch, but a real die would need that margin
on top of the corner and temperature spread (docs/notes/dco-range-temperature.md). The fine bank's
mismatch run leaves the bias without offsets so that its steps are judged at the ring's intended
operating point. The bias redesign (design review R24, R25; the next issue) must also hold its
current under this mismatch: fewer mirrors, a larger multiplier difference, or a trimmed current.
