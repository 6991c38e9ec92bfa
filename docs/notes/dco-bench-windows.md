# dco bench: windows sized for the corners' own temperatures missed ss at -40 C

**Seen.** A fine-curve run of the new bank at ss, -40 C (build/work run_ss_-40/fp) stopped with
"measure fb_4 when(WHEN): out of interval": the last segment's window ended before its ninth
crossing. Design review R24 saw the same bench stop on a later measure at ss, -40 C. The first
cut's bench sized every window from a worst-case period, `1.45 x (0.150 + 0.0082 x band)` ns,
which covered ss at its own 125 C; at ss, -40 C the ring runs 20 % slower (band 0 at 4.14 GHz
against 5.0 GHz, band 31 at 1.56 GHz against 2.18 GHz at mid fine).

**Cause.** A window counted in cycles of a guessed period: any point slower than the guess
leaves the count short, and any faster one wastes simulated time. With the range rows now judged
at -40, 25 and 125 C at every corner, no single guess fits all twelve runs without doubling the
bench's time at the fast ones.

**Fix.** Windows are set in time, and the frequency is counted inside them: the first two
rising crossings of OUTP - OUTN and the last one in the window give the count (the span over the
first period, rounded, checked to be whole within a quarter) and the frequency (count over span)
(dco::cycles, tested). A probe deck first measures bands 0 and 31 at both fine ends in windows
long enough for 3.5 periods at 1.3 GHz; its four frequencies are f_low and f_high, printed at
once, and a period model (period straight in the band and in the fine code) sizes every later
window for 3.5 predicted periods. The straight line is a few per cent off in the middle bands
(at tt it puts band 11 at 3.82 GHz at mid fine, where it runs at 4.02 GHz), so a window holds 3.3
to 3.7 periods; the count needs two. The band nearest 4 GHz is always taken from measured
frequencies, never from the model. The bench runs one deck at a time on one core: 381 to 526 s a
point at the nine points of the range rows (docs/notes/dco-range-temperature.md), against 9 to
10 minutes on four cores for the first cut's bench.

**Since.** The probe and the period model were reworked for the bench's cost (bands 0, 16 and 31,
one period each, a parabola in the band; windows of the range deck counted in whole predicted
periods): docs/notes/dco-bench-cost.md.
