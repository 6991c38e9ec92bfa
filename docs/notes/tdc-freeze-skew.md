# TDC: EN/ENB skew under mismatch bent the frozen front (design failure, reduced)

**Seen.** The first `tdc` designing run of this attempt at ss (seed 101, 8 conversions a sweep
point, build/signoff/iwagro.sim.tdc/spec/tdc/ss/tdc/line_101.raw): ENB reached VDD/2 7.4 ps after
EN at the ring's start and 3.4 ps after it at the stop, every conversion. Of 42 frozen states 14
were no ring state, and every one of them sat at an odd state: the stop skew lets the headers run
on after the footers are off, so the rising nodes of the front go on while the falling ones stop.
Nominal transistors gave +0.8 and -0.7 ps (deck /tmp/iwagro-tdc/skew/sk.sp): the skew came from
mismatch. Five seeds (decks b101..b505 there, three conversions each) gave start skews from -3.4
to +7.4 ps and stop skews from -2.5 to +4.9 ps.

**Cause.** The bench draws 15 mV on every transistor whatever its size, so the 12- to 18-fin
drivers of EN and ENB move as much as a 1-fin gate. One +15 mV offset at a time on a nominal
input stage (decks s29..s46, sX1..sX4) moved the stop skew by about 1.0 ps (EN driver's nfet),
0.8 ps (ENB driver's pfet) and 0.6 ps (the ENB pre-driver's nfet); the 2-fin enable gate's slow
edge at xg (7 mV/ps) added the trip-point offsets of the two paths. The enable gate's own devices,
common to both paths, moved it by less than 0.1 ps.

**Fix.** The enable gate's stack at 4 fins (a sharper xg), a cross-coupled pair of 24-fin
inverters between EN and ENB so that the late net is pulled by the early one, and the drivers
rebalanced for it (EN: pull-up 20 fins, pull-down 12; ENB: pull-up 18, pull-down 14): nominal
+0.3 ps at the start and +0.3 ps at the stop. The same five seeds (decks g101..g505): start -0.4
to +2.2 ps, stop -1.5 to +1.0 ps; the spread over seeds about 1 ps against 3 ps before. Seed
505's draws still give +2.2 and -1.5 ps. The `tdc` bench prints, per seed, the largest skew at
the start and at the stop, the number of frozen states that are no ring state, and the largest
difference between a frozen state and the running state at EN's fall (both read as the logic
reads them).

**Still open.** With a multi-path ring the frozen front spans six to eight nodes part-way (the
skip input starts each edge some six steps early), so even a skew of 1 ps bends it measurably.
