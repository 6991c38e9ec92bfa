# clk: every design bench ran its transient twice

**Failure.** The first full run of scripts/blocks.tcl at tt took twice the time it should: each
log showed "Initial Transient Solution" and the measures twice (cnt6 at 9 GHz: 486 s of analysis
for two identical 39 ns runs). In batch mode (`ngspice -b`) a deck whose `.control` block says
`run` is run by the block and then once more by batch mode when the block ends.

**Fix.** The bench templates end their `.control` block with `quit` after `wrdata`. The measures
are printed by the block's own run, and the script still checks that the data reach the final time.
