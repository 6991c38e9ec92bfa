# model: the preset fine code was off by the thermometer units, and a short acquisition gear never pulled in

**Seen.** The model in preset mode at tt, FCW 16, with the presets that modelrun::presets gave
(band 11, fine 218, K_TDC 93.97, KNORM 400.4) and 4 cycles of the acquisition gear (a development
run of the behavioural loop through scripts/lib/modelrun.tcl, run folder
/tmp/iwagro-loop/dev/step_a, the blocks measured at tt as the `model` bench measures them): after
the R_R load at cycle 23 (phiE -0.40) phiE rose by about 0.02 period a cycle in the tracking gear
while FINE crept from 209 to 221, passed 0.25 at cycle 52 and LOL restarted the lock process at
cycle 57. The logic's own calibration in the full sequence measured KNORM 378.4, not 400.4.

**Cause.** Two things. (1) modelfit::preset placed the fine code on a straight line of the binary
step (0.039 ps a code) from mid code, and took K_DCO from that step; with nine fine bits the upper
four count thermometer units of 1.31 ps (33.5 binary steps at tt), so 38 codes below mid the line
was about 3 codes off, and K_DCO by the binary step is 6 % above what the logic measures over
mid - 32 .. mid + 32, which is two units. (2) The tracking gear pulls a frequency error in through
its integrator alone (rho_n KNORM = 0.63 codes a period a cycle): a few codes of error take tens of
cycles, while the acquisition gear of 4 cycles could not even pull in the load's phase error.

**Fix.** modelfit::preset tries every fine code of the chosen band in the model's own period
equation and takes the one of least period error, and gives K_DCO as the logic measures it, over
mid +- 32 (tests/model.test preset-1, preset-2): fine 221, KNORM 377.7 at tt, where the logic's
full sequence found 220 and 378.4. The acquisition gear runs 16 cycles in preset mode (shift about
cycle 39); the development run then stayed locked, phiE within +-0.01 period by cycle 54.
