# logic: K_TDC calibrated at mid fine was up to 1.3 % off the K_TDC in lock

**Failure.** In the logic bench's first full run (rtl/tb/logic_tb.sv against rtl/tb/plant.sv,
`tclsh scripts/logic_tb.tcl`), the K_TDC read back after lock missed the check "within 0.5 % of
the true K_TDC" in 16 of 18 locks, 0.6 to 1.3 % off (the other two 0.2 and 0.4 %): 100.844
against 100.000 at FCW 16 on plant corner t, 131.562 against 133.333 at FCW 12, 92.844 against
93.897 at FCW 12 on corner s.

**Cause.** The calibration itself was exact: 100.844 is the period of band 17 at mid fine
(3.966 GHz) over the 2.5 ps GRO step, to within 0.01 %. But the lock process calibrates at mid
fine of the band that band search chose (architecture, "Lock sequence", step 2), which is up to
half a band step (about 1.5 %) from the target, and K_TDC, a number of GRO steps in one DCO
period, scales with the period. The loop then runs at the target with eps read through a K_TDC
that is off by the same ratio.

**Fix.** kdco scales the calibrated K_TDC to the target with the frequency that the K_DCO step
measures anyway: f_mid / (FCW fref) = (dth_lo + dth_hi) / (2 NKDCO 1024 FCW), with 1/FCW from a
table of seven entries (rtl/kdco.sv). lockproc takes the scaled value together with KNORM and
the frequency preset. After the fix the same bench reads K_TDC within 0.03 % of the true value
at every plant corner and FCW (for example 133.312 against 133.333, 62.594 against 62.598).
