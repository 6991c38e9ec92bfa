# DCO decks: crossing times printed to six digits quantise a step to 0.8 MHz

**Seen.** The first mismatch run of the thermometer boundaries (tt, band 11, 15 boundaries over
eight seeds, windows of 6 ns from 6 to 195 ns; build/work/mm_tt_25/dco_mismatch_all) gave
boundary steps of exactly 0.000 MHz at one or two boundaries of most seeds and, elsewhere, steps
of 1.55 to 2.1 MHz, about twice the others: seed 606 read 0.00 at unit 9 and 1.55 at unit 10
beside 0.6 to 1.0 MHz at the rest.

**Cause.** ngspice prints a `when` measure to six significant digits of the absolute time:
1.13050e-07 s, so 1 ps at 100 ns and beyond (0.1 ps from 10 ns). The frequency was read as the
count over the last crossing less the first, both so rounded: at 4.4 GHz over a 5.8 ns span a
1 ps quantum is 0.76 MHz, the size of a fine step. In the first runs of the bench the middle
boundary sat at 25 to 37 ns (0.1 ps quanta, about 0.07 MHz). `set numdgt=10` in .spiceinit and
`.options numdgt` do not change how `.meas` prints.

**Fix.** Each window also has two param measures, t1 = c2 - c1 and span = cl - c1, computed by
ngspice from the full-precision times and printed to six digits of the difference itself
(5.72050e-09 s: 0.01 ps); dco::results reads those. Rerun (tt, band 11, 6 ns windows,
build/work/run_tt_25/exp/bnd): boundary 255 to 256 +0.653 MHz, 287 to 288 +0.647 MHz, where the
bench had printed +0.703 before.
