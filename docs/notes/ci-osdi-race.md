# CI: the `loop` run at tt ended at once: the Verilog-A DCO compiled twice at the same moment

**Seen.** In the CI rehearsal of commit 4f645b1 (`.ci/run` on a clean clone, 2026-12-21 15:13 UTC,
stopped at minute 5), the `loop` run at tt ended after 0.6 s: "loop: the Verilog-A DCO did not
compile: ld: cannot find build/model/iwagro_dco.osdi.tmp.o1: No such file or directory"; the run
at ss, started in the same second, went on. With the `model` bench out of the sign-off (over its
budget), the two `loop` runs are now the first benches to start, together, and each asks make for
build/model/iwagro_dco.osdi, which nothing had built yet.

**Cause.** The rule compiled into `$@.tmp.$$$$` (iwagro_dco.osdi.tmp.PID) and moved it into place.
OpenVAF names its intermediate objects after the output's stem, here iwagro_dco.osdi.tmp, the same
for both compiles, so one compile's link found its objects removed by the other's.

**Fix.** `make test` builds the OSDI file before `signoff run` (the `model-osdi` target among its
prerequisites), and each compile writes into a folder of its own (build/model/tmp.PID) before the
move. Two compiles started together on the same tree (`make -B` twice at once) both ended well.
