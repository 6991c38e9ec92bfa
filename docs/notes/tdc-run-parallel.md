# TDC bench: the shared parallel runner never returned

**Seen.** The first tdc bench run (one seed, build/tdc/q) finished its ngspice deck in about four
minutes; the script then slept for ten more and had to be stopped.

**Cause.** spice::run_parallel (scripts/lib/spice.tcl) starts
`sh -c "cd DIR && exec timeout ... ngspice ...; echo $? > LOG.rc"`. `exec` replaces the shell
with timeout, so the `echo` that writes the exit code never runs and the runner polls for LOG.rc
for ever (the clk helper met the same, clk-run-parallel.md).

**Fix.** scripts/tdc.tcl has tdc::run_parallel: the same loop without `exec`, the exit code
written to a temporary file and renamed when complete, the log checked with spice::check_log. The
fix in spice.tcl (drop `exec`) is the lead's; then the bench can return to spice::run_parallel.

**Since.** spice::run_parallel now starts the command without `exec`, deletes any old exit-code
file first and writes the new one through a temporary file (the helpers' version); tests/spice.test
runs two decks through it, one of them failing. The bench's own copy was removed and it calls
spice::run_parallel again.
