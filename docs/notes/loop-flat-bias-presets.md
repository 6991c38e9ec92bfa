# loop: with the flat bias the transistor loop at tt relocked over and over from its presets

**Seen.** The first `loop` run on the flat bias (`signoff sim signoff/iwagro-design.toml loop
--corner tt`, commit e6e4a59, Ct 2 pF, 2026-12-22 21:38 to 22:18 UTC, beside other runs; and the
same with IWAGRO_WSCALE=2) stopped: "loop: the logic tracked on only 22 of the last 32 cycles". Its
trace: presets band 9, fine 237 (the model's table: 4.0001 GHz); the R_R load's slew and its four
cycles of offset, then FINE back at 237 at 86 ns, and from there the phase error climbed by about
0.037 period a cycle (the DCO 0.23 % slow) while the tracking gear moved FINE one code a cycle
(237 to 249); at 0.25 period for four conversions lockdet raised LOL, the logic relocked in preset
mode, to band 9, fine 237 again, and the same followed every 15 cycles.

**Cause.** The presets came from the model's cubic band table, fitted on seven bands (0, 5, ..., 31):
with the flat bias (the 12 fF band unit) the table is 0.201 % off at band 8, which is left out of
the fit (the run's own table check), and about as much at band 9. In preset mode that error is a
frequency step from the first cycle: 0.23 % is 14 fine codes, more than the tracking gear takes up
before the phase lag passes the loss-of-lock threshold (its peak is about the frequency step over
the loop's natural frequency, 0.4 period here), and a relock in preset mode returns to the same
codes. With the PTAT bias (run L4) the table was within 0.15 % at the preset band and the loop
locked. A PHY presets the codes of its own last calibration, which are the transistors' codes.

**Fix.** The bench reads the transistor DCO at the preset band itself (loop::preset_fine: one
short deck, the table's fine code and 32 above, settled readings) and presets the code on the line
through them; the model is set to that frequency there (loop::model_at) before the plan run
(tests presetline-1 to -4).

**Run L5** (`signoff sim signoff/iwagro-design.toml loop --corner tt` on commit 734caee: the flat
bias, Ct 10 pF, the fine preset from the transistors; 2026-12-22 22:34 to 23:13 UTC, beside the CI
rehearsal of 25b3754 and the same run at doubled wire loads; 36.73 CPU-minutes). The preset deck
read band 9 at fine 234 (the table's code) 3.9852 GHz and at 266 4.0066 GHz: fine 256 by the line,
22 codes from the table's (0.37 %); the closed loop's own reading at the preset codes, 4.000099 GHz.
The loop locked: the R_R load at cycle 15, tracking from 16, the step at 16; phase_pp 17.99 ps over
cycles 32 to 63 (at most 20), spur -73.49 dBc, analog power 4.162 mW, REF's margin at flop 1
99.25 ps. LOCK had not risen by cycle 64 (LOL low): lockdet's count had not run out after the step.
At doubled wire loads (IWAGRO_WSCALE=2, same commit and time, 35.46 CPU-minutes): fine 328 (the
table's 305), phase_pp 13.92 ps, spur -73.87 dBc, 4.183 mW, margin 96.65 ps, LOCK high by the end.

**model_agreement in L5: 481.45 %, a fault of the comparison.** The transistors' R_R load read
phiE -0.4971 period, at the wrap; the matched model's best of four REF offsets read +0.4785,
0.0244 away modulo one period but on the other side of the wrap, so preset mode slewed the two out
in opposite directions (the model's step response runs to -0.6 period, the transistors' to +0.45).
loop::model_matched compares the load's phase modulo one period; it must also ask the same sign
(the same slew) before it compares the step. Not mended yet: open. At doubled loads, where the
load sat at +0.30 in both, the comparison read 23.93 % (limit 20), with the step-free model itself
wandering 0.28 period over the compared cycles.

**At ss on this design** (`signoff sim signoff/iwagro-design.toml loop --corner ss` on commit
a5ccf70, 2026-12-23 00:10 to 00:20 UTC, beside the same run at ff): the preset deck read band 4 at
fine 243 (the table's) 4.0061 GHz and at 275 4.0240 GHz, fine 232 by the line; then the bench
stopped at its plan check: "in the model the step at cycle 16 does not meet the tracking gear (its
first tracking conversion: cycle 19)". In the model's plan run the logic reached ALIGN (state 6)
at 62 ns as at tt, but pd gave its first ready conversion only at 78 ns, four cycles later, with
its phase advancing about 1.09 period a cycle meanwhile; at tt (run L5) the first ready conversion
came at 66 ns. The band moves from 16 (reset) to the preset band 4 at 50 ns at ss, a larger jump in
frequency than to band 9 at tt. Not traced further: open, with the loop at ss and ff on this design.

**At ff on this design** (`IWAGRO_LOOP_FF=1 signoff sim signoff/iwagro-design.toml loop --corner
ff` on commit a5ccf70, 2026-12-23 00:10 to 00:58 UTC, 47.34 CPU-minutes): preset fine 203 (the
table's 205); the loop locked; model_err_pct 9.77 % (at most 20: met), phase_pp 15.55 ps, spur
-72.90 dBc, 4.712 mW, REF's margin at flop 1 115.40 ps.
