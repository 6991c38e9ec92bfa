# DCO range at the nine points of the range rows: the PTAT bias misses three of them

**Run.** The `dco` bench as committed with the nine-bit fine bank (scripts/dco.tcl at commit
56b9228, one deck at a time on one core). tt at 25 C through signoff itself
(`signoff sim signoff/iwagro.toml dco --corner tt --at temp=25`, run folder
build/signoff/iwagro.sim.dco/spec/dco/tt_temp_25.0); the other eight points with SIGNOFF_* set as
signoff sets them for its runs at each temperature (header: the corner's models, supply, passive
scales and the temperature; cells: the leaf-cell netlist), run folders build/work/p3_CORNER_TEMP,
two points side by side on an 8-core machine shared with other work. Bench time is the bench's
own log line.

| point | f_low GHz | f_high GHz | overlap % | bands meeting 3.0-4.5 GHz | band at 4 GHz | fine step MHz | largest sampled gain MHz | fine range, band steps | boundary 255-256 MHz | Kvdd GHz/V | header Vds mV | drift margin MHz | power mW | bench s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 1.9928 | 5.3869 | 58.9 | 2 to 16 | 7 | 0.727 | 0.800 | 2.68 | +0.79 | 0.64 | 321 | +58.6 | 3.18 | 467 |
| tt 25 C | 2.3331 | 6.0004 | 60.5 | 6 to 22 | 11 | 0.670 | 0.748 | 2.79 | +0.69 | 0.29 | 301 | +70.6 | 4.07 | 526 |
| tt 125 C | 2.7632 | 6.5651 | 60.3 | 12 to 29 | 17 | 0.601 | 0.676 | 2.92 | +0.61 | 0.06 | 280 | +78.4 | 5.50 | 437 |
| ss -40 C | 1.5384 | **4.3246** | 47.8 | 0 to 9 | 1 | 0.650 | 0.689 | 2.24 | +0.47 | 0.86 | 267 | +36.4 | 2.62 | 417 |
| ss 25 C | 1.8030 | 4.7886 | 49.7 | 0 to 14 | 4 | 0.610 | 0.656 | 2.47 | +0.55 | 0.49 | 245 | +55.5 | 3.35 | 395 |
| ss 125 C | 2.1389 | 5.1764 | 51.4 | 4 to 20 | 9 | 0.566 | 0.618 | 2.67 | +0.47 | 0.63 | 224 | +60.9 | 4.43 | 381 |
| ff -40 C | 2.6345 | 6.7778 | 73.5 | 9 to 28 | 14 | 0.842 | 0.936 | 4.05 | +0.90 | 0.74 | 365 | +106.5 | 3.96 | 438 |
| ff 25 C | **3.0771** | 7.5543 | 73.6 | 14 to 31 | 20 | 0.725 | 0.807 | 3.99 | +0.75 | 0.46 | 346 | +101.0 | 5.07 | 408 |
| ff 125 C | **3.6193** | 8.2683 | 74.5 | 21 to 31 | 28 | 0.610 | 0.683 | 3.93 | +0.61 | 0.25 | 323 | +94.3 | 6.88 | 412 |

Bold: a range row missed (range_high needs 4.5 GHz or more, range_low 3.0 GHz or less). The
overlap row holds at all nine (at least 20 %); at the three missed points it is judged on the
bands that meet 3.0 to 4.5 GHz, which do not cover it. The ring starts from a supply ramp with no
initial condition at all nine (R6), the header keeps 224 mV or more across it (R4: at least
120 mV at ss), the fine step stays at or below 0.84 MHz (the largest gain between sampled codes,
at the top of the fine range, 0.94 MHz at ff, -40 C) and the drift margin is positive at all
nine. The middle thermometer boundary steps by 0.47 MHz at ss (-40 and 125 C), about 0.75 of
that point's mean step: positive, but with less room than at tt for the threshold mismatch, to
which the gate-switched load is twice as sensitive at ss (docs/notes/dco-fine-boundaries.md ran
tt only).

**Cause.** The bias is proportional to absolute temperature (docs/notes/dco-tempco.md): at a fixed
code the DCO runs 20 to 22 % faster at 125 C than at -40 C at every corner (band 0 at the top
fine code: 5.39 to 6.57 GHz at tt, 4.32 to 5.18 at ss, 6.78 to 8.27 at ff). The first cut gave
1.54 to 4.21 GHz at ss, -40 C and 3.62 to 8.01 GHz at ff, 125 C (design review R24); the fine bank
moves the top end a little (4.32 and 8.27 GHz now), the low end not at all.

**What the next issue faces.** Each point's bands span 2.3 to 2.8 times in frequency (f_high over
f_low), and across the nine points the lowest frequency moves 2.35 times (1.54 GHz at ss, -40 C
to 3.62 GHz at ff, 125 C). Bands alone would have to span 1.5 x 2.35 = 3.5 times to cover 3.0 to
4.5 GHz at every point: a quarter more than now, with the fixed node capacitance cut to match.
With a bias flat over temperature only the process spread is left (f_low 1.80 to 3.08 GHz at
25 C, 1.71 times), which asks a span of 1.5 x 1.71 = 2.56 against 2.45 to 2.66 now: at 25 C ff's
f_low is 2.6 % too high while ss's f_high has 6 % to spare, so a flat bias needs a few per cent
of recentring besides (a little more band capacitance, or a little less ring current at ff). The
bias must also keep
R4 (224 mV at ss, 125 C now) and its supply tracking at 100 MHz (R25); the static Kvdd already
ranges 0.06 to 0.86 GHz/V over the nine points.

**Since.** With the bias flat over temperature and a 12 fF band unit (commit 41a2f87) all nine
points meet the range rows, the overlap row and the drift margin: the note "DCO bias flat over
temperature", which gives the nine-point table before and after.
