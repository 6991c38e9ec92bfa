# supply bench: a line fitted alone read the short form 1 ps high

**Seen.** The first complete runs at tt (commit 9524848, 2026-12-22; `signoff sim
signoff/tmp_supply.toml supply_short --corner tt` and `... supply --corner tt`, folders
/tmp/supply_runs/short_tt and /tmp/supply_runs/long_tt), with the TIE taken as the rippled
run's CLKOUT edges less the clean run's, a least-squares line removed, peak to peak: the short
form (three ripple periods from 10 ns) read 12.120 ps, the long form (ten from 30 ns) 11.634 ps,
over the limit of 12 for the short one on the clean tree. The TIE itself, read edge by edge, is a
clean sinusoid: a fit of a line and a 100 MHz sinusoid leaves 0.024 ps at most (three periods),
and the sinusoid is 11.105 ps peak to peak in both runs.

**Cause.** A line fitted alone over N ripple periods takes a share of the ripple's TIE whenever
the TIE is not even about the window's middle: a sine about the middle has a slope in common with
the line, which then tilts the residual by up to about 6/(2 pi N) of the tone's peak at the
window's ends (tests/supply.test, tie-6). At tt the TIE lags the supply's ripple by 0.67 rad
from a cosine about the short window's middle: the line took 1.0 ps over three periods and
0.5 ps over ten. The figure then depends on the window's length and phase; read from the same
long run over other windows (scripts as of commit 0292a8a): 11.96 ps over ten periods from 2 ns,
12.08 to 12.30 ps over three periods from 5, 10, 30, 60 and 100 ns, 11.93 over two.

**Fix.** The line stands for the two runs' mean periods, which may differ by a hair (7.5 ppm at
tt). supply::tie now fits the line together with a sinusoid at the ripple's frequency and
removes that line only, so that it takes the mean periods' difference and nothing of the ripple's
TIE; what is left (the sinusoid and anything else the ripple adds) is read peak to peak. Over the
same windows: 11.125 ps (ten periods from 30 ns), 11.126 (from 5 and 10 ns), 11.179 (from 2 ns),
11.109 to 11.119 (three periods from 5 to 100 ns), 11.097 and 11.100 (two periods). The bench
prints the line-alone figure beside it (`tie_line_pp_ps`) and the fitted sinusoid's peak to peak
on a log line. No limit moves; which of the two the row reads is the lead's call (report of
2026-12-22).
