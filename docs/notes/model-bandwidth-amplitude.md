# model: the gain-normalisation fault stopped the bandwidth run instead of failing the row

**Seen.** In the CI run of commit 7cbf003 (2026-12-20) the planted fault kdco_bypass (KNORM held
at 287.5) was not caught: at every corner the patched `model` bench exited with "LOL rose at
3374.5 ns, during the REF modulation" (tt, FCW 12; the logic relocked and calibrated three times),
so bandwidth gave no value instead of a value outside 3.5 to 6.5 MHz, and signoff's faults check
saw no item go from pass to fail. With the TDC and DCO as merged, KNORM measures 670 at tt at
FCW 12 (it was about 470 when the fault was written), so the bypass leaves the loop gain at 0.43
of its design, a bandwidth near 2 MHz.

**Cause.** The bandwidth tones were sized for a loop at its design bandwidth: 0.04 DCO period a
tone at 5 MHz, scaled as 1/f, ten tones at once. In a loop at 0.43 of its gain the phase error of
the mid tones is several times larger, and the sum passed the 0.25 period at which the logic
declares loss of lock on four conversions in a row.

**First fix, set aside.** Tones at a quarter of the amplitude for every run (modelfit::bw_amp
0.01): the fault was caught (2.05 MHz at tt, FCW 12), but the healthy loop's figures moved with
the fine code's quantisation, which is then as large as a tone's frequency swing: 4.95 to 5.37 MHz
at tt, 3.62 to 4.07 at ss, 3.73 to 6.49 at ff, against 4.43 to 5.26, 4.31 to 5.52 and 4.61 to 5.28
with the bench's tones (runs of 2026-12-20 in the main worktree, `signoff sim signoff/iwagro.toml
model --corner C`). A measurement that spreads so is not one to judge a loop on.

**Fix.** The bench keeps its tones (0.04 DCO period at 5 MHz) and, only for a loop that loses lock
under them, runs that FCW again from reset with tones of a quarter of that amplitude and reads the
bandwidth there, printing that it did (scripts/model.tcl). A loop that holds lock under the tones
is measured exactly as before; the faulted loop is measured, not stopped.

**Runs after the fix** (2026-12-20, the fault's patch applied to a clean clone of the main
worktree, `signoff sim signoff/iwagro.toml model --corner C`): at FCW 12 the faulted loop relocked under the
bench's tones at every corner and was measured again with the smaller tones; the row bandwidth
then misses at every corner: 2.05 MHz at tt, 2.02 at ss, 3.01 at ff (least of FCW 12, 16, 18; run
folders /tmp/lead/kdco/build/signoff/kdco-C). The healthy loop never loses lock under the tones,
so its figures are those of the CI run of commit 7cbf003 (4.31 to 5.52 MHz).
