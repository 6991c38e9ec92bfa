# dco bench: a fast walk over the bands reads fast

**Seen.** A range deck in two passes (fine 0 at every band, the frequency falling band by band,
then fine max the same way; 0.1 ns after a band step that changes one band bit, 0.3 ns after any
other, one period read a code) read its codes up to 11.3 MHz (0.27 %) faster at ss, 125 C than
the zig-zag of commit 056c165 (both fine ends of a band read one after the other, 0.3 ns after a
band step or a raised fine code, 0.8 ns after a lowered one, two periods read), most in the first
pass and at the fast end of the span, and the least overlap 0.68 point lower (50.70 against
51.38 %). At ss, -40 C, against codes held alone for 10 ns (docs/notes/dco-bench-cost.md,
finding 5), bands 7 and 8 read 4.2 to 6.7 MHz (0.14 to 0.20 %) fast and the least overlap 47.24
against 47.72 %; at ff, 125 C the least overlap read 74.59 against 74.55 %. The band nearest
4 GHz at mid fine, its frequency taken from the two fine ends, came out 12.6 MHz high at ss,
125 C, and with it fine_drift_margin_mhz 11.7 MHz high (69.88 against 58.17): not conservative.
Runs: `signoff sim signoff/new_C_T.toml dco --corner C --at temp=T` (copies of the
configuration), commit 42f052d, 2026-12-21 13:20 to 13:32 UTC, folders build/signoff/new_C_T.sim.dco.

**Cause.** Each band step moves the ring's supply current and kicks VBP through the header; the
bias's output pole recovers over about a nanosecond and a slower tail. Walking one way at 0.6 to
0.7 ns a band (the zig-zag took about 2.2), the kicks add up to an offset of VBP that follows the
walk: every reading is a little of the bands before it. The zig-zag reads a band's two ends within
a nanosecond, so that its width and the overlap of neighbours share the offset; two passes read
them some 15 ns apart, at different offsets. The mid code interpolated from the ends carries the
offset whole, and the fine curve's bow adds 0.3 to 6.5 MHz (the ends against mid codes read, runs
of commit 056c165).

**Fix.** The mid code of the band predicted nearest 4 GHz is read first, held through the range
deck's 4.5 ns prelude as the drift decks are, and the drift check's reference is that settled
reading plus the difference of the interpolated mid codes of the band nearest 4 GHz and that band
(zero when they are the same). The overlap's error stays: the first pass reads faster than the
second, so the least overlap reads low, on the conservative side of the row (at least 20 %).

**Open.** The zig-zag with one period a code would share the offset within a band, but costs
about 1.6 ns a band against 1.24 and exceeds the 4 CPU-minutes at tt, 25 C, ss, 125 C and ff,
-40 C by about 200 to 4,200 time points (an estimate from the planned segments at the first
round's probe readings, 0.1 ns after a one-bit band step, not run).
