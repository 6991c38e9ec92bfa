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
(tests presetline-1 to -4). Not yet run at the time of this note: see below.
