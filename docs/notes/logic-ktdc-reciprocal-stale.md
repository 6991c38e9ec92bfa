# logic: pd passed one conversion with the old 1/K_TDC after a K_TDC change

**Failure.** A pd case of the logic bench that changes K_TDC just after a CKR edge, as lockproc's
register does (rtl/tb/logic_tb.sv, "K_TDC rewritten"), found `ready` high in the cycle that
first sees the new K_TDC, with eps computed from the old reciprocal.

**Cause.** The serial divider restarts on the edge after it sees a new K_TDC, and `kinv_ok`
falls only then; for that one cycle the old `kinv` and `kinv_ok` still stood. In the lock process
this is the cycle after the switch from the nominal to the calibrated K_TDC, and after the switch
to K_TDC at the target: one eps from the wrong reciprocal would reach a K_DCO measurement's start
or the R_R load.

**Fix.** `ready` also requires that the divided K_TDC is the one on the input (`d_div == kt_l`
in rtl/pd.sv). The bench now checks that no conversion is passed in that cycle nor during the
division, and that the first one after it has the new eps.
