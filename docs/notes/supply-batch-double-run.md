# supply bench: a deck with a control block ran its transient twice

**Seen.** The first `supply_short` run at tt (`signoff sim signoff/tmp_supply.toml supply_short
--corner tt`, a configuration copy of the helper's own, 2026-12-22 20:36 UTC) stopped with
"measure tp_0 failed" in the rippled deck. Its log held "No. of Data Rows : 32989" twice, two
"Initial Transient Solution" blocks and two sets of measures; the second set's param measure
failed ("insertnumber: fails"). The deck cost 254.3 s of ngspice's time for one run's worth of
points.

**Cause.** The supply decks write a rawfile through a control block (`set filetype=binary`,
`run`, `write`), with the `dco` bench's `.meas` lines in the netlist. In ngspice-45's batch mode
(`ngspice -b`) such a deck ran the transient once for `run` and then once more after the block.
A hand deck (an RC driven by a sinusoid, the same `.meas`, `.save` and control block; /tmp,
not kept) showed the same two runs and the same failed param measure, and one run with `quit` as
the block's last line. With `quit` the batch mode no longer prints "Total elapsed time".

**Fix.** dco::deck's `raw` option ends the block with `rusage time`, `rusage totiter` and
`quit`: one run, and "Total analysis time (seconds)" for the deck's cost, which the bench reads
when "Total elapsed time" is absent. The bench stops with a plain message if a log holds more
than one "No. of Data Rows" line. tests/dco.test checks the block's lines.
