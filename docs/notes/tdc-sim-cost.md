# TDC bench: the time step and the cost of a conversion

**Time step.** The ring's phase must stay within a small part of a step over thousands of steps.
Six conversions at ss (deck build/tdc/t2/s2.sp family), codes against a 0.5 ps reference:
largest step 2 ps matched it exactly (sum over 5 conversions 469 against 469); 10 ps with
trtol 1 or reltol 1e-4 lost 3 steps (0.6 a conversion); 20 ps aborted. Forcing short steps only
inside the windows (PWL breakpoints, a fast sinusoid on a dummy node) cost more points than a
plain 2 ps limit. The bench uses 2 ps everywhere.

**Cost.** About 3 ms of device evaluation per Newton iteration for the 355 transistors, three
iterations a point, 500 points a ns: 5.7 to 6.8 s of one core per ns of simulated time at ss.
A conversion slot is 1.0 ns (1.25 ns when RT may come from the third edge): the window (about
300 to 500 ps) plus the time the counters need to ripple (325 ps after the launching edge) and
two CKV edges to clear the flops, which the bench gives at twice the DCO rate between
conversions (the only irregular CKV period; every window sees 4 GHz edges).

A seed is 137 conversions in run 1 (two sweep points of 64, a warm-up, an 8-point scan; 140 ns)
and 86 in run 2 (warm-up, 64 of the fixed interval, 10 edge tests with their positioning
conversions, a last check; about 100 ns). Measured (build/tdc/full, ss): run 1 took 22.7 minutes
a deck with four decks at once while the machine carried a load of about 10 (9.7 s a ns; 5.7 s a
ns alone). Eight seeds on four processes need two rounds of each run: about 45 minutes on an idle
machine and 70 on this one, against the 30 minute budget and signoff's `minutes = 30`, which
would stop the bench. The bench as written does not meet its time budget.

**Ways to meet it, none taken yet.** A 3 ps step (about a third fewer points; its bias must first
be shown to cancel in the line); fewer conversions than R11's 64 a sweep point (not allowed by the
review); a higher time limit for this bench; or a faster simulation of the idle time between
conversions, which is 60 % of every slot.
