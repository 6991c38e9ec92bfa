# clk: the shared parallel runner never returned

**Failure.** scripts/blocks.tcl first ran its decks through spice::run_parallel (scripts/lib/
spice.tcl). A one-deck refbuf run finished in ngspice within a second, but the script waited for
ten minutes and had to be stopped. The runner starts `sh -c "cd DIR && exec timeout ... ngspice
...; echo $? > LOG.rc"`: `exec` replaces the shell with timeout, so the `echo` that writes the
exit code never runs, and the runner polls for LOG.rc for ever.

**Fix.** blocks.tcl has its own runner: the same command without `exec`, the exit code written
to a temporary file and renamed when complete, and the log checked with spice::check_log. The
shared runner is the lead's (the report asks for the fix there: drop `exec`).

**Since.** spice::run_parallel now starts the command without `exec`, deletes any old exit-code
file first and writes the new one through a temporary file (the helpers' version); tests/spice.test
runs two decks through it, one of them failing. The bench's own copy was removed and it calls
spice::run_parallel again.
